NAVSET VCO free-running frequency against 1/(Rs*C)
.include fixture.spice

* feed the rails and the bias reference
XRAILA VDDA 0 bench_rail volts={vdd} start={vdd}
XRAILD VDDD 0 bench_rail volts={vddd} start={vddd}
XRAILR VREFSUP 0 bench_rail volts={vdd} start={vdd}
XREF VREFSUP IBIAS pmic_reference iref=1u

* time the control segments and power-down
* The control block sets period to the measured Rs*C before the transient, so every corner runs the same number of cycles.
.param period=1.3u
.param plus_end={7*period}
.param minus_end={14*period}
.param free_end={32*period}
VPDIN PDIN 0 pwl(0 0 {free_end} 0 {free_end+10n} {vddd})
XPDDRV PD PDIN VDDD 0 bench_buffer

* place the bias and the VCO, VB at the bridge's level
* The VCO has its own VDDA sense, so its power-down current is read without the bias block.
XBIAS VDDA 0 IBIAS PD IBF IBV navset_bias
VSENSEV VDDA VDDAV 0
XVCO VDDAV VDDD 0 VOP VON VB IBV PD TAPA TAPB TAPC TAPD navset_vco
VBSRC VBSRC 0 {vdd/2}
RVB VBSRC VB 333k

* step the control to +0.05 V, -0.05 V, then zero
VCM CM 0 {0.55*vdd}
VHALF HALF 0 pwl(0 0.025 {plus_end} 0.025 {plus_end+1n} -0.025 {minus_end} -0.025 {minus_end+1n} 0)
EP OPSRC CM HALF 0 1
EN ONSRC CM HALF 0 -1
ROP OPSRC VOP 100k
RON ONSRC VON 100k

* load the taps
XWTA TAPA 0 cparasitic c=5f
XWTB TAPB 0 cparasitic c=5f
XWTC TAPC 0 cparasitic c=5f
XWTD TAPD 0 cparasitic c=5f

* copy Rs and C of the bridge, VDDA/2 across each
XRS NTOP NMID 0 rhigh w=3u l=2864u
VTOP NTOP 0 {vdd}
VMID NMID 0 {vdd/2}
XCS CTOP 0 cap_cmim w=25.8u l=25.8u
VCS CTOP 0 dc {vdd/2} ac 1

* preset the ring, even nodes high, so R0 falls first
.ic v(xvco.r0)={vdd} v(xvco.r1)=0 v(xvco.r2)={vdd} v(xvco.r3)=0 v(xvco.r4)={vdd} v(xvco.r5)=0
.ic v(xvco.r6)={vdd} v(xvco.r7)=0 v(xvco.r8)={vdd}

.csparam threshold={vddd/2}
.option method=gear reltol=1e-4 chgtol=1e-16
.control
* measure Rs and C
echo "vco_free: Rs and C"
op
let rs_ohm = (v(ntop) - v(nmid)) / (-i(vtop))
print rs_ohm
set rs_value = "$&rs_ohm"
ac lin 1 100k 100k
let c_farad = imag(-i(vcs)) / (2 * pi * 100e3)
print c_farad
let rc = $rs_value * c_farad
set rc_value = "$&rc"

* size the segments to the expected period
echo "vco_free: ring at +0.05, -0.05 and 0 V, then power-down"
alterparam period = $rc_value
reset
save v(tapa) i(vsensev)
let pd_end = 32 * $rc_value + 4e-6
tran 1n $&pd_end 0 2n

* time two periods at +-0.05 V, after 1.5 periods of settling
let rc = $rc_value
let plus_end = 7 * rc
let minus_end = 14 * rc
let free_end = 32 * rc
let pd_end = free_end + 4e-6
let ok = 1
let t_plus = 1.5 * rc
let t_minus = plus_end + 1.5 * rc
let t_free = free_end - 16 * rc
let p0 = -1
let p2 = -1
let m0 = -1
let m2 = -1
meas tran p0 when v(tapa)=$&threshold rise=1 td=$&t_plus
meas tran p2 when v(tapa)=$&threshold rise=3 td=$&t_plus
meas tran m0 when v(tapa)=$&threshold rise=1 td=$&t_minus
meas tran m2 when v(tapa)=$&threshold rise=3 td=$&t_minus
if (p0 < 0) | (p2 > plus_end) | (m0 < 0) | (m2 > minus_end) | (p2 <= p0) | (m2 <= m0)
  echo "kv: too few TAPA rises in a control segment"
  let ok = 0
end

* time the last eight periods at zero control
* Each period is its own trig-targ measure, because a measured time keeps only seven digits.
let periods = vector(8)
let index = 0
while index < 8
  let edge = index + 1
  let next = index + 2
  let found = -1
  meas tran found trig v(tapa) val=$&threshold rise=$&edge td=$&t_free targ v(tapa) val=$&threshold rise=$&next td=$&t_free
  let last = -1
  meas tran last when v(tapa)=$&threshold rise=$&next td=$&t_free
  if (found <= 0) | (last < 0) | (last > free_end)
    echo "free run: too few TAPA rises after the settling time"
    let ok = 0
    break
  end
  let periods[index] = found
  let index = index + 1
end

* average the VCO's own power-down current, from 2 us after PD
let idle = 1
let t_idle = free_end + 2e-6
meas tran idle avg i(vsensev) from=$&t_idle to=$&pd_end

* print only what every measure gave
if ok
  let f_free = 1 / mean(periods)
  let free_ratio = f_free * rc
  let period_spread_ppm = (vecmax(periods) - vecmin(periods)) / mean(periods) * 1e6
  let kv_per_v = ln((m2 - m0) / (p2 - p0)) / 0.1
  print free_ratio period_spread_ppm kv_per_v f_free
end
if idle < 1
  let vco_pd_current_ua = idle * 1e6
  print vco_pd_current_ua
end
.endc
.end

NAVSET clock generator with its bridge and filter loads
.include fixture.spice

* set the tap timing
* The taps rise at 0, 3/9, 4/9 and 8/9 of the period. PD falls at 0.45 of a period, where a
* stopped ring holds TAPA, TAPB and TAPC high and TAPD low, so the taps need no jump at release.
.param period=675n
.param duty=0.5
.param ramp=0.5n
.param release=2u
.param origin={release - 0.45*period}

* power the rails
XRAILD VDDD_SRC 0 bench_rail volts={vddd}
VSENSED VDDD_SRC VDDD 0
XRAILL VLOGIC 0 bench_rail volts={vddd}
XRAILA VDDA 0 bench_rail volts={vdd}
XRAILR VREFSUP 0 bench_rail volts={vdd}

* bias the filter tails
XREF VREFSUP IBIAS pmic_reference iref=1u
XBIAS VDDA 0 IBIAS PD IBF VDDA navset_bias

* drive PD and PRE
VPDIN PDIN 0 pwl(0 {vddd} {release} {vddd} {release + 0.2n} 0)
XPDDRV PD PDIN VLOGIC 0 sg13g2_buf_2
VPREIN PREIN 0 0
XPREDRV PRE PREIN VLOGIC 0 sg13g2_buf_2

* drive the taps like restorers
* Each tap is a 0.5 ns ramp behind 2 kohm. A kit inverter driven by a 10 ns ramp is closer to
* the ring, but its snap inside one long step still stopped the tt run at chgtol 1e-16.
VSA SA 0 pulse({vddd} 0 {origin + duty*period - ramp/2} {ramp} {ramp} {(1 - duty)*period - ramp} {period})
VSB SB 0 pulse({vddd} 0 {origin + (3/9 + duty)*period - ramp/2} {ramp} {ramp} {(1 - duty)*period - ramp} {period})
VSC SC 0 pulse({vddd} 0 {origin + (4/9 + duty)*period - ramp/2} {ramp} {ramp} {(1 - duty)*period - ramp} {period})
VSD SD 0 pulse(0 {vddd} {origin + 8/9*period - ramp/2} {ramp} {ramp} {duty*period - ramp} {period})
RTAPA SA TAPA 2k
RTAPB SB TAPB 2k
RTAPC SC TAPC 2k
RTAPD SD TAPD 2k
XWTA TAPA 0 cparasitic c=2f
XWTB TAPB 0 cparasitic c=2f
XWTC TAPC 0 cparasitic c=2f
XWTD TAPD 0 cparasitic c=2f

* load the clock generator as in the core
XCLK VDDD 0 TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT navset_clkgen
XBRIDGE VDDA 0 PH1 PH2 PD PRE VA VB navset_bridge
XFILTER VDDA 0 VA VB CHOP CHOPB IBF PD PRE VOP VON CMFB CMFB navset_filter
XWPH1 PH1 0 cparasitic c=10f
XWPH2 PH2 0 cparasitic c=10f
XWCH CHOP 0 cparasitic c=10f
XWCHB CHOPB 0 cparasitic c=10f
XWOP VOP 0 cparasitic c=5f
XWON VON 0 cparasitic c=5f
XWOUT FOUT 0 cparasitic c=50f

* The default chgtol of 10 fC hides the logic nodes from the truncation-error control, and a
* step across a latch write can then run away in the kit's MOS model, which has no voltage limiting.
* The 2 ns maximum step of every loop run keeps such a step short (with 20 ns the run at ss_cold stopped).
.option method=gear reltol=1e-4 chgtol=1e-16
.control
save v(vddd) v(pd) v(ph1) v(ph2) v(chop) v(chopb) i(vsensed)
set nonoverlap = 1
set spread = 0
set run = 1

* Run tap duties of 0.47 and 0.53 over a few cycles, then the nominal taps over three chopper periods.
while $run <= 3
  if $run = 1
    alterparam duty=0.47
    reset
    tran 1n 7.6u 0 2n uic
    let cycles = 7
  end
  if $run = 2
    alterparam duty=0.53
    reset
    tran 1n 7.6u 0 2n uic
    let cycles = 7
  end
  if $run = 3
    alterparam duty=0.5
    reset
    tran 1n 21u 0 2n uic
    let cycles = 26
  end
  rusage traniter tranpoints trantime

  * find the release and the half-supply threshold
  let rail = -1
  let pd_fall = -1
  meas tran rail avg v(vddd) from=1.5u to=1.9u
  let half = rail / 2
  meas tran pd_fall when v(pd)=$&half fall=1
  if rail < 0 or pd_fall < 0
    set failed
  end
  let start = pd_fall + 50n

  * walk the windows cycle by cycle
  let nonoverlap = $nonoverlap
  let ph1_width_sum = 0
  let ph2_width_sum = 0
  let ph1_width_min = 1
  let ph1_width_max = 0
  let ph2_width_min = 1
  let ph2_width_max = 0
  let k = 1
  while k <= cycles
    let ph2_fall = -1
    let ph1_rise = -1
    let ph1_fall = -1
    let ph2_rise = -1
    let ph2_next = -1
    let kn = k + 1
    meas tran ph2_fall when v(ph2)=$&half fall=$&k td=$&start
    meas tran ph1_rise when v(ph1)=$&half rise=$&k td=$&start
    meas tran ph1_fall when v(ph1)=$&half fall=$&k td=$&start
    meas tran ph2_rise when v(ph2)=$&half rise=$&k td=$&start
    meas tran ph2_next when v(ph2)=$&half fall=$&kn td=$&start
    if ph2_fall < 0 or ph1_rise < 0 or ph1_fall < 0 or ph2_rise < 0 or ph2_next < 0
      set failed
    end
    if ph1_rise - ph2_fall < nonoverlap
      let nonoverlap = ph1_rise - ph2_fall
    end
    if ph2_rise - ph1_fall < nonoverlap
      let nonoverlap = ph2_rise - ph1_fall
    end
    let ph1_width = ph1_fall - ph1_rise
    let ph2_width = ph2_next - ph2_rise
    let ph1_width_sum = ph1_width_sum + ph1_width
    let ph2_width_sum = ph2_width_sum + ph2_width
    if ph1_width < ph1_width_min
      let ph1_width_min = ph1_width
    end
    if ph1_width > ph1_width_max
      let ph1_width_max = ph1_width
    end
    if ph2_width < ph2_width_min
      let ph2_width_min = ph2_width
    end
    if ph2_width > ph2_width_max
      let ph2_width_max = ph2_width
    end
    if k = 1
      let first_ph1_rise = ph1_rise
    end
    let k = k + 1
  end
  let tap_period = (ph1_rise - first_ph1_rise) / (cycles - 1)
  let spread = $spread
  if ph1_width_max - ph1_width_min > spread
    let spread = ph1_width_max - ph1_width_min
  end
  if ph2_width_max - ph2_width_min > spread
    let spread = ph2_width_max - ph2_width_min
  end
  set nonoverlap = "$&nonoverlap"
  set spread = "$&spread"
  let next = $run + 1
  set run = "$&next"
end

* average the nominal widths
let ph1_width_ratio = ph1_width_sum / cycles / tap_period
let ph2_width_ratio = ph2_width_sum / cycles / tap_period

* read levels and current in power-down
let pd_ph1_v = -1
let pd_ph2_v = -1
let pd_supply = 1
meas tran pd_ph1_v avg v(ph1) from=1.5u to=1.9u
meas tran pd_ph2_v avg v(ph2) from=1.5u to=1.9u
meas tran pd_supply avg i(vsensed) from=1.5u to=1.9u
if pd_ph1_v < -0.5 or pd_ph2_v < -0.5 or pd_supply > 0.5
  set failed
end

* Pair each chopper edge with the PH1 window that holds it. The chopper leaves reset in
* the fourth window after release and changes in every fourth window after that.
let chopper_gap = 1
let chop_in_ph1 = 1
let edge = 1
while edge <= 7
  let falling = -1
  let rising = -1
  let window_open = -1
  let window_close = -1
  let count = floor((edge + 1) / 2)
  let window = 4 * edge
  if edge % 2 = 1
    meas tran falling when v(chopb)=$&half fall=$&count td=$&start
    meas tran rising when v(chop)=$&half rise=$&count td=$&start
  else
    meas tran falling when v(chop)=$&half fall=$&count td=$&start
    meas tran rising when v(chopb)=$&half rise=$&count td=$&start
  end
  meas tran window_open when v(ph1)=$&half rise=$&window td=$&start
  meas tran window_close when v(ph1)=$&half fall=$&window td=$&start
  if falling < 0 or rising < 0 or window_open < 0 or window_close < 0
    set failed
  end
  if rising - falling < chopper_gap
    let chopper_gap = rising - falling
  end
  if falling - window_open < chop_in_ph1
    let chop_in_ph1 = falling - window_open
  end
  if window_close - rising < chop_in_ph1
    let chop_in_ph1 = window_close - rising
  end
  if edge = 1
    let first_chop_rise = rising
  end
  let last_chop_rise = rising
  let edge = edge + 1
end
let chop_period_ratio = (last_chop_rise - first_chop_rise) / 3 / tap_period

* average the logic current
let active_supply = 1
meas tran active_supply avg i(vsensed) from=$&first_chop_rise to=$&last_chop_rise
if active_supply > 0.5
  set failed
end

if $?failed
  echo a measure failed, so no figure is printed
else
  let nonoverlap_ns = $nonoverlap * 1e9
  let width_spread_ns = $spread * 1e9
  let chopper_gap_ns = chopper_gap * 1e9
  let chop_in_ph1_ns = chop_in_ph1 * 1e9
  let logic_current_ua = active_supply * 1e6
  let pd_logic_current_na = pd_supply * 1e9
  print nonoverlap_ns chopper_gap_ns chop_period_ratio ph1_width_ratio ph2_width_ratio
  print width_spread_ns chop_in_ph1_ns pd_ph1_v pd_ph2_v logic_current_ua pd_logic_current_na
end
.endc
.end

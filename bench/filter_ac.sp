* filter_ac: gain, Gm*Rs, noise, current and CMFB loop gain of navset_filter
.include fixture.spice

* Every filter copy has its own supply, bias reference, drivers and bridge-like source, so that no AC
* excitation of one copy reaches another through a shared node.
Vdd vdd 0 {vdd}

* Rs of the bridge, for Gm*Rs
XRs rs1 rs2 0 rhigh w=3u l=2864u
Vrs1 rs1 0 {vdd}
Vrs2 rs2 0 {vdd/2}

* A: differential gain, noise and supply current
Vsa vdda 0 {vdd}
XRfa vdd ibiasa pmic_reference iref=1u
XBa vdd 0 ibiasa pda ibfa ibva navset_bias
Vibva ibva 0 {vdd/2}
XCHa chopa vdd vdd 0 sg13g2_buf_1
XCBa chopba 0 vdd 0 sg13g2_buf_1
XPDa pda 0 vdd 0 sg13g2_buf_1
XPRa prea 0 vdd 0 sg13g2_buf_1
Rqa1 vdd vqa 667k
Rqa2 vqa 0 667k
Vina vaa vqa dc 0 ac 1
Cfa vaa 0 16p
XFa vdda 0 vaa vqa chopa chopba ibfa pda prea vopa vona cmfba cmfba navset_filter
Cla vopa 0 50f
Clb vona 0 50f

* L, N, H: Gm into a differential short at IBIAS 0.8, 1.0 and 1.2 uA
Vsl vddl 0 {vdd}
XRfl vdd ibiasl pmic_reference iref=0.8u
XBl vdd 0 ibiasl pdl ibfl ibvl navset_bias
Vibvl ibvl 0 {vdd/2}
XCHl chopl vdd vdd 0 sg13g2_buf_1
XCBl chopbl 0 vdd 0 sg13g2_buf_1
XPDl pdl 0 vdd 0 sg13g2_buf_1
XPRl prel 0 vdd 0 sg13g2_buf_1
Rql1 vdd vql 667k
Rql2 vql 0 667k
Vinl val vql dc 0 ac 1
Cfl val 0 16p
XFl vddl 0 val vql chopl chopbl ibfl pdl prel vopl vonl cmfbl cmfbl navset_filter
Vshl vopl vonl 0

Vsn vddn 0 {vdd}
XRfn vdd ibiasn pmic_reference iref=1u
XBn vdd 0 ibiasn pdn ibfn ibvn navset_bias
Vibvn ibvn 0 {vdd/2}
XCHn chopn vdd vdd 0 sg13g2_buf_1
XCBn chopbn 0 vdd 0 sg13g2_buf_1
XPDn pdn 0 vdd 0 sg13g2_buf_1
XPRn pren 0 vdd 0 sg13g2_buf_1
Rqn1 vdd vqn 667k
Rqn2 vqn 0 667k
Vinn van vqn dc 0 ac 1
Cfn van 0 16p
XFn vddn 0 van vqn chopn chopbn ibfn pdn pren vopn vonn cmfbn cmfbn navset_filter
Vshn vopn vonn 0

Vsh vddh 0 {vdd}
XRfh vdd ibiash pmic_reference iref=1.2u
XBh vdd 0 ibiash pdh ibfh ibvh navset_bias
Vibvh ibvh 0 {vdd/2}
XCHh choph vdd vdd 0 sg13g2_buf_1
XCBh chopbh 0 vdd 0 sg13g2_buf_1
XPDh pdh 0 vdd 0 sg13g2_buf_1
XPRh preh 0 vdd 0 sg13g2_buf_1
Rqh1 vdd vqh 667k
Rqh2 vqh 0 667k
Vinh vah vqh dc 0 ac 1
Cfh vah 0 16p
XFh vddh 0 vah vqh choph chopbh ibfh pdh preh voph vonh cmfbh cmfbh navset_filter
Vshh voph vonh 0

* V and I: CMFB loop broken between the filter's CMO and CMI ports, which navset_core joins in one
* wire: voltage injection in series in V, current injection into CMI in I
Vsv vddv 0 {vdd}
XRfv vdd ibiasv pmic_reference iref=1u
XBv vdd 0 ibiasv pdv ibfv ibvv navset_bias
Vibvv ibvv 0 {vdd/2}
XCHv chopv vdd vdd 0 sg13g2_buf_1
XCBv chopbv 0 vdd 0 sg13g2_buf_1
XPDv pdv 0 vdd 0 sg13g2_buf_1
XPRv prev 0 vdd 0 sg13g2_buf_1
Rqv1 vdd vqv 667k
Rqv2 vqv 0 667k
Cfv vqv 0 16p
XFv vddv 0 vqv vqv chopv chopbv ibfv pdv prev vopv vonv cmov cmiv navset_filter
Vprobev cmov cmiv dc 0 ac 1
Clc vopv 0 50f
Cld vonv 0 50f

Vsi vddi 0 {vdd}
XRfi vdd ibiasi pmic_reference iref=1u
XBi vdd 0 ibiasi pdi ibfi ibvi navset_bias
Vibvi ibvi 0 {vdd/2}
XCHi chopi vdd vdd 0 sg13g2_buf_1
XCBi chopbi 0 vdd 0 sg13g2_buf_1
XPDi pdi 0 vdd 0 sg13g2_buf_1
XPRi prei 0 vdd 0 sg13g2_buf_1
Rqi1 vdd vqi 667k
Rqi2 vqi 0 667k
Cfi vqi 0 16p
XFi vddi 0 vqi vqi chopi chopbi ibfi pdi prei vopi voni cmoi cmii navset_filter
Vprobei cmoi cmii dc 0
Iprobei 0 cmii dc 0 ac 1
Cle vopi 0 50f
Clf voni 0 50f

.control
* operating point, no transient start
op
let rsohm = -1
let rsohm = (v(rs1)-v(rs2))/i(vrs2)
set rstext = "$&rsohm"
let icur = -1
let icur = -i(vsa)*1e6
if icur > 0
  echo "filter_current_ua = $&icur"
end
let cmerr = -1e6
let cmerr = ((v(vopa)+v(vona))/2 - 0.55*v(vdda))*1000
if cmerr > -1e5
  echo "output_cm_error_mv = $&cmerr"
end
echo "filter_ac: operating point done"

* input noise at 100 kHz, near the chopper frequency
* .noise sees the chopper held in one phase, so this is the density that chopping leaves flat at low
* frequency (the thermal noise of the pair, the loads, Rd and the switches, with the loads' 1/f tail at
* 100 kHz); the chopper's own residue and the bridge's kT/C are not in it.
noise v(vopa,vona) vina lin 2 100k 110k
setplot previous
let nin = -1
let nin = inoise_spectrum[0]*1e9
if nin > 0
  echo "input_noise_nv = $&nin"
end
echo "filter_ac: noise done"

* DC gain
ac lin 1 1e-6 1e-6
let gdc = -1e30
let gdc = db(mag((v(vopa)-v(vona))/(v(vaa)-v(vqa))))
if gdc > -1e29
  echo "dc_gain_db = $&gdc"
end
echo "filter_ac: DC gain done"

* Gm into a differential short
ac lin 1 10 10
let gml = -1
let gmn = -1
let gmh = -1
let gml = real(i(vshl)/(v(val)-v(vql)))
let gmn = real(i(vshn)/(v(van)-v(vqn)))
let gmh = real(i(vshh)/(v(vah)-v(vqh)))
if $rstext > 0
  if gmn > 0
    let gmus = gmn*1e6
    let gmrs = gmn*$rstext
    echo "gm_us = $&gmus"
    echo "gm_rs = $&gmrs"
  end
  if gml > 0
    let gmrslo = gml*$rstext
    echo "gm_rs_lo = $&gmrslo"
  end
  if gmh > 0
    let gmrshi = gmh*$rstext
    echo "gm_rs_hi = $&gmrshi"
  end
end
echo "filter_ac: Gm done"

* CMFB loop gain by Middlebrook's double injection
ac dec 40 100 100meg
let tv = -v(cmov)/v(cmiv)
let ti = -i(vprobei)/(i(vprobei)+1)
let loop = (tv*ti-1)/(tv+ti+2)
let loopmag = mag(loop)
let loopph = 180/pi*ph(loop)
let fcross = -1
let phcross = -999
meas ac fcross when loopmag=1 fall=1
meas ac phcross find loopph at=fcross
if fcross > 0
  if phcross > 0
    let phcross = phcross - 360
  end
  if phcross > -360
    let pm = 180 + phcross
    echo "cmfb_pm_deg = $&pm"
    echo "cmfb_crossover_hz = $&fcross"
  end
end
echo "filter_ac: CMFB loop done"
.endc
.end

* filter_ac: CMFB loop gain, DC gain, Gm and current of navset_filter

* supplies, one per filter so each current is its own
Vdd vdd 0 {vdd}
Vfa vdda 0 {vdd}
Vfb vddb 0 {vdd}
Vfc vddc 0 {vdd}
Vfd vddd 0 {vdd}

* static controls through kit cells
Xchop chop vdd vdd 0 sg13g2_buf_1
Xchopb chopb 0 vdd 0 sg13g2_buf_1
Xpd pd 0 vdd 0 sg13g2_buf_1
Xpre pre 0 vdd 0 sg13g2_buf_1

* bridge nodes from one 333 kohm divider, VA on Cf
* Both inputs share the divider so that the open-loop pair sees exactly zero differential DC.
Rq1 vdd vq 667k
Rq2 vq 0 667k
Vina va vq dc 0 ac 0.5
Vinb vb vq dc 0 ac -0.5
Cf va 0 16p

* IBIAS for each filter from a PMOS mirror
Iref mref 0 1u
XMr mref mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMoa ibiasa mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMob ibiasb mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMoc ibiasc mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMod ibiasd mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* A: differential gain, supply current
XBa vdd 0 ibiasa pd ibfa ibva navset_bias
Vibva ibva 0 {vdd/2}
XFa vdda 0 va vb chop chopb ibfa pd pre vopa vona navset_filter
Cga vopa 0 50f
Cgb vona 0 50f

* B: common-mode impedance with the CMFB loop closed
XBb vdd 0 ibiasb pd ibfb ibvb navset_bias
Vibvb ibvb 0 {vdd/2}
XFb vddb 0 vq vq chop chopb ibfb pd pre vopb vonb navset_filter
Cgc vopb 0 50f
Cgd vonb 0 50f
Iinb1 0 vopb dc 0 ac 1
Iinb2 0 vonb dc 0 ac 1

* C: the same with the load gates held at their operating point
* vlg follows the quiet copy E, so C keeps its bias while the CMFB loop is killed for AC (T = Zopen/Zclosed - 1, Blackman).
XBc vdd 0 ibiasc pd ibfc ibvc navset_bias
Vibvc ibvc 0 {vdd/2}
XFc vddc 0 vq vq chop chopb ibfc pd pre vopc vonc navset_filter
Cge vopc 0 50f
Cgf vonc 0 50f
Iinc1 0 vopc dc 0 ac 1
Iinc2 0 vonc dc 0 ac 1
Ehold xfc.vlg 0 xfe.vlg 0 1

* D: outputs held at 0.6*VDDA, for the transconductance
XBd vdd 0 ibiasd pd ibfd ibvd navset_bias
Vibvd ibvd 0 {vdd/2}
XFd vddd 0 va vb chop chopb ibfd pd pre vopd vond navset_filter
Vopd vopd 0 {0.6*vdd}
Vond vond 0 {0.6*vdd}

* E: quiet copy of B that sets the held vlg
Vfe vdde 0 {vdd}
XMoe ibiase mref vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBe vdd 0 ibiase pd ibfe ibve navset_bias
Vibve ibve 0 {vdd/2}
XFe vdde 0 vq vq chop chopb ibfe pd pre vope vone navset_filter
Cgg vope 0 50f
Cgh vone 0 50f

.option method=gear
.control
* power up in a transient first, so the AC operating point starts from a settled state
* At ss and -40 C a cold DC solve of this deck can fail, so the transient starts from zero (uic).
* The supply current is taken from the same transient.
tran 20n 60u uic
let isupply = -i(vfa)*1e6
let icur = -1
meas tran icur avg isupply from=50u to=60u
set supplytext = "$&icur"
echo "filter_ac: transient done"

* sweep
ac dec 20 1u 1g
let zclosed = (v(vopb)+v(vonb))/2
let zopen = (v(vopc)+v(vonc))/2
let loopgain = zopen/zclosed - 1
let loopmag = mag(loopgain)
let loopphase = 180/pi*cph(loopgain)
let gaindb = db((v(vopa)-v(vona))/(v(va)-v(vb)))
let gmsig = real((i(vopd)-i(vond))/2/(v(va)-v(vb)))*1e6
echo "filter_ac: ac sweep done"

* measure, printing nothing for a failed measure
let fcross = -1
let phcross = -999
let gdc = -999
let gmv = -999
meas ac fcross when loopmag=1 fall=1
meas ac phcross find loopphase at=fcross
meas ac gdc find gaindb at=1u
meas ac gmv find gmsig at=10
if fcross > 0
  let pm = 180 + phcross
  echo "cmfb_pm_deg = $&pm"
  echo "cmfb_crossover_hz = $&fcross"
end
if gdc > -999
  echo "dc_gain_db = $&gdc"
end
if gmv > -999
  echo "gm_us = $&gmv"
end
if $supplytext > 0
  echo "filter_current_ua = $supplytext"
end
.endc
.end

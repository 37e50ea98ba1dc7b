* rails and bias
XRAILA VDDA 0 bench_rail volts={vdd} start={vdd}
XRAILR VREFSUP 0 bench_rail volts={vdd} start={vdd}
XREF VREFSUP IBIAS pmic_reference iref=1u
XBIAS VDDA 0 IBIAS PD IBF IBV navset_bias
VIBV IBV 0 {vdd/2}

* logic levels and chopper phases
* CHOP and CHOPB are break-before-make, with a 3 ns gap at each edge, as the clock generator's.
VPDIN PDIN 0 0
VPREIN PREIN 0 0
XPD PD PDIN VDDA 0 bench_buffer
XPRE PRE PREIN VDDA 0 bench_buffer
VCHOPIN CHOPIN 0 pulse(0 {vdd} @DELAY@ 1n 1n @WIDTH@ @PERIOD@)
VCHOPBIN CHOPBIN 0 pulse({vdd} 0 @DELAYB@ 1n 1n @WIDTHB@ @PERIOD@)
XCHOP CHOP CHOPIN VDDA 0 bench_buffer
XCHOPB CHOPB CHOPBIN VDDA 0 bench_buffer

* bridge-like sources
* Node A sees Rs and Cf, node B the tap of R1 and R2 and the chopper's own gate load.
RA1 VDDA NA 1.333meg
RA2 NA 0 1.333meg
VIN VA NA dc {dvin}
CA VA 0 17p
RB1 VDDA VB 667k
RB2 VB 0 667k
CB VB 0 60f

* filter, outputs held at one voltage so the output current gives Gm times the residual input
* A rise of VA drives current out of VOP, round through VSHORT into VON.
XFILTER VDDA 0 VA VB CHOP CHOPB IBF PD PRE VOP VON CMFB CMFB navset_filter
VSHORT VOP VON 0
.param dvin=0

.option @OPTIONS@
.control
save i(vshort)
tran 2n @STOP@ 0 @TMAX@
meas tran base_na avg i(vshort) from=@FROM@ to=@TO@
let base = base_na*1e9
echo "base_current_na = $&base"
alterparam dvin=@STEP@
reset
tran 2n @STOP@ 0 @TMAX@
meas tran step_na avg i(vshort) from=@FROM@ to=@TO@
let stepped = step_na*1e9
echo "step_current_na = $&stepped"
.endc

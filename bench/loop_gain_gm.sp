* filter copy with its outputs in a differential short
.subckt gm_copy VSUP iref=1u
XREF VSUP IBIAS pmic_reference iref={iref}
XBIAS VSUP 0 IBIAS PD IBF IBV navset_bias
VIBV IBV 0 {vdd/2}
VHIGH HIGH 0 {vddd}
XCHDRV CHOP HIGH VSUP 0 bench_buffer
XCHBDRV CHOPB 0 VSUP 0 bench_buffer
XPDDRV PD 0 VSUP 0 bench_buffer
XPREDRV PRE 0 VSUP 0 bench_buffer
RQ1 VSUP VQ 667k
RQ2 VQ 0 667k
VIN VA VQ dc 0 ac 1
CF VA 0 16p
XFILTER VSUP 0 VA VQ CHOP CHOPB IBF PD PRE VOP VON CMFB CMFB navset_filter
VSHORT VOP VON 0
.ends gm_copy

* one copy at each IBIAS
VSUPL VSUPL 0 {vdd}
VSUPN VSUPN 0 {vdd}
VSUPH VSUPH 0 {vdd}
XLOW VSUPL gm_copy iref=0.8u
XNOM VSUPN gm_copy iref=1u
XHIGH VSUPH gm_copy iref=1.2u

.control
op
ac lin 1 10 10
let gm_low = real(i(v.xlow.vshort))
let gm_nom = real(i(v.xnom.vshort))
let gm_high = real(i(v.xhigh.vshort))
print gm_low gm_nom gm_high
.endc

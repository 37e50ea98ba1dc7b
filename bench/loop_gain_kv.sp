* bias and VCO at one IBIAS, control stepped
.subckt kv_copy VSUP HALF iref=1u
XREF VSUP IBIAS pmic_reference iref={iref}
XPDDRV PD 0 VSUP 0 bench_buffer
XBIAS VSUP 0 IBIAS PD IBF IBV navset_bias
XVCO VSUP VSUP 0 VOP VON VB IBV PD TAPA TAPB TAPC TAPD navset_vco
VCM CM 0 {0.55*vdd}
EP OPSRC CM HALF 0 1
EN ONSRC CM HALF 0 -1
ROP OPSRC VOP 100k
RON ONSRC VON 100k
VBSRC VBSRC 0 {vdd/2}
RVB VBSRC VB 333k
CWTA TAPA 0 10f
CWTB TAPB 0 10f
CWTC TAPC 0 10f
CWTD TAPD 0 10f
.ends kv_copy

* one copy at each IBIAS, from full supplies with the ring preset
VSTEP HALF 0 pwl(@STEPS@)
VSUPL VSUPL 0 {vdd}
VSUPN VSUPN 0 {vdd}
VSUPH VSUPH 0 {vdd}
XLOW VSUPL HALF kv_copy iref=0.8u
XNOM VSUPN HALF kv_copy iref=1u
XHIGH VSUPH HALF kv_copy iref=1.2u
@PRESETS@

.option @OPTIONS@
.control
save v(xlow.tapa) v(xnom.tapa) v(xhigh.tapa)
tran 1n @STOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata kv_taps.txt v(xlow.tapa) v(xnom.tapa) v(xhigh.tapa)
.endc

@SOURCES@

* differential control steps around the VCO's input common mode
VCM CM 0 @COMMON_MODE@
VSTEP HALF 0 pwl(@STEPS@)
EP OPSRC CM HALF 0 1
EN ONSRC CM HALF 0 -1
ROP OPSRC VOP 100k
RON ONSRC VON 100k

* bias and VCO, VB at the bridge's level
XBIAS VDDA 0 IBIAS PD IBF IBV navset_bias
XVCO VDDA VDDD 0 VOP VON VB IBV PD TAPA TAPB TAPC TAPD navset_vco
VBSRC VBSRC 0 @VB@
RVB VBSRC VB 333k

* tap loads
* The clock generator's own effect on the ring, about 90 ppm, is left to the trial run of the loop.
XWTA TAPA 0 cparasitic c=5f
XWTB TAPB 0 cparasitic c=5f
XWTC TAPC 0 cparasitic c=5f
XWTD TAPD 0 cparasitic c=5f

* start from an operating point with the ring preset
@PRESETS@

.option @OPTIONS@
.control
save v(tapa)
tran 1n @STOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata vco_taps.txt v(tapa)
.endc

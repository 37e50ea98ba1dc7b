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

* clock generator and wire loads as in navset_core
* The clock generator's edges reach the ring through the restorers and move it by about 90 ppm.
XCLK VDDD 0 TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT navset_clkgen
XWTA TAPA 0 cparasitic c=2f
XWTB TAPB 0 cparasitic c=2f
XWTC TAPC 0 cparasitic c=2f
XWTD TAPD 0 cparasitic c=2f
XWPH1 PH1 0 cparasitic c=30f
XWPH2 PH2 0 cparasitic c=30f
XWCH CHOP 0 cparasitic c=30f
XWCHB CHOPB 0 cparasitic c=30f
CFOUT FOUT 0 50f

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

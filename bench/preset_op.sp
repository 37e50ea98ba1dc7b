@SOURCES@

* bias, filter and VCO at the control that gives the start frequency
XBIAS VDDA 0 IBIAS PD IBF IBV navset_bias
XFILTER VDDA 0 VA VB CHOP CHOPB IBF PD PRE VOP VON CMFB CMFB navset_filter
XVCO VDDA VDDD 0 VOP VON VB IBV PD TAPA TAPB TAPC TAPD navset_vco
VCTL VOP VON @CONTROL@
VASRC VASRC 0 @VB@
RVA VASRC VA 333k
VBSRC VBSRC 0 @VB@
RVB VBSRC VB 333k

* chopper held in one state
VCHIN CHIN 0 {vddd}
VCHBIN CHBIN 0 0
XCHDRV CHOP CHIN VDDD 0 bench_buffer
XCHBDRV CHOPB CHBIN VDDD 0 bench_buffer
CWTA TAPA 0 2f
CWTB TAPB 0 2f
CWTC TAPC 0 2f
CWTD TAPD 0 2f

.control
op
print all
.endc

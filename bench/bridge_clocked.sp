* rails at full voltage from the start
XRAILA VDDA 0 bench_rail volts={vdd} start={vdd}
XRAILD VDDD 0 bench_rail volts={vddd} start={vddd}

* power-down and precharge held low
VLOW LOW 0 0
XPDDRV PD LOW VDDD 0 bench_buffer
XPREDRV PRE LOW VDDD 0 bench_buffer

* phases in their nominal windows, and TAPA for the meter
VPH1IN PH1IN 0 pulse(@PH1@)
VPH2IN PH2IN 0 pulse(@PH2@)
XPH1 PH1 PH1IN VDDD 0 bench_buffer
XPH2 PH2 PH2IN VDDD 0 bench_buffer
VTAPA TAPA 0 pulse(@TAPA@)

* bridge with the clock and filter loads of the core
XBRIDGE VDDA 0 PH1 PH2 PD PRE VA VB navset_bridge
XWPH1 PH1 0 cparasitic c=10f
XWPH2 PH2 0 cparasitic c=10f
XGA VA 0 cparasitic c=60f
XGB VB 0 cparasitic c=60f

* start from an operating point with node A held at its preset
.ic v(va)=@VA@

.option @OPTIONS@
.control
save v(tapa) v(ph1) v(ph2) v(va) v(vb)
tran 1n @STOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(tapa) v(ph1) v(ph2) v(va) v(vb)
.endc

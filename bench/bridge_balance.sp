* ring tap restorer, as in the VCO
.subckt tap_restorer TAP RING VDDD VSS
XMP TAP RING VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN TAP RING VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tap_restorer

* rails at full voltage from the start
XRAILA VDDA 0 bench_rail volts={vdd} start={vdd}
XRAILD VDDD 0 bench_rail volts={vddd} start={vddd}

* power-down and precharge held low by logic
XPDDRV PD VDDD VDDD 0 tap_restorer
XPREDRV PRE VDDD VDDD 0 tap_restorer

* ring nodes and their restorers
* Each ring node ramps as slowly as the ring's own stages, and its tap rises where it falls.
VRINGA RINGA 0 pulse(@TAPA@)
VRINGB RINGB 0 pulse(@TAPB@)
VRINGC RINGC 0 pulse(@TAPC@)
VRINGD RINGD 0 pulse(@TAPD@)
XTAPA TAPA RINGA VDDD 0 tap_restorer
XTAPB TAPB RINGB VDDD 0 tap_restorer
XTAPC TAPC RINGC VDDD 0 tap_restorer
XTAPD TAPD RINGD VDDD 0 tap_restorer

* clock generator and bridge, wired as in the core
XCLK VDDD 0 TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT navset_clkgen
XBRIDGE VDDA 0 PH1 PH2 PD PRE VA VB navset_bridge
XWPH1 PH1 0 cparasitic c=10f
XWPH2 PH2 0 cparasitic c=10f

* filter input and chopper gates in place of the filter
* The filter's input pair presents about 60 fF of gate to each of VA and VB at typical.
XGA VA 0 cparasitic c=60f
XGB VB 0 cparasitic c=60f
XWCH CHOP 0 cparasitic c=15f
XWCHB CHOPB 0 cparasitic c=15f
XWOUT FOUT 0 cparasitic c=50f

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

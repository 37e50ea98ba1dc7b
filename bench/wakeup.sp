NAVSET wake-up from power-down
.include ../circuit/navset_core.spice
.include fixture.spice

* rails, bias reference and logic drivers
XRAILA VDDA_SRC 0 bench_rail volts={vdd}
XRAILD VDDD_SRC 0 bench_rail volts={vddd}
VSENSEA VDDA_SRC VDDA 0
VSENSED VDDD_SRC VDDD 0
XRAILR VREFSUP 0 bench_rail volts={vdd}
XREF VREFSUP IBIAS_SRC pmic_reference iref=1u
VSENSEI IBIAS_SRC IBIAS 0
XPDDRV PD PDIN VDDD 0 sg13g2_buf_2
XPREDRV PRE PREIN VDDD 0 sg13g2_buf_2

* sequencer timing
* PD falls at 2 us (the release). PRE is held for 1250 reference cycles (25 us) after it.
VPDIN PDIN 0 pwl(0 {vddd} 2u {vddd} 2.0002u 0)
VPREIN PREIN 0 pwl(0 0 2u 0 2.0002u {vddd} 27u {vddd} 27.0002u 0)

XCORE VDDA VDDD 0 IBIAS PD PRE FOUT navset_core
CFOUT FOUT 0 50f

.option method=gear reltol=1e-5
.control
save v(fout)
tran 1n 482u uic
set wr_singlescale
set wr_vecnames
wrdata wakeup_fout.txt v(fout)
.endc
.end

NAVSET power-down current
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
VPDIN PDIN 0 {vddd}
VPREIN PREIN 0 0
XPDDRV PD PDIN VDDD 0 sg13g2_buf_2
XPREDRV PRE PREIN VDDD 0 sg13g2_buf_2

XCORE VDDA VDDD 0 IBIAS PD PRE FOUT navset_core
CFOUT FOUT 0 50f

.option method=gear reltol=1e-5
.control
save i(vsensea) i(vsensed) i(vsensei) v(ibias)
tran 20n 20u uic
meas tran supply avg i(vsensea) from=10u to=20u
meas tran pin avg i(vsensei) from=10u to=20u
meas tran logic avg i(vsensed) from=10u to=20u
meas tran pin_volts avg v(ibias) from=10u to=20u
let analog_current_ua = (supply + pin) * 1e6
let vdda_current_ua = supply * 1e6
let ibias_pin_ua = pin * 1e6
let logic_current_ua = logic * 1e6
print analog_current_ua vdda_current_ua ibias_pin_ua logic_current_ua pin_volts
.endc
.end

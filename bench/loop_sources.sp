* rails, bias reference and logic drivers
XRAILA VDDA_SRC 0 bench_rail volts={vdd} start=@RAIL_START@
XRAILD VDDD_SRC 0 bench_rail volts={vddd} start=@RAIL_START@
VSENSEA VDDA_SRC VDDA 0
VSENSED VDDD_SRC VDDD 0
XRAILR VREFSUP 0 bench_rail volts={vdd} start=@RAIL_START@
XREF VREFSUP IBIAS_SRC pmic_reference iref=@IREF@
VSENSEI IBIAS_SRC IBIAS 0
VPDIN PDIN 0 @PD_INPUT@
VPREIN PREIN 0 @PRE_INPUT@
XPDDRV PD PDIN VDDD 0 bench_buffer
XPREDRV PRE PREIN VDDD 0 bench_buffer

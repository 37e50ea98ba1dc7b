* NAVSET bias
.subckt navset_bias VDDA VSS IBIAS PD IBF IBV

* power-down inverter
XMpi pdn PD VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, leaks under 0.5 nA in power-down
XMni pdn PD VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, static logic only

* input switch and reference diode
* The switch is a PMOS so that the open pin leaks about 1 nA/um at ff and 125 C (an off lv NMOS leaks 7 to 46 nA/um there).
XMps IBF PD IBIAS VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 4 keeps the pin near 0.7 V at ss and -40 C
XMn1 IBF IBF VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference for the filter tails, L 4u for ratio accuracy
XMpd IBF PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size, its 1 nA leak at ff and 125 C is 0.1 % of IBIAS
Xw1 IBF VSS cparasitic c=5f

* VCO bias sink
XMn2 ibvs IBF VSS VSS sg13_lv_nmos w=0.9u l=4u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 0.2 uA at typical, W above 1/5 of the reference for the narrow-width shift
XMs2 IBV pdn ibvs VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series switch, drop under 20 mV so the pin works down to 0.3 V
.ends navset_bias

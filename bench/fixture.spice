* NAVSET bench sources

* PMIC bias reference
* A PMOS mirror from the reference's own rail pushes IBIAS into the macro, so the pin
* sees a real output resistance and a compliance limit near that rail.
.subckt pmic_reference VSUP IBIAS iref=1u
Iref DIODE 0 {iref}
XMD DIODE DIODE VSUP VSUP sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO IBIAS DIODE VSUP VSUP sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pmic_reference

* supply rail
* The source ramps from start to volts (from 0 in 1 us unless told) and has 10 ohm of wiring and
* 100 pF of decoupling at the macro pin. Near-lock runs start it at its full value.
.subckt bench_rail PIN VSS volts=1.2 ramp=1u start=0
Vrail SOURCE VSS pwl(0 {start} {ramp} {volts})
Rwire SOURCE PIN 10
Cdecap PIN VSS 100p
.ends bench_rail

* logic driver
* Two kit inverters give a bench logic level real edges and a real output impedance.
.subckt bench_buffer OUT IN VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_buffer

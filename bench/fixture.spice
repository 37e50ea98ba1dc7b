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
* The source ramps up (1 us unless told) and has 10 ohm of wiring and 100 pF of decoupling at the macro pin.
* Runs start from this power-up with uic, because the full loop's operating point does not converge.
.subckt bench_rail PIN VSS volts=1.2 ramp=1u
Vrail SOURCE VSS pwl(0 0 {ramp} {volts})
Rwire SOURCE PIN 10
Cdecap PIN VSS 100p
.ends bench_rail

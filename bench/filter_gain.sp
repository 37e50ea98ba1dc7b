* filter_gain: DC gain of navset_filter alone
.include fixture.spice

* supply, reference diode for the bias line, static logic
Vdd vdd 0 {vdd}
XRef vdd ibf pmic_reference iref=1u
XMdiode ibf ibf 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vlow low 0 0
Vhigh high 0 {vdd}
XCH chop high vdd 0 bench_buffer
XCB chopb low vdd 0 bench_buffer
XPD pd low vdd 0 bench_buffer
XPR pre low vdd 0 bench_buffer

* bridge-like inputs
Rq1 vdd vq 667k
Rq2 vq 0 667k
Vin va vq dc 0 ac 1
Cf va 0 16p

* filter with its CMFB loop closed
XF vdd 0 va vq chop chopb ibf pd pre vop von cmfb cmfb navset_filter
Clo vop 0 50f
Clv von 0 50f

* start the operating point near the common mode that the CMFB sets
* Without it the extracted filter's operating point at ss_cold and -40 C failed gmin and source
* stepping and fell back to a transient that left the outputs 0.15 V high.
.nodeset v(vop)={0.55*vdd} v(von)={0.55*vdd} v(cmfb)={0.59*vdd}

.control
op
ac lin 1 1e-6 1e-6
let gdc = -1e30
let gdc = db(mag((v(vop)-v(von))/(v(va)-v(vq))))
if gdc > -1e29
  echo "dc_gain_db = $&gdc"
end
.endc
.end

* VCO centre-current loop broken at the pass device's drain
* Each copy has its own rails, bias reference and drivers, so that the excitation of one copy
* reaches no other through a shared node.
.subckt rv_copy DRAIN LOAD
XRAIL VSUP 0 bench_rail volts={vdd} start={vdd}
XREF VSUP IBIAS pmic_reference iref=1u
XPDDRV PD 0 VSUP 0 bench_buffer
XBIAS VSUP 0 IBIAS PD IBF IBV navset_bias
XVCO VSUP VSUP 0 VOP VON VB IBV PD TAPA TAPB TAPC TAPD DRAIN LOAD navset_vco_open
VCM CM 0 {0.55*vdd}
ROP CM VOP 100k
RON CM VON 100k
VBSRC VBSRC 0 {vdd/2}
RVB VBSRC VB 333k
CVB VB 0 50f
XWTA TAPA 0 cparasitic c=5f
XWTB TAPB 0 cparasitic c=5f
XWTC TAPC 0 cparasitic c=5f
XWTD TAPD 0 cparasitic c=5f
.ends rv_copy

* voltage injection in series at the break
XV DRAINV LOADV rv_copy
VINJV DRAINV LOADV dc 0 ac 1

* current injection into the load side of the break
XI DRAINI LOADI rv_copy
VSENSEI DRAINI LOADI dc 0
IINJ 0 LOADI dc 0 ac 1

.control
op
echo "vco_rv: operating point done"
ac dec @POINTS@ @START@ @STOP@
let tv = -v(drainv) / v(loadv)
let ti = -i(vsensei) / (i(vsensei) + 1)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ tv_re tv_im ti_re ti_im
echo "vco_rv: loop gain written"
.endc

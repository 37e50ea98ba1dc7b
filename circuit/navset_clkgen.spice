* NAVSET clock generator
.subckt navset_clkgen VDDD VSS TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT

* buffer the loop clock
XFOUTN1 fout_n TAPA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second gate on TAPA, kept small
XFOUTP1 fout_n TAPA VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for a centred threshold
XFOUTN2 FOUT fout_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 50 fF in about 1 ns at ss_cold
XFOUTP2 FOUT fout_n VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the NMOS

* open PH1 from TAPA to TAPB
XTAPBN tapb_n TAPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate on TAPB, as on TAPD
XTAPBP tapb_n TAPB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as on TAPD

* PD enters the AOI itself, so both window paths keep the same three stages.
XPH1AN ph1_n TAPA ph1_stack VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ top of the stack, as TAPC in the PH2 gate
XPH1BN ph1_stack tapb_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two-high stack, the PH2 gate has three of 0.9 um
XPH1DN ph1_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, only holds
XPH1DP ph1_pull PD VDDD VDDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ twice the input PMOS, so the pair matches the PH2 gate's one PMOS
XPH1AP ph1_n TAPA ph1_pull VDDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as XPH1BP
XPH1BP ph1_n tapb_n ph1_pull VDDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ in series with XPH1DP, like one 0.55 um PMOS
XPH1N PH1 ph1_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 25 fF of bridge switches and wire
XPH1P PH1 ph1_n VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the NMOS

* open PH2 from TAPC to TAPD
XTAPDN tapd_n TAPD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as on TAPB
XTAPDP tapd_n TAPD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as on TAPB

* PH2 is gated by ph1_n rather than by PD, so it can only rise after PH1 has fallen, at release too.
XPH2CN ph2_n TAPC ph2_stack1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 1.5 times the PH1 stack for three high
XPH2DN ph2_stack1 tapd_n ph2_stack2 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ as XPH2CN
XPH2IN ph2_stack2 ph1_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ as XPH2CN
XPH2CP ph2_n TAPC VDDD VDDD sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ matches the PH1 pull-up pair
XPH2DP ph2_n tapd_n VDDD VDDD sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ matches the PH1 pull-up pair
XPH2IP ph2_n ph1_n VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ interlock, not on a timed path
XPH2N PH2 ph2_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ about 35 fF of bridge switches and wire
XPH2P PH2 ph2_n VDDD VDDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ twice the NMOS

* count PH1 windows
* Every latch is a cross-coupled pair with a weak PMOS, written by an NMOS stack on PH2
* (masters) or PH1 (slaves). The two phases never overlap, so the counter cannot race.

* load not q0 on PH2
XM0PA m0 m0_n VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, weaker than any write stack
XM0PB m0_n m0 VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XM0NA m0 m0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM0NB m0_n m0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM0W m0_write PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack, beats the keeper several times over
XM0D m0 q0 m0_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XM0W
XM0DB m0_n q0_n m0_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XM0W
XM0R m0 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reset, beats the keeper

* pass m0 to q0 on PH1
XQ0PA q0 q0_n VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XQ0PB q0_n q0 VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XQ0NA q0 q0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XQ0NB q0_n q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XQ0W q0_write PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XQ0D q0_n m0 q0_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XQ0DB q0 m0_n q0_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack

* load not q1 while q0 is high
XM1PA m1 m1_n VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XM1PB m1_n m1 VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XM1NA m1 m1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM1NB m1_n m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM1W m1_clock PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XM1E m1_write q0 m1_clock VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ enable
XM1D m1 q1 m1_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XM1DB m1_n q1_n m1_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XM1R m1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reset

* pass m1 to q1 on PH1
XQ1PA q1 q1_n VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XQ1PB q1_n q1 VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XQ1NA q1 q1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XQ1NB q1_n q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XQ1W q1_write PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XQ1D q1_n m1 q1_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XQ1DB q1 m1_n q1_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack

* load not CHOP while q0 and q1 are high
XM2PA m2 m2_n VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XM2PB m2_n m2 VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
XM2NA m2 m2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM2NB m2_n m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XM2W m2_clock PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack, four high still beats the keeper
XM2E0 m2_enable q0 m2_clock VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ enable
XM2E1 m2_write q1 m2_enable VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ enable
XM2D m2 CHOP m2_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XM2DB m2_n CHOPB m2_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ write stack
XM2R m2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reset

* pass m2 to the chopper on PH1
* The long PMOS let each output rise only after the other has fallen, and slowly enough to
* leave the break-before-make gap at the fast corner.
XCHPA CHOP CHOPB VDDD VDDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise into about 20 fF sets the gap
XCHPB CHOPB CHOP VDDD VDDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XCHPA
XCHNA CHOP CHOPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the low output firmly
XCHNB CHOPB CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XCHNA
XCHW chop_write PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, so the outputs change after PH1 has risen
XCHD CHOPB m2 chop_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XCHW
XCHDB CHOP m2_n chop_write VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XCHW

* wire loads: 0.5 fF on each internal node, about 5 um of local route, standing in for the wiring until the layout is extracted
XWFOUT_N fout_n VSS cparasitic c=0.5f $ about 5 um of local route
XWTAPB_N tapb_n VSS cparasitic c=0.5f $ about 5 um of local route
XWPH1_N ph1_n VSS cparasitic c=0.5f $ about 5 um of local route
XWPH1_STACK ph1_stack VSS cparasitic c=0.5f $ about 5 um of local route
XWPH1_PULL ph1_pull VSS cparasitic c=0.5f $ about 5 um of local route
XWTAPD_N tapd_n VSS cparasitic c=0.5f $ about 5 um of local route
XWPH2_N ph2_n VSS cparasitic c=0.5f $ about 5 um of local route
XWPH2_STACK1 ph2_stack1 VSS cparasitic c=0.5f $ about 5 um of local route
XWPH2_STACK2 ph2_stack2 VSS cparasitic c=0.5f $ about 5 um of local route
XWM0 m0 VSS cparasitic c=0.5f $ about 5 um of local route
XWM0_N m0_n VSS cparasitic c=0.5f $ about 5 um of local route
XWM0_WRITE m0_write VSS cparasitic c=0.5f $ about 5 um of local route
XWQ0 q0 VSS cparasitic c=0.5f $ about 5 um of local route
XWQ0_N q0_n VSS cparasitic c=0.5f $ about 5 um of local route
XWQ0_WRITE q0_write VSS cparasitic c=0.5f $ about 5 um of local route
XWM1 m1 VSS cparasitic c=0.5f $ about 5 um of local route
XWM1_N m1_n VSS cparasitic c=0.5f $ about 5 um of local route
XWM1_CLOCK m1_clock VSS cparasitic c=0.5f $ about 5 um of local route
XWM1_WRITE m1_write VSS cparasitic c=0.5f $ about 5 um of local route
XWQ1 q1 VSS cparasitic c=0.5f $ about 5 um of local route
XWQ1_N q1_n VSS cparasitic c=0.5f $ about 5 um of local route
XWQ1_WRITE q1_write VSS cparasitic c=0.5f $ about 5 um of local route
XWM2 m2 VSS cparasitic c=0.5f $ about 5 um of local route
XWM2_N m2_n VSS cparasitic c=0.5f $ about 5 um of local route
XWM2_CLOCK m2_clock VSS cparasitic c=0.5f $ about 5 um of local route
XWM2_ENABLE m2_enable VSS cparasitic c=0.5f $ about 5 um of local route
XWM2_WRITE m2_write VSS cparasitic c=0.5f $ about 5 um of local route
XWCHOP_WRITE chop_write VSS cparasitic c=0.5f $ about 5 um of local route
.ends navset_clkgen

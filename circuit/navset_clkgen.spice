* NAVSET clock generator
.subckt navset_clkgen VDDD VSS FOSC PD PH1 PH2 CHOP CHOPB FOUT

* reset
XRST RESET_B PD VDDD VSS sg13g2_inv_1 $ drives four reset pins

* divide by two
XDIV F F_N FOSC F_N RESET_B VDDD VSS sg13g2_dfrbp_1 $ toggles on each FOSC rise, F has exactly 50 % duty
XFOUT FOUT F VDDD VSS sg13g2_buf_2 $ drives 50 fF
XFINV F_B F VDDD VSS sg13g2_inv_1 $ one gate load

* bridge phases
XN1 P1 F D2 VDDD VSS sg13g2_nor2_1 $ one buffer load
XN2 P2 F_B D1 VDDD VSS sg13g2_nor2_1 $ one buffer load
XB1 PH1 P1 VDDD VSS sg13g2_buf_2 $ drives 20 fF of switch gates and wire
XB2 PH2 P2 VDDD VSS sg13g2_buf_2 $ drives 20 fF of switch gates and wire

* Close the non-overlap loop from the driven outputs so the gap holds at the load.
XD1A D1A PH1 VDDD VSS sg13g2_dlygate4sd3_1 $ two cells, about 0.55 ns at ff_hot and 2 ns at ss_cold
XD1B D1 D1A VDDD VSS sg13g2_dlygate4sd3_1 $ two cells, about 0.55 ns at ff_hot and 2 ns at ss_cold
XD2A D2A PH2 VDDD VSS sg13g2_dlygate4sd3_1 $ two cells, about 0.55 ns at ff_hot and 2 ns at ss_cold
XD2B D2 D2A VDDD VSS sg13g2_dlygate4sd3_1 $ two cells, about 0.55 ns at ff_hot and 2 ns at ss_cold

* chopper divide by eight
* The counter clocks on the delayed PH1 rise, so its edges always land in PH1 after PH2 has fallen.
XC1 Q1 Q1_N D1 Q1_N RESET_B VDDD VSS sg13g2_dfrbp_1 $ ripple stage, edge timing needs no more
XC2 Q2 Q2_N Q1_N Q2_N RESET_B VDDD VSS sg13g2_dfrbp_1 $ ripple stage, edge timing needs no more
XC3 Q3 Q3_N Q2_N Q3_N RESET_B VDDD VSS sg13g2_dfrbp_1 $ ripple stage, edge timing needs no more

* chopper phases
* Cross-coupling from the driven outputs gives the chopper a break-before-make gap of a few gate delays.
XM1 K1 Q3 CHOPB VDDD VSS sg13g2_nor2_1 $ one buffer load
XM2 K2 Q3_N CHOP VDDD VSS sg13g2_nor2_1 $ one buffer load
XK1 CHOP K1 VDDD VSS sg13g2_buf_2 $ drives 40 fF of chopper gates
XK2 CHOPB K2 VDDD VSS sg13g2_buf_2 $ drives 40 fF of chopper gates

* wire loads
XWPH1 PH1 VSS cparasitic c=2f
XWPH2 PH2 VSS cparasitic c=2f
.ends

* NAVSET loop filter
.subckt navset_filter VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON

* local inverters
XMpi1 pdn PD VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, off-state leak under 0.3 nA
XMni1 pdn PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMpi2 pren PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic
XMni2 pren PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMpi3 chopn CHOP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two small PMOS gates
XMni3 chopn CHOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMpi4 chopbn CHOPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two small PMOS gates
XMni4 chopbn CHOPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size

* input chopper
XMs1n VA CHOP g1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only charges the input gates, small for low injection
XMs1p VA chopn g1 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ VA is near VDDA/2, so both halves of the gate are needed at ss and -40 C
XMs2n VB CHOP g2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1n
XMs2p VB chopn g2 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1p
XMs3n VA CHOPB g2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1n
XMs3p VA chopbn g2 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1p
XMs4n VB CHOPB g1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1n
XMs4p VB chopbn g1 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMs1p
Xw1 g1 VSS cparasitic c=2f
Xw2 g2 VSS cparasitic c=2f

* input pair and degeneration
XM1 d1 g1 s1 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 1 keeps VGS near 0.2 V at ff and 125 C for the cascode headroom
XM2 d2 g2 s2 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1
Xrd1 s1 s2 VSS rhigh w=3u l=358u $ two units in parallel, Gm 3.3 uS at typical
Xrd2 s1 s2 VSS rhigh w=3u l=358u $ second unit of the pair

* tails
* The tails are Widlar sources on the bias reference (4u/4u at 1 uA), so their current follows UT/Rt and the pair's gm follows 1/Rt.
XMt1 s1 IBF t1 VSS sg13_lv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ eight times the bias reference
XMt2 s2 IBF t2 VSS sg13_lv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ matches XMt1
Xrt1a t1 t1m VSS rhigh w=3u l=358u $ two units in series set 0.45 uA at typical
Xrt1b t1m VSS VSS rhigh w=3u l=358u $ second unit of Rt
Xrt2a t2 t2m VSS rhigh w=3u l=358u $ matches Xrt1a
Xrt2b t2m VSS VSS rhigh w=3u l=358u $ matches Xrt1b

* demodulator at the NMOS cascode sources
XMd1 d1 CHOP c1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low Ron against the cascode source impedance
XMd2 d2 CHOP c2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMd1
XMd3 d1 CHOPB c2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMd1
XMd4 d2 CHOPB c1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMd1

* cascodes
XMc1 VON vcn1 c1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L 2u, gain comes from the booster
XMc2 VOP vcn2 c2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMc1
XMpc1 VON vcp p1 VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, short drop for the output swing
XMpc2 VOP vcp p2 VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XMpc1

* NMOS cascode boosters
* An lv NMOS gives gm*ro of only 20 to 40 here, so each NMOS cascode is regulated.
* The booster sits on the pair's source, so c1 settles one booster VGS above s1 and follows the input common mode.
XMg1 vcn1 c1 s1 VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of the pair's current density, leaves 0.1 to 0.26 V on the pair
XMg2 vcn2 c2 s2 VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMg1
XMq1 vcn1 vcp hq VDDA sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of XMpb, 0.05 uA
XMq2 vcn2 vcp hq VDDA sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMq1
XMhq hq PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header
Xw7 vcn1 VSS cparasitic c=1f
Xw8 vcn2 VSS cparasitic c=1f

* demodulator at the PMOS cascode sources
XMe1 a chopn p1 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low Ron against the cascode source impedance
XMe2 b chopn p2 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1
XMe3 a chopbn p2 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1
XMe4 b chopbn p1 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1

* loads
XMla a vlg VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four times the CMFB diode
XMlb b vlg VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XMla

* output capacitor, 44 pF differential
* Co is sized to the measured Gm of 3.3 uS, so that Gm/Co keeps the loop gain at 2*pi*f/140.
XCo1 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo2 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo3 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo4 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo5 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo6 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCo7 VOP VON cap_cmim w=64.8u l=64.8u $ 6.3 pF block of Co
XCm1 VOP VSS cap_cmim w=36.5u l=36.5u $ 2 pF sets the common-mode pole for the CMFB margin
XCm2 VON VSS cap_cmim w=36.5u l=36.5u $ matches XCm1
Xw3 VOP VSS cparasitic c=5f
Xw4 VON VSS cparasitic c=5f

* common-mode reference
XMhd dtop PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header, drop under 1 mV at 0.1 uA
Xrv5 dtop rv4 VSS rhigh w=0.5u l=800u $ narrow segment, 2.4 Mohm
Xrv4 rv4 vref VSS rhigh w=0.5u l=800u $ equal segment
Xrv3 vref rv2 VSS rhigh w=0.5u l=800u $ equal segment
Xrv2 rv2 rv1 VSS rhigh w=0.5u l=800u $ equal segment
Xrv1 rv1 VSS VSS rhigh w=0.5u l=800u $ equal segment
Xw5 vref VSS cparasitic c=5f

* CMFB amplifier
XMa1 x VOP ta VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching, weak inversion
XMa2 y vref ta VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMa1
XMb1 x VON tb VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMa1
XMb2 y vref tb VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMa1
* Bias the CMFB tails as quarter-scale copies of the main tails, so the loads stay balanced while the tail current moves with UT/Rt.
XMta ta IBF tca VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ W set in simulation to balance the CMFB pairs at a quarter of the tail current
XMtb tb IBF tcb VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XMta
Xrta tca VSS VSS rhigh w=0.5u l=412u $ four times Rt, narrow because only its ratio to Rt matters
Xrtb tcb VSS VSS rhigh w=0.5u l=412u $ matches Xrta
XMhx x PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header, cuts the sense branch in power-down
XMsy y PD vlg VDDA sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series switch, cuts the reference branch in power-down
XMdl q vlg VDDA VDDA sg13_lv_pmos w=1.8u l=2u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ load mirror input, W trimmed to a quarter of a load's current
XMrc vlg vcp q VDDA sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ cascode replica, gives the mirror input the loads' drain voltage
Xw6 vlg VSS cparasitic c=3f

* PMOS cascode bias
XMnb vcp IBF tb0 VSS sg13_lv_nmos w=3.6u l=4u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ Widlar like the tails, 0.05 uA, so the cascode and booster biases follow the tail current
Xrnb tb0 VSS VSS rhigh w=0.5u l=906u $ 8.8 times Rt
XMhb hb PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header
XMpb vcp vcp hb VDDA sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ low W/L, VSG exceeds the cascode's by the load's drop

* preset switch
XMpn VOP PRE VON VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts the outputs during PRE
XMpp VOP pren VON VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS half, outputs near 0.6*VDDA

* power-down clamps
XMk1 VA PD g1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the gates with the chopper parked open
XMk2 VB PD g2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMk1
XMk3 d1 PD c1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ joins the demodulator sides
XMk4 d2 PD c2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk3
XMk5 s1 PD d1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ joins source and drain of the pair
XMk6 s2 PD d2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk5
XMk7 a PD p1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ joins the PMOS demodulator sides
XMk8 b PD p2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk7
XMk9 d1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pull-down, its leak is chopped
XMk10 d2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk9
XMk11 a PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ pull-down, its leak is chopped
XMk12 b PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk11
XMk13 VOP PD o1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked pull-down, the stack cuts the leak after the demodulator
XMk14 o1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ lower half of the stack
XMk15 VON PD o2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk13
XMk16 o2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk14
XMk17 vlg pdn VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns the loads off
XMk18 vcp PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the cascode gate
XMk19 ta PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the CMFB tail
XMk20 tb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk19
XMk21 x PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the sense branch
XMk22 y PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the reference branch
XMk23 vcn1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ turns the cascode off
XMk24 vcn2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMk23
.ends navset_filter

* NAVSET switched-capacitor bridge
.subckt navset_bridge VDDA VSS PH1 PH2 PD PRE VA VB

* power-down header
XMHEAD TOP PD VDDA VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long, so it leaks little in power-down; its drop is common to both branches

* sense resistor Rs and reference divider R1, R2
* Each series chain of 358 um units is one instance, because LVS merges series rhigh and the
* model's mismatch and 1/f noise scale with area. The layout keeps the interleaved units.
XRS TOP VA VSS rhigh w=3u l=2864u $ eight 358 um units, 1.33 Mohm; 3 um wide for low 1/f noise
XR1 TOP VB VSS rhigh w=3u l=1432u $ four units of the same width, so VB = TOP/2 tracks Rs
XR2 VB VSS VSS rhigh w=3u l=1432u $ four units, matches XR1

* park divider
* The sharing switch's middle node is parked on this copy of VB, never on node B, because the
* plate-side switch leaks up to 60 nA into it at 125 C.
XR3 TOP PARK VSS rhigh w=1u l=955u $ 1.35 Mohm, narrow because only its ratio matters
XR4 PARK VSS VSS rhigh w=1u l=955u $ matches XR3; 0.44 uA at 1.2 V, 40 mV of droop at 60 nA

* switched capacitor C and charge-preserving Cf
XC PLATE VSS cap_cmim w=25.8u l=25.8u $ 1.00 pF, bottom plate to VSS keeps its substrate parasitic off the switched plate
XCF1 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit, the same size as C
XCF2 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF3 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF4 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF5 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF6 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF7 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF8 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF9 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF10 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF11 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF12 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF13 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF14 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF15 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit
XCF16 VA VSS cap_cmim w=25.8u l=25.8u $ Cf unit, Cf = 16C

* switch sequence from PH2
* C is held empty whenever PH2 is low, the gap after PH1 included, so the plate never floats at
* 0 V beside a switch with zero gate-source voltage (PH1 is not used). As PH2 rises, EMPTY falls
* before PLATE_ON and SHARE_ON rise. As it falls, SHARE_ON (node A side) falls first, then
* PLATE_ON, then EMPTY rises, so the plate-side channel charge never reaches node A.
XMINVP PH2B PH2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one gate load, fast
XMINVN PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.13 um leaks least at 125 C in this model

* SHARE_ON = NOR(PH2B, EMPTY)
XMONP1 ON_STACK PH2B VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.4u $ series pair drives 12 fF of switch gate in under 1 ns
XMONP2 SHARE_ON EMPTY ON_STACK VDDA sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ as XMONP1
XMONN1 SHARE_ON PH2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ends sharing as PH2 falls
XMONN2 SHARE_ON EMPTY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only

* HOLD_N = NOR(PH2, SHARE_ON)
XMHLP1 HOLD_STACK PH2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.4u $ drives two small gates
XMHLP2 HOLD_N SHARE_ON HOLD_STACK VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.4u pd=1.88u $ as XMHLP1
XMHLN1 HOLD_N PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width
XMHLN2 HOLD_N SHARE_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width

* PLATE_ON = NOR(EMPTY, HOLD_N)
XMPLP1 PLATE_STACK EMPTY VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.4u $ as XMONP1
XMPLP2 PLATE_ON HOLD_N PLATE_STACK VDDA sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ as XMONP1
XMPLN1 PLATE_ON EMPTY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only
XMPLN2 PLATE_ON HOLD_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ends sharing on the plate side

* EMPTY = NOR(PH2, PLATE_ON)
XMEMP1 EMPTY_STACK PH2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.4u $ series pair drives about 15 fF
XMEMP2 EMPTY PLATE_ON EMPTY_STACK VDDA sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ as XMEMP1
XMEMN1 EMPTY PH2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ends emptying as PH2 rises
XMEMN2 EMPTY PLATE_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only

* charge-sharing T-switch
* While it is open its middle node is parked near VA, so the node A device sees almost no
* drain-source voltage.
XMS2A VA SHARE_ON SHARE VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.38p ps=4.68u pd=0.4u $ 9 kohm at ss, 1.08 V, -40 C; 0.3 um has the least on-resistance per um
XMS2N SHARE PLATE_ON PLATE VSS sg13_lv_nmos w=2u l=0.3u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ NMOS alone, because a PMOS well would leak into node A at 125 C
XMPARK2 SHARE EMPTY PARK VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only carries the plate-side leakage

* discharge T-switch
XMS1A PLATE EMPTY DUMP VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.19p ps=2.68u pd=0.4u $ 1 um empties C in a few ns
XMS1B DUMP EMPTY VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.4u pd=2.68u $ its leakage from the parked node goes to VSS, not node A
XMPARK1 DUMP EMPTY TOP VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak park while the plate holds VA

* precharge switch
XMPRE VA PRE VB VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles Cf to VB well inside 25 us, sees about 0 V when open
.ends navset_bridge

* NAVSET switched-capacitor bridge
.subckt navset_bridge VDDA VSS PH1 PH2 PD PRE VA VB

* power-down header
XMHEAD TOP PD VDDA VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long, so it leaks little in power-down; its drop is common to both branches

* sense resistor Rs, eight units
XRS1 TOP RS1 VSS rhigh w=3u l=358u $ unit of 167 kohm, 3 um wide for low 1/f noise
XRS2 RS1 RS2 VSS rhigh w=3u l=358u $ unit
XRS3 RS2 RS3 VSS rhigh w=3u l=358u $ unit
XRS4 RS3 RS4 VSS rhigh w=3u l=358u $ unit
XRS5 RS4 RS5 VSS rhigh w=3u l=358u $ unit
XRS6 RS5 RS6 VSS rhigh w=3u l=358u $ unit
XRS7 RS6 RS7 VSS rhigh w=3u l=358u $ unit
XRS8 RS7 VA VSS rhigh w=3u l=358u $ unit, Rs = 1.33 Mohm in all

* reference divider R1 and R2
XR11 TOP R11 VSS rhigh w=3u l=358u $ same unit as Rs, so VB = TOP/2 tracks
XR12 R11 R12 VSS rhigh w=3u l=358u $ unit
XR13 R12 R13 VSS rhigh w=3u l=358u $ unit
XR14 R13 VB VSS rhigh w=3u l=358u $ unit, R1 = 667 kohm
XR21 VB R21 VSS rhigh w=3u l=358u $ unit
XR22 R21 R22 VSS rhigh w=3u l=358u $ unit
XR23 R22 R23 VSS rhigh w=3u l=358u $ unit
XR24 R23 VSS VSS rhigh w=3u l=358u $ unit, R2 = 667 kohm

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

* charge-sharing T-switch, node A side
* While the switch is open its middle node is parked at TOP, so the node A device sees a
* gate-source voltage of -VA and leaks picoamperes instead of tens of nanoamperes at 125 C.
XMS2A VA PH2 SHARE VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.38p ps=4.68u pd=0.4u $ 7 kohm at ss, 1.08 V, -40 C; L = 0.3 um has the least Ron times channel charge
XMS2N SHARE PH2 PLATE VSS sg13_lv_nmos w=2u l=0.3u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ plate side, NMOS half of a transmission gate
XMS2P SHARE PH2B PLATE VDDA sg13_lv_pmos w=2u l=0.3u as=0.38p ad=0.68p ps=0.4u pd=4.68u $ PMOS half cancels part of the NMOS channel charge
XMPARK2 SHARE PH2 TOP VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak park, it only has to carry the plate-side leakage

* discharge T-switch
XMS1A PLATE PH1 DUMP VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.19p ps=2.68u pd=0.4u $ full gate drive near 0 V, 1 um is enough to empty C in a few ns
XMS1B DUMP PH1 VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.19p ad=0.34p ps=0.4u pd=2.68u $ its leakage from the parked node goes to VSS, not node A
XMPARK1 DUMP PH1 TOP VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak park while the plate holds VA

* local PH2 inverter
XMINVP PH2B PH2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so its leakage stays small at 125 C
XMINVN PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long for the same reason

* precharge switch
XMPRE VA PRE VB VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles Cf to VB well inside 25 us, sees about 0 V when open

* wire loads
XWA VA VSS cparasitic c=10f $ node A to the filter
XWB VB VSS cparasitic c=10f $ node B to the filter
XWP PLATE VSS cparasitic c=2f $ switched plate, short
XWT TOP VSS cparasitic c=5f $ header to the resistor heads
.ends navset_bridge

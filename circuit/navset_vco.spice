* NAVSET ring VCO
.subckt navset_vco VDDA VDDD VSS VOP VON VB IBV PD TAPA TAPB TAPC TAPD

* power-down inverse
XMPDP PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, long for low leakage
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, long for low leakage

* amplifier tail from IBV
XMIB IBV IBV VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode for the 0.2 uA the bias block sinks
XMIBC NT IBV VDDA VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the IBV diode
XMNT NT NT VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail diode
XMNTS NT PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the tail line low
XMTAIL TAIL NT VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.2 uA tail

* centre current, VB forced across Rv
* X follows VB, so the centre current is VDDA/(2 Rv) and follows the bridge's 1/Rs.
XMA1 DM X TAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, leaves the tail 0.15 V at ss, -40 C
XMA2 OUT VB TAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMA1
XML1 DM DM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XML2 OUT DM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XML1
XCOUT COMP VDDA cap_cmim w=32.7u l=32.7u $ 1.6 pF dominant pole of the Rv loop, to VDDA like the pass device's source
XRZ OUT COMP VSS rhigh w=1u l=50u $ zero near the pole of Rv at X; longer lets the pole of OUT's own capacitance into the crossover
XMPASS X OUT VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries the centre current with 0.4 V across at ss, 1.08 V
XMOFF OUT PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns the pass device off in power-down
XRV X VSS VSS rhigh w=3u l=1432u $ four 358 um units in series, Rv = Rs/2 tracks the bridge

* centre copy and mirror units
* The shares are counted in one 0.5u/8u unit, because weak-inversion lv NMOS do not follow width ratios at ss and -40 C.
* Each share is one instance with m units, which the simulator evaluates once and LVS matches to m drawn units.
* A cascode on NC above each branch holds its units' drains within a few mV of the diode's, so PSUM, S1 and S2 no longer move the shares.
XMCOPY NC OUT VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to the pass device
XMNCU NC NC NCL VSS sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u $ wide, so the units sit about 0.1 V above VSS
XMNC0 NCL NC VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=10 $ centre diode, ten units, as m=10 parallel 0.5u/8u units (one simulator instance; a layout draws 10)
XMFIXU PSUM NC FIXL VSS sg13_lv_nmos w=14u l=1u as=4.76p ad=4.76p ps=28.7u pd=28.7u $ 0.7 of the diode cascode, for the same current density
XMFIX0 FIXL NC VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=7 $ fixed share, seven units for 0.7, the floor of the ring current, as m=7 parallel 0.5u/8u units (one simulator instance; a layout draws 7)
XMT1U S1 NC T1L VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=21u pd=21u $ 10u, because at 6u its units' drains sat 25 mV below NCL
XMT10 T1L NC VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ steering tail, three units for 0.3, as m=3 parallel 0.5u/8u units (one simulator instance; a layout draws 3)
XMT2U S2 NC T2L VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=21u pd=21u $ 10u, because at 6u its units' drains sat 25 mV below NCL
XMT20 T2L NC VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ steering tail, three units for 0.3, as m=3 parallel 0.5u/8u units (one simulator instance; a layout draws 3)

* steering pair
XMD1 PSUM VOP S1 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for gm, so Rd sets most of the steering gain
XMD2 VDDA VON S2 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMD1
XRD S1 S2 VSS rhigh w=3u l=1180u $ sets Kv near 1.3 /V at tt with the cascoded tails

* ring bias lines
XMSUM PSUM PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ring current reference
XMSUMS PSUM PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks PSUM high
XMNBC NB PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of PSUM for the NMOS starvers
XMNB NB NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS starver reference
XMNBS NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks NB low

* ring, nine stages
XMSP0 P0 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP0 R1 R0 P0 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN0 R1 R0 N0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN0 N0 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC0 R1 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL0 R1 PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds odd stages high in power-down, so the ring starts from a clean edge
XMSP1 P1 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP1 R2 R1 P1 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN1 R2 R1 N1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN1 N1 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC1 R2 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL1 R2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds even stages low in power-down
XMSP2 P2 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP2 R3 R2 P2 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN2 R3 R2 N2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN2 N2 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC2 R3 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL2 R3 PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds odd stages high in power-down, so the ring starts from a clean edge
XMSP3 P3 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP3 R4 R3 P3 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN3 R4 R3 N3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN3 N3 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC3 R4 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL3 R4 PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds even stages low in power-down
XMSP4 P4 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP4 R5 R4 P4 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN4 R5 R4 N4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN4 N4 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC4 R5 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL4 R5 PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds odd stages high in power-down, so the ring starts from a clean edge
XMSP5 P5 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP5 R6 R5 P5 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN5 R6 R5 N5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN5 N5 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC5 R6 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL5 R6 PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds even stages low in power-down
XMSP6 P6 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP6 R7 R6 P6 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN6 R7 R6 N6 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN6 N6 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC6 R7 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL6 R7 PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds odd stages high in power-down, so the ring starts from a clean edge
XMSP7 P7 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP7 R8 R7 P7 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN7 R8 R7 N7 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN7 N7 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC7 R8 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL7 R8 PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds even stages low in power-down
XMSP8 P8 PSUM VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starver, copy of PSUM
XMP8 R0 R8 P8 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XMN8 R0 R8 N8 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
XMSN8 N8 NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starver, copy of NB
XC8 R0 VSS cap_cmim w=8.2u l=8.2u $ stage load, 101 fF and the stage parasitics set the period at f with Rv
XMCL8 R0 PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds even stages low in power-down

* tap restorers
* Each tap rises when its ring node falls, so the four rising edges sit at 0, 3T/9, 4T/9 and 8T/9 whatever the stage asymmetry.
XMTAPAP TAPA R0 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate, under 1 % of the stage load
XMTAPAN TAPA R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one small gate, under 1 % of the stage load
XMTAPBP TAPB R6 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate, under 1 % of the stage load
XMTAPBN TAPB R6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one small gate, under 1 % of the stage load
XMTAPCP TAPC R8 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate, under 1 % of the stage load
XMTAPCN TAPC R8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one small gate, under 1 % of the stage load
XMTAPDP TAPD R7 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one small gate, under 1 % of the stage load
XMTAPDN TAPD R7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one small gate, under 1 % of the stage load
* wire loads
XWOUT OUT VSS cparasitic c=2f $ amplifier output to the pass device and the copy
XWX X VSS cparasitic c=2f $ pass device to Rv and the amplifier
XWPSUM PSUM VSS cparasitic c=5f $ ring current line along the nine starvers
XWNB NB VSS cparasitic c=5f $ NMOS starver line along the nine starvers
XWNC NC VSS cparasitic c=2f $ centre current mirror
.ends navset_vco

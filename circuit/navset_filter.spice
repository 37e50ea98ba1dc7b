* NAVSET loop filter
* CMO is the CMFB amplifier's output and CMI the load gates' line. navset_core joins them in one wire;
* they are two ports so that a bench can break the CMFB loop there from outside, with the block whole.
.subckt navset_filter VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON CMO CMI

* local inverters
XMipd pdn PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one clamp gate
XMnpd pdn PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMipre pren PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the preset gate
XMnpre pren PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMich chopn CHOP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two PMOS demodulator gates
XMnch chopn CHOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size
XMichb chopbn CHOPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMich
XMnchb chopbn CHOPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size

* input chopper
* NMOS alone: a PMOS switch's well at VDDA leaked about 100 pA into each diffusion at 125 C, 0.4 nA into
* each input in all, and through node A's 667 kohm against node B's 333 kohm that moved the lock by 330 ppm.
XMs1n VA CHOP g1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the channel charge of a 4 um switch; input noise 101 nV/rtHz at ss and -40 C
XMs2n VB CHOP g2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMs1n
XMs3n VA CHOPB g2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMs1n
XMs4n VB CHOPB g1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMs1n

* input pair, degeneration and tail
* The pair runs in moderate inversion so that its source stays low enough for the cascode at ff and 125 C.
XM1 d1 g1 s1 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 1, VGS near 0.24 V at ff and 125 C
XM2 d2 g2 s2 VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1
XRd1 s1 sm VSS rhigh w=3u l=65u $ half of Rd, 30 kohm; 2/gm is about 70 % of 1/Gm
XRd2 sm s2 VSS rhigh w=3u l=65u $ other half; sm is the sources' common mode
XMt sm nref tail VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same L and current density as the pair, so its Widlar law follows the pair's inversion
XRt tail VSS VSS rhigh w=3u l=367.5u $ sets 2 x 0.51 uA at typical

* demodulator at the NMOS cascode sources
XMd1 d1 CHOP c1 VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Ron of a 1 um minimum switch and half its Vt spread, because its Ron mismatch is not chopped
XMd2 d2 CHOP c2 VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMd1
XMd3 d1 CHOPB c2 VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMd1
XMd4 d2 CHOPB c1 VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMd1

* NMOS cascodes and boosters
* Each booster is a self-cascoded pair of NMOS with both gates on the cascode source. Its source sits
* on bs, a follower of sm, so that c settles about 4 nUT above the pair's source at every corner, and so
* that a booster that cuts off takes no current from the pair (on the pair's own source it latched).
XMc1 VON vcn1 c1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 2, saturated at 0.18 V at ff and 125 C
XMc2 VOP vcn2 c2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMc1
XMg1 gx1 c1 bs VSS sg13_lv_nmos w=0.8u l=12u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ lower booster device, its density sets the pair's VDS against XMh
XMg2 gx2 c2 bs VSS sg13_lv_nmos w=0.8u l=12u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matches XMg1
XMgc1 vcn1 c1 gx1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ upper booster device, booster gain of several hundred
XMgc2 vcn2 c2 gx2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMgc1
XMh VDDA sm bs VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ follower, low density so bs sits a small VGS below sm
XMbs bs nref VSS VSS sg13_lv_nmos w=1.2u l=75u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ four times XMnr, carries both boosters and the follower
XMq1 vcn1 pref VDDA VDDA sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of XMpa, booster load
XMq2 vcn2 pref VDDA VDDA sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMq1

* PMOS cascodes
* Each cascode sits in its own n-well tied to its source. With the well on VDDA the drain junction
* leaked about 0.1 nS/um into the output at 125 C and held the gain at ff_hot near 70 dB.
XMpc1 VON vcp p1 p1 sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one finger, because the kit's model carries a fifth of the current per um in a single gate over about 20 um; 10 um gives the most gain at 125 C
XMpc2 VOP vcp p2 p2 sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XMpc1

* demodulator at the PMOS cascode sources
XMe1 a chopn p1 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low Ron against the cascode source impedance
XMe2 b chopn p2 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1
XMe3 a chopbn p2 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1
XMe4 b chopbn p1 VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMe1

* loads
XMla a CMI sa VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ W/L 4, near weak inversion, so its saturation voltage is low at 125 C
XMlb b CMI sb VDDA sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches XMla
XRla VDDA sa VSS rhigh w=2u l=80u $ 56 kohm, 30 mV at typical; gm*R near 0.6 takes about half of the loads' noise power
XRlb VDDA sb VSS rhigh w=2u l=80u $ matches XRla

* bias chain
* XMa is a Widlar output on the pin reference. Its current is copied into XMnr, on which the tail is a
* second Widlar stage, so the tail current follows UT/R and hardly follows IBIAS.
XMa pref IBF ra VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same size as the pin reference
XRa ra VSS VSS rhigh w=0.5u l=900u $ 40 nA at typical
XMpa pref pref VDDA VDDA sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 1/67, mirror input for XMpb, XMq1, XMq2 and XMsp
XMpb nref pref VDDA VDDA sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMpa
XMnr nref nref VSS VSS sg13_lv_nmos w=0.3u l=75u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 20 times the pair's density; its strong inversion at ff lifts the tail current where the pair's gm/I falls

* cascode gate
* vcp sits a fixed-current drop below the load gates, so the loads keep 20 to 65 mV above their saturation
* voltage at every corner and temperature and the cascodes get the rest of the headroom. XMsp feeds
* CMI the same current that XMsn draws, so the CMFB mirror input carries none of it.
XMsp CMI pref VDDA VDDA sg13_lv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of XMpa, 20 nA at typical
XRsh CMI vcp VSS rhigh w=0.5u l=3200u $ 10 Mohm, 0.22 V at typical; the current is the first Widlar stage's, so the drop rises with temperature and hardly follows the resistor corner
XMsn vcp nref VSS VSS sg13_lv_nmos w=0.3u l=150u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of XMnr, the same 20 nA as XMsp

* common-mode reference
XMhd dtop PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header for the divider and the sense branch, drop under 2 mV
XRv1 dtop vref VSS rhigh w=0.5u l=3600u $ 0.45 of the divider
XRv2 vref VSS VSS rhigh w=0.5u l=4400u $ 0.55 of the divider, vref = 0.55 VDDA at 50 nA, which leaves the PMOS loads and cascodes their headroom at ss and 125 C

* CMFB amplifier
XMca dtop VOP tc VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak inversion, high gm for a small common-mode error
XMcb dtop VON tc VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMca
XMcr CMO vref tc VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XMca
* The CMFB tail is a Widlar copy of the pair's tail with its own resistor. Sharing the tail's resistor
* coupled the output common mode into the pair current and flipped the sign of the CMFB loop at DC.
XMct tc nref tct VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of XMt, about 60 nA
XRct tct VSS VSS rhigh w=0.5u l=916u $ same drop as XRt

* CMFB load mirror input
XRdl VDDA sdl VSS rhigh w=0.5u l=355u $ 20 x XRla at the mirror ratio, the same drop as the loads
XMdl CMO CMO sdl VDDA sg13_lv_pmos w=3.35u l=16u as=1.139p ad=1.139p ps=7.38u pd=7.38u $ load mirror input, 1/20 of the load current; long and wide so that its ratio to the loads holds within 5 %

* CMFB feedforward
* The load gates put a low pole on CMO. These capacitors carry the output common mode straight to CMO
* above that pole (26 deg of margin without them); differential signals cancel on CMO.
XCf1 VOP CMO cap_cmim w=18.3u l=18.3u $ 0.5 pF, 73 deg or more at every corner
XCf2 VON CMO cap_cmim w=18.3u l=18.3u $ matches XCf1

* preset switch
XMpp VOP pren VON VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 64 kohm at ss and -40 C; narrow, because its junctions leak into the outputs at 125 C

* power-down clamp
XMkc pref pdn VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns every PMOS source off; IBF low turns the NMOS side off

* output capacitors
* Ceff = Co + (Cm + Cf)/2 = 16*Gm*Rs*C*(VDDA/4)*Kv for K = f/16. At typical, Gm*Rs = 5.36 and Kv = 1.3 /V
* give 33.4 pF, so Co is 32 units, each output has 3 units to ground and XCf1/XCf2 add 0.25 pF (Ceff
* 33.75 pF). The units are the bridge's C, so Ceff/C is a unit count; resize Co by units when Kv is measured.
XCo1 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo2 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo3 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo4 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo5 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo6 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo7 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo8 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo9 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo10 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo11 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo12 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo13 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo14 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo15 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo16 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo17 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo18 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo19 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo20 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo21 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo22 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo23 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo24 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo25 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo26 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo27 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo28 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo29 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo30 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo31 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCo32 VOP VON cap_cmim w=25.8u l=25.8u $ 1 pF unit
XCm1 VOP VSS cap_cmim w=25.8u l=25.8u $ common-mode unit; three a side put the CMFB crossover between 0.1 and 0.3 MHz
XCm2 VOP VSS cap_cmim w=25.8u l=25.8u $ common-mode unit
XCm3 VOP VSS cap_cmim w=25.8u l=25.8u $ common-mode unit
XCm4 VON VSS cap_cmim w=25.8u l=25.8u $ common-mode unit
XCm5 VON VSS cap_cmim w=25.8u l=25.8u $ common-mode unit
XCm6 VON VSS cap_cmim w=25.8u l=25.8u $ common-mode unit
.ends navset_filter

* extracted-style bridge netlist for the bridge_dc probe tests
.subckt navset_filter VDDA VSS VA VB
X0 VA VB VSS VSS sg13_lv_nmos w=1u l=1u
.ends navset_filter
.subckt navset_bridge VDDA VSS PH1 PH2 PD PRE VA VB
X3 VA share_on share VSS sg13_lv_nmos ad=0.38p pd=0.4u as=0.68p ps=4.68u w=1u l=0.3u
X4 VA share_on share VSS sg13_lv_nmos ad=0.38p pd=0.4u as=0.68p ps=4.68u w=1u l=0.3u
X7 share plate_on plate VSS sg13_lv_nmos w=2u l=0.3u
X9 VB PRE VA VSS sg13_lv_nmos w=0.5u l=0.5u
X12 net_a empty VA VDDA
+ sg13_lv_pmos w=0.3u l=1u
X15 VA VSS cap_cmim l=25.8u w=25.8u
X17 net_b top VSS rhigh l=0.358m w=3u b=0
.ends navset_bridge

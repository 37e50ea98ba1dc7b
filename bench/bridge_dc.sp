NAVSET bridge switch leakage and sharing resistance

* Operating points only, so the rail is a plain source.
VRAILA VDDA 0 {vdd}
VLOGIC VDDD 0 {vddd}
VHIGH HIGH 0 {vddd}
XLOW LOWBUF HIGH VDDD 0 sg13g2_inv_2
XHIGH HIGHBUF LOWBUF VDDD 0 sg13g2_inv_2

* Node A is held at mid-supply, as at balance. Bridge 1 holds PH1, bridge 2 holds PH2.
VA1 VA1 0 {vdd/2}
VA2 VA2 0 {vdd/2}
X1 VDDA 0 HIGHBUF LOWBUF LOWBUF LOWBUF VA1 VB1 navset_bridge
X2 VDDA 0 LOWBUF HIGHBUF LOWBUF LOWBUF VA2 VB2 navset_bridge

.control
op
let out_ph1 = @n.x1.xms2a.nsg13_lv_nmos[ids] + @n.x1.xmpre.nsg13_lv_nmos[ids]
let out_ph2 = @n.x2.xms1a.nsg13_lv_nmos[ids] + @n.x2.xmpre.nsg13_lv_nmos[ids]
let node_a_out_pa = (out_ph1 + out_ph2) / 2 * 1e12
let node_a_leak_pa = abs(node_a_out_pa)
let ron_ohm = 1 / @n.x2.xms2a.nsg13_lv_nmos[gds] + 1 / (@n.x2.xms2n.nsg13_lv_nmos[gds] + @n.x2.xms2p.nsg13_lv_pmos[gds])
print node_a_out_pa node_a_leak_pa ron_ohm
.endc
.end

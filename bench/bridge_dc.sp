NAVSET bridge switch leakage and sharing resistance

* Operating points only, so the rail is a plain source.
VRAILA VDDA 0 {vdd}
VLOGIC VDDD 0 {vddd}
VHIGH HIGH 0 {vddd}
XLOW LOWBUF HIGH VDDD 0 sg13g2_inv_2
XHIGH HIGHBUF LOWBUF VDDD 0 sg13g2_inv_2

* Node A is held at mid-supply, as at balance. Bridge 1 holds C empty, bridge 2 shares it.
VA1 VA1 0 {vdd/2}
VA2 VA2 0 {vdd/2}
X1 VDDA 0 HIGHBUF LOWBUF LOWBUF LOWBUF VA1 VB1 navset_bridge
X2 VDDA 0 LOWBUF HIGHBUF LOWBUF LOWBUF VA2 VB2 navset_bridge

.control
op

* Sum terminal currents, so junction and gate leakage count with the channel's.
* While C is shared, node A, the switch's middle node and the plate are one node.
let out_empty = @n.x1.xms2a.nsg13_lv_nmos[ide] + @n.x1.xmpre.nsg13_lv_nmos[ide]
let switch_share = @n.x2.xms2a.nsg13_lv_nmos[ide] + @n.x2.xms2a.nsg13_lv_nmos[ise] + @n.x2.xms2n.nsg13_lv_nmos[ide] + @n.x2.xms2n.nsg13_lv_nmos[ise]
let out_share = switch_share + @n.x2.xmpark2.nsg13_lv_nmos[ide] + @n.x2.xms1a.nsg13_lv_nmos[ide] + @n.x2.xmpre.nsg13_lv_nmos[ide]
let node_a_out_pa = (out_empty + out_share) / 2 * 1e12
let node_a_leak_pa = abs(node_a_out_pa)

* Node B sees only the precharge switch beside R1 and R2.
let node_b_out_pa = (@n.x1.xmpre.nsg13_lv_nmos[ise] + @n.x2.xmpre.nsg13_lv_nmos[ise]) / 2 * 1e12
let node_b_leak_pa = abs(node_b_out_pa)

let ron_ohm = 1 / @n.x2.xms2a.nsg13_lv_nmos[gds] + 1 / @n.x2.xms2n.nsg13_lv_nmos[gds]
print node_a_out_pa node_a_leak_pa node_b_out_pa node_b_leak_pa ron_ohm
.endc
.end

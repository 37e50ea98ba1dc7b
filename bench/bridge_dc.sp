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
* bench/bridge_dc.py fills in every MOS terminal on the named nets, found by net name in the
* netlist under test, because extraction renumbers the devices.
* While C is shared, node A, the switch's middle node and the plate are one node.
let out_empty = @X1_VA@
let out_share = @X2_VA_SHARE_PLATE@
let node_a_out_pa = (out_empty + out_share) / 2 * 1e12
let node_a_leak_pa = abs(node_a_out_pa)

* Node B sees only the precharge switch beside R1 and R2.
let node_b_out_pa = (@X1_VB@ + @X2_VB@) / 2 * 1e12
let node_b_leak_pa = abs(node_b_out_pa)

let ron_ohm = @X2_RON@
print node_a_out_pa node_a_leak_pa node_b_out_pa node_b_leak_pa ron_ohm
.endc
.end

#!/usr/bin/env python3
# Bridge switch leakage testbench

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from navset import spice  # noqa: E402

CELL = "navset_bridge"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = "dgsb"
FIGURES = ("node_a_out_pa", "node_a_leak_pa", "node_b_out_pa", "node_b_leak_pa", "ron_ohm")


def bridge_devices(netlist):
    """(name, [d, g, s, b], model) of every MOS in the bridge subcircuit, names in lower case."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    devices, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == CELL
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            devices.append((words[0], words[1:5], words[5]))
    if not devices:
        raise spice.SimulationError(f"no MOS of {CELL} found in {netlist}")
    return devices


def probe(instance, device, quantity):
    name, _, model = device
    return f"@n.{instance}.{name}.n{model}[{quantity}]"


def terminal_sum(devices, instance, nets):
    """Sum of every MOS terminal current on the nets, each into its device."""
    terms = []
    for device in devices:
        for index, net in enumerate(device[1]):
            if net in nets:
                # the kit's PMOS reports its terminal currents with the opposite sign
                sign = "-" if device[2] == "sg13_lv_pmos" else "+"
                terms.append(f"{sign} {probe(instance, device, f'i{TERMINALS[index]}e')}")
    if not terms:
        raise spice.SimulationError(f"no MOS terminal of {CELL} on {', '.join(nets)}")
    return "(0 " + " ".join(terms) + ")"


def channel_resistance(devices, instance, first, second):
    """1/gds of the channels that join two nets, parallel fingers merged."""
    found = [probe(instance, device, "gds") for device in devices if {device[1][0], device[1][2]} == {first, second}]
    if not found:
        raise spice.SimulationError(f"no MOS of {CELL} joins {first} and {second}")
    return "1 / (" + " + ".join(found) + ")"


def bench(conditions):
    devices = bridge_devices(conditions.netlist)
    print(f"found {len(devices)} MOS in {CELL}", file=sys.stderr)
    deck = spice.template(
        "bridge_dc.sp",
        x1_va=terminal_sum(devices, "x1", {"va"}),
        x2_va_share_plate=terminal_sum(devices, "x2", {"va", "share", "plate"}),
        x1_vb=terminal_sum(devices, "x1", {"vb"}),
        x2_vb=terminal_sum(devices, "x2", {"vb"}),
        x2_ron=channel_resistance(devices, "x2", "va", "share") + " + "
        + channel_resistance(devices, "x2", "share", "plate"))
    title, body = deck.split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.strip())
    found = spice.run(conditions, "bridge_dc", body, title)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"bridge_dc printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    sys.exit(spice.bench_main("bridge_dc", bench))

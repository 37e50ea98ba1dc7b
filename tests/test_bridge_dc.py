"""Probe tests of the bridge_dc bench."""

import importlib.util
from pathlib import Path

import pytest

from navset import spice

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "bench" / "bridge_dc.py"
spec = importlib.util.spec_from_file_location("bridge_dc", SCRIPT)
bridge_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bridge_dc)


@pytest.fixture
def devices():
    return bridge_dc.bridge_devices(CASES / "bridge_extracted.spice")


def test_devices_come_from_the_bridge_only_with_continued_lines(devices):
    names = [device[0] for device in devices]
    assert names == ["x3", "x4", "x7", "x9", "x12"]
    assert devices[-1] == ("x12", ["net_a", "empty", "va", "vdda"], "sg13_lv_pmos")


def test_node_a_sum_holds_every_terminal_on_va_with_the_pmos_sign(devices):
    text = bridge_dc.terminal_sum(devices, "x1", {"va"})
    assert text.count("@n.") == 4
    assert "+ @n.x1.x3.nsg13_lv_nmos[ide]" in text
    assert "+ @n.x1.x9.nsg13_lv_nmos[ise]" in text
    assert "- @n.x1.x12.nsg13_lv_pmos[ise]" in text
    assert "[ige]" not in text


def test_node_b_sum_takes_the_source_side_of_the_precharge_switch(devices):
    assert bridge_dc.terminal_sum(devices, "x2", {"vb"}) == "(0 + @n.x2.x9.nsg13_lv_nmos[ide])"


def test_sharing_resistance_merges_parallel_fingers(devices):
    text = bridge_dc.channel_resistance(devices, "x2", "va", "share")
    assert text == "1 / (@n.x2.x3.nsg13_lv_nmos[gds] + @n.x2.x4.nsg13_lv_nmos[gds])"
    assert "x7" in bridge_dc.channel_resistance(devices, "x2", "plate", "share")


def test_a_missing_net_or_bridge_fails(devices, tmp_path):
    with pytest.raises(spice.SimulationError):
        bridge_dc.terminal_sum(devices, "x1", {"nowhere"})
    with pytest.raises(spice.SimulationError):
        bridge_dc.channel_resistance(devices, "x2", "va", "plate")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    with pytest.raises(spice.SimulationError):
        bridge_dc.bridge_devices(empty)

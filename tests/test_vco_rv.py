"""Centre-current loop stability bench tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from navset import spice, vco_rv

CASES = Path(__file__).parent / "cases" / "vco_rv"
VCO = Path(__file__).parents[1] / "circuit" / "navset_vco.spice"


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in the crossover squared
    b = first**2 + second**2
    c = (first * second) ** 2 * (1 - gain**2)
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


# phase margin

def test_two_pole_loop_gives_its_margin_and_crossover():
    frequency = np.logspace(3, 9, 241)
    margin, crossover = vco_rv.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    expected, expected_crossover = two_pole_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 50 < margin < 55


def test_twice_the_gain_lowers_the_margin():
    frequency = np.logspace(3, 9, 241)
    margin, _ = vco_rv.phase_margin(frequency, two_pole(frequency, 2000, 1e3, 1e6))
    assert margin == pytest.approx(two_pole_margin(2000, 1e3, 1e6)[0], abs=0.2)
    assert margin < 42


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 241)
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_a_loop_without_a_crossing_or_gain_fails():
    frequency = np.logspace(3, 9, 241)
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.phase_margin(frequency, two_pole(frequency, 1e14, 1e-3, 1e12))
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


@pytest.mark.parametrize("phases, expected", [((-100, -150), (30, 3e6)), ((-150, -100), (30, 1e6))])
def test_the_lowest_margin_over_every_crossing_in_either_order(phases, expected):
    # |T| falls through 1 at 1 MHz, rises through 1 at 2 MHz and falls again at 3 MHz
    frequency = np.array([1e3, 0.9e6, 1.1e6, 2.9e6, 3.1e6, 1e7])
    magnitude = np.array([100, 1.1, 0.9, 1.1, 0.9, 0.1])
    phase = np.array([0, phases[0], phases[0], phases[1], phases[1], -170])
    gain = magnitude * np.exp(1j * np.radians(phase))
    margin, crossover = vco_rv.phase_margin(frequency, gain)
    assert margin == pytest.approx(expected[0], abs=1e-6)
    assert crossover == pytest.approx(expected[1], rel=0.02)


# Middlebrook's combination

def test_double_injection_gives_the_loop_gain_of_a_loaded_driver():
    # driver -A*v behind Zs into a load Zl: Tv = A + Zs/Zl, Ti = (1 + A) Zl/Zs, T = A Zl/(Zs + Zl)
    a = np.array([1000 - 200j, 3 + 4j, -0.5j])
    zs = np.array([1e3 + 0j, 2e5 - 1e5j, 50 + 5j])
    zl = np.array([1e6 - 3e5j, 1e5 + 0j, 2e3 + 0j])
    tv = a + zs / zl
    ti = (1 + a) * zl / zs
    assert vco_rv.loop_gain(tv, ti) == pytest.approx(a * zl / (zs + zl), rel=1e-9)
    assert vco_rv.loop_gain(ti, tv) == pytest.approx(a * zl / (zs + zl), rel=1e-9)


# ratio files

def test_ratio_file_columns_are_real_then_imaginary():
    frequency, tv, ti = vco_rv.read_ratios(CASES / "three.txt")
    assert frequency.tolist() == pytest.approx([1000.0, 1059.2537252, 1122.0184543])
    assert tv[0] == pytest.approx(9632.7522791 - 642.00630099j)
    assert ti[2] == pytest.approx(273.17467545 - 9.621839129j)


@pytest.mark.parametrize("case", ["no_header.txt", "text.txt", "truncated.txt", "nan.txt", "../empty.txt", "missing.txt"])
def test_a_garbled_or_missing_ratio_file_fails(case):
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.read_ratios(CASES / case)


# broken cell

def test_the_cut_moves_only_the_pass_device_drain():
    text = VCO.read_text()
    cell = vco_rv.open_loop_cell(text)
    header = cell.splitlines()[0].split()
    assert header[:2] == [".subckt", "navset_vco_open"]
    assert header[-2:] == ["loop_drain", "x"]
    cut = [line for line in cell.splitlines() if "loop_drain" in line.split()[1:2]]
    assert len(cut) == 1 and cut[0].split()[1:5] == ["loop_drain", "OUT", "VDDA", "VDDA"]
    on_x = [line.split()[0] for line in cell.splitlines() if "X" in line.split()[1:5]]
    assert on_x == ["XMA1", "XRV", "XWX"]
    assert cell.rstrip().endswith(".ends navset_vco_open")
    assert len(cell.splitlines()) == len([line for line in text.splitlines()
                                          if line.strip() and not line.startswith("*")])


def test_continued_lines_are_joined():
    text = (".subckt navset_vco VDDA VSS OUT X\nXM1 X OUT VDDA VDDA\n+ sg13_lv_pmos w=4u l=2u\n"
            "XR X VSS VSS rhigh w=3u l=10u\n.ends navset_vco\n")
    cell = vco_rv.open_loop_cell(text)
    assert "XM1 loop_drain OUT VDDA VDDA sg13_lv_pmos w=4u l=2u" in cell


@pytest.mark.parametrize("text", [
    ".subckt other VDDA OUT X\nXM1 X OUT VDDA VDDA sg13_lv_pmos w=4u l=2u\n.ends other\n",
    ".subckt navset_vco VDDA OUT X\nXM1 X OUT VDDA VDDA sg13_lv_pmos w=4u l=2u\n",
    ".subckt navset_vco VDDA OUT X\nXM1 X OUT VDDA VDDA sg13_lv_nmos w=4u l=2u\n.ends navset_vco\n",
    ".subckt navset_vco VDDA OUT X\nXM1 X OUT VDDA VDDA sg13_lv_pmos w=4u l=2u\n"
    "XM2 X OUT VDDA VDDA sg13_lv_pmos w=4u l=2u\n.ends navset_vco\n",
])
def test_a_netlist_without_exactly_one_pass_device_fails(text):
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.open_loop_cell(text)


# points and the worst

def test_points_skip_a_corner_that_is_one_of_the_extremes(tmp_path):
    base = spice.Conditions("ss_cold", "ss", 1.08, 1.08, -40, tmp_path, tmp_path, tmp_path)
    points = [(point.temp, point.vdd) for point in vco_rv.corner_points(base)]
    assert points == [(-40, 1.08), (-40, 1.32), (125, 1.08), (125, 1.32)]
    typical = spice.Conditions("tt", "tt", 1.2, 1.2, 27, tmp_path, tmp_path, tmp_path)
    assert len(vco_rv.corner_points(typical)) == 5


def test_the_worst_point_in_either_order():
    low, high = (40.0, 3e6, "a"), (60.0, 2e6, "b")
    assert vco_rv.worst([low, high]) == low
    assert vco_rv.worst([high, low]) == low
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.worst([])


def test_an_operating_point_from_the_transient_fallback_fails():
    vco_rv.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "run")
    with pytest.raises(vco_rv.StabilityError):
        vco_rv.check_operating_point("Warning: source stepping failed\nNote: Transient op finished successfully\n", "run")

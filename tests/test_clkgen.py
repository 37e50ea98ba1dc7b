"""Clock generator size tests."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "navset_clkgen.spice"
MOS_LIMIT = 90
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuit_lines(text, name):
    """Return the instance lines between .subckt NAME and its .ends, continuations joined."""
    lines = []
    inside = False
    closed = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or closed:
                raise ValueError(f"{name} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            closed = True
        elif inside and keyword.startswith("."):
            raise ValueError(f"{name} holds a {words[0]} card before its .ends")
        elif inside and line.startswith("+"):
            if not lines:
                raise ValueError(f"{name} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line)
    if inside:
        raise ValueError(f"{name} has no .ends")
    if not closed:
        raise ValueError(f"no .subckt {name}")
    return lines


def count_mos(text, name="navset_clkgen"):
    """Count the kit MOS instances of one subcircuit; standard cells and m copies are refused."""
    count = 0
    for line in subcircuit_lines(text, name):
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        cells = [word for word in words[1:] if word.startswith("sg13g2_")]
        if cells:
            raise ValueError(f"{words[0]} is the standard cell {cells[0]}")
        models = [index for index, word in enumerate(words) if word in KIT_MOS]
        if not models:
            continue
        if models != [5]:
            raise ValueError(f"{words[0]} does not give a kit MOS four terminals: {line}")
        copies = [word for word in words[6:] if word.lower().startswith("m=")]
        if copies and copies[0].lower() != "m=1":
            raise ValueError(f"{words[0]} uses {copies[0]}, matched devices must be separate instances")
        count += 1
    return count


# the circuit in the repository

def test_clkgen_stays_within_the_mos_budget():
    count = count_mos(CIRCUIT.read_text())
    print(f"navset_clkgen holds {count} MOS (limit {MOS_LIMIT})")
    assert 0 < count <= MOS_LIMIT, f"navset_clkgen holds {count} MOS, the limit is {MOS_LIMIT}"


# known answers

SAMPLE = """* sample
.subckt other A B
XN1 A B VSS VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt navset_clkgen VDDD VSS A Y
* inverter
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one
XP Y A VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u $ two
XP2 Y A
+ VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XW Y VSS cparasitic c=1f
.ends navset_clkgen
.subckt spare A B
XN2 A B VSS VSS sg13_lv_nmos w=1u l=1u
XN3 A B VSS VSS sg13_lv_nmos w=1u l=1u
.ends
"""


def test_count_takes_only_the_named_subcircuit():
    assert count_mos(SAMPLE) == 3
    assert count_mos(SAMPLE, "spare") == 2
    assert count_mos(SAMPLE, "other") == 1


def test_count_refuses_standard_cells_and_copies():
    with pytest.raises(ValueError, match="standard cell"):
        count_mos(SAMPLE.replace("XW Y VSS cparasitic c=1f", "XB Y A VDDD VSS sg13g2_buf_2"))
    with pytest.raises(ValueError, match="m=4"):
        count_mos(SAMPLE.replace("w=0.3u l=0.13u $ one", "w=0.3u l=0.13u m=4"))


# missing or garbled input

def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        count_mos((ROOT / "circuit" / "no_such_cell.spice").read_text())


@pytest.mark.parametrize(
    "garbled, message",
    [
        (SAMPLE.replace(".subckt navset_clkgen", ".subckt navset_clock"), "no .subckt"),
        (SAMPLE.replace(".ends navset_clkgen", ""), "before its .ends"),
        (SAMPLE.split(".ends navset_clkgen")[0], "no .ends"),
        (SAMPLE.replace("XN Y A VSS VSS sg13_lv_nmos", "XN Y A VSS sg13_lv_nmos"), "four terminals"),
        (SAMPLE + SAMPLE, "defined twice"),
    ],
)
def test_garbled_text_fails(garbled, message):
    with pytest.raises(ValueError, match=message):
        count_mos(garbled)

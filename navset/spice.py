"""ngspice runs for the command benches."""

import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "bench" / "fixture.spice"
CORE = ROOT / "circuit" / "navset_core.spice"

_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                    r"^too (few|many) parameters for subcircuit", re.I | re.M)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s", re.M)


CPU = {}


class SimulationError(RuntimeError):
    """An ngspice run whose results can't be used."""


@dataclasses.dataclass(frozen=True)
class Conditions:
    corner: str
    process: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """Read the corner that the sign-off command hands to a command bench."""
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
        missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], vdd,
                   float(os.environ.get("SIGNOFF_VDDD") or vdd), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

    def at(self, temp=None, vdd=None):
        """The same corner at another temperature or supply; VDDD follows VDDA."""
        changes = {}
        if temp is not None:
            changes["temp"] = float(temp)
        if vdd is not None:
            changes["vdd"] = changes["vddd"] = float(vdd)
        return dataclasses.replace(self, **changes)

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


def header_text(conditions):
    """The corner's header with this run's temperature and supplies."""
    try:
        text = conditions.header.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the header {conditions.header}: {error.strerror}") from None
    for card in (r"\.temp\s", r"\.param\s+vdd\s*=", r"\.param\s+vddd\s*="):
        if not re.search(rf"(?im)^{card}", text):
            raise SimulationError(f"the header {conditions.header} has no {card.replace(chr(92), '')} line")
    text = re.sub(r"(?im)^\.temp\s.*$", f".temp {conditions.temp:g}", text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={conditions.vdd:g}", text)
    text = re.sub(r"(?im)^\.param\s+vddd\s*=.*$", f".param vddd={conditions.vddd:g}", text)
    return text


def values(log):
    """{name: value} of the 'name = number' lines of a log, the last of each."""
    return {name.lower(): float(number) for name, number in _VALUE.findall(log)}


def failures(log):
    """Lines of a log that make a run worthless, failed measures included."""
    found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    found += [f"measure {match[0] or match[1]} failed" for match in _FAILED.finditer(log)]
    return found


def run(conditions, name, body, title=None):
    """Run one deck in the bench's folder and return its values; any error raises."""
    folder = conditions.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = (f"* {title or name} at {conditions.label}\n{header_text(conditions)}"
            f".include \"{conditions.netlist}\"\n.include \"{FIXTURE}\"\n{body.strip()}\n.end\n")
    deck.write_text(text)
    print(f"running {name} at {conditions.label}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = CPU.get(name, 0.0) + after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = done.stdout + done.stderr
    log.write_text(output)
    problems = failures(output)
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")
    if problems:
        raise SimulationError(f"{name} at {conditions.label}: {problems[0]} (see {log})")
    return values(output)

"""ngspice runs for the command benches."""

import contextlib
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

# The kit's MOS charges on a logic node are a few fC, below ngspice's default chgtol of 10 fC,
# so its truncation-error control stops seeing logic edges and takes steps across them, where
# the models' Newton iteration, which has no voltage limiting, can run away. A chgtol of 0.1 fC
# keeps every logic node in view.
CHGTOL = 1e-16
RELTOL = 1e-4

# A tap restorer turns a ring node's slow ramp into a sub-nanosecond edge without a breakpoint,
# and a step chosen on the ramp can hold that edge and the latches it clocks. The step limit
# keeps such an edge to a few Newton-sized pieces.
MAX_STEP = "2n"


def solver_options(reltol=RELTOL, klu=False):
    """The .option settings of a transient run: gear, reltol and the charge tolerance.

    With klu the run factors its matrix with KLU, which takes the extracted filter's wiring
    capacitors eight times faster than ngspice's default Sparse 1.3.
    """
    return f"method=gear reltol={reltol:g} chgtol={CHGTOL:g}" + (" klu" if klu else "")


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


def node_values(log):
    """{node: volts} of the 'node = number' lines that 'print all' writes, hierarchical names included."""
    found = re.findall(r"^\s*([a-z_][\w.#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log, re.M | re.I)
    return {name.lower(): float(number) for name, number in found}


def failures(log):
    """Lines of a log that make a run worthless, failed measures included."""
    found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    found += [f"measure {match[0] or match[1]} failed" for match in _FAILED.finditer(log)]
    return found


def deck_text(conditions, name, body, title=None):
    """A whole deck: title, the corner's header, the cells, the bench sources and the body."""
    return (f"* {title or name} at {conditions.label}\n{header_text(conditions)}"
            f".include \"{conditions.netlist}\"\n.include \"{FIXTURE}\"\n{body.strip()}\n.end\n")


def template(name, **fields):
    """Deck text from bench/NAME with each @FIELD@ filled in; a field left over raises."""
    path = ROOT / "bench" / name
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the deck text {path}: {error.strerror}") from None
    for key, value in fields.items():
        marker = f"@{key.upper()}@"
        if marker not in text:
            raise SimulationError(f"{path.name} has no field {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{path.name}: field {left[0]} was not filled in")
    return text


def run(conditions, name, body, title=None):
    """Run one deck in the bench's folder and return its values; any error raises."""
    folder = conditions.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(conditions, name, body, title))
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


def bench_main(name, bench, errors=()):
    """Run a command bench at the corner that signoff hands over and print its CPU; 1 if it can't give its figures."""
    try:
        bench(Conditions.from_environment())
    except (SimulationError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {sum(CPU.values()):.4g}")
    return 0


class Session:
    """An interactive ngspice run that the bench can stop, read and resume.

    Commands go to ngspice in pipe mode, each batch closed by an echo of a marker, so the
    bench reads exactly the output of what it asked. Any error line ends the session.
    """

    MARKER = "navset-session-ready"

    def __init__(self, conditions, name, body, title=None):
        self.conditions, self.name = conditions, name
        folder = conditions.folder
        (folder / f"{name}.sp").write_text(deck_text(conditions, name, body, title))
        self.log = folder / f"{name}.log"
        self.text = []
        self.saved = []
        print(f"running {name} at {conditions.label}", file=sys.stderr, flush=True)
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(f"source {name}.sp")

    def command(self, *lines):
        """Send commands and return their output; an error in it raises."""
        try:
            for line in (*lines, f"echo {self.MARKER}"):
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ngspice stopped taking commands")
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self._fail("ngspice ended in the middle of a command")
            if line.strip() == self.MARKER:
                break
            output.append(line)
        text = "".join(output)
        self.text.append(text)
        problems = failures(text)
        if problems:
            self._fail(problems[0])
        return text

    def save(self, *vectors):
        """Keep only these vectors of the transient; advance names them again after each 'delete all'."""
        self.saved = list(vectors)
        return self.command(f"save {' '.join(vectors)}")

    def advance(self, until, start=None):
        """Start the transient with the command start, or resume it, and stop it past until (s).

        'delete all' clears the saves with the stops, and a transient started with no save keeps
        every node, about 2 GB in a near-lock run, so the saves are given again.
        """
        saves = [f"save {' '.join(self.saved)}"] if self.saved else []
        self.command("delete all", *saves, f"stop when time > {until:.9g}")
        return self.command(start or "resume")

    def close(self):
        """End ngspice, account its CPU and keep its log."""
        with contextlib.suppress(BrokenPipeError, OSError):
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        rest = self.process.stdout.read()
        self.text.append(rest)
        code = self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU[self.name] = CPU.get(self.name, 0.0) + after.ru_utime + after.ru_stime - self.before.ru_utime - self.before.ru_stime
        self.log.write_text("".join(self.text))
        if code != 0:
            raise SimulationError(f"{self.name} at {self.conditions.label}: ngspice exit code {code} (see {self.log})")

    def _fail(self, problem):
        with contextlib.suppress(OSError):
            self.process.kill()
        self.process.wait()
        self.log.write_text("".join(self.text))
        raise SimulationError(f"{self.name} at {self.conditions.label}: {problem} (see {self.log})")

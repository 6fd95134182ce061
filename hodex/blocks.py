"""Block simulations that fit the model: the project's decks run by ngspice at signoff's corner."""
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|failed!|=\s*failed", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
INNER = re.compile(r"\bxdut\.x([1-4])\.(\w+)")
# The kit's ngspice behaviour, which signoff's own runs take from its start-up file: without hsa a run by
# hand reads the kit's models otherwise (VBN 0.859 V against 0.840 V at ss). ngspice reads the run
# folder's .spiceinit ahead of the one in SPICE_USERINIT_DIR, so every deck run here gets this one.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(Exception):
    """A block simulation that failed, or a log that lacks a figure."""


@dataclass
class Corner:
    """What signoff gives a command bench: the corner's name and temperature, and the files to include."""
    name: str
    temp: float
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        return corner


def comparator_is_flat(netlist_text):
    """True when the comparator is an extraction, whose inner nets are x1_gp rather than x1.gp."""
    body = re.search(r"(?ims)^\.subckt\s+hodex_comparator\b(.*?)^\.ends", netlist_text)
    if body is None:
        raise SimulationError("the netlist holds no hodex_comparator")
    return re.search(r"(?im)^x\S*\s.*\bhodex_preamp\s*$", body[1]) is None


def deck_text(body, corner, params=None, extra="", flat=False):
    """A runnable deck: the body's title, signoff's header and cells, params and extra lines, then the body
    with whole paths."""
    lines = Path(body).read_text().splitlines()
    out = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    if params:
        out.append(".param " + " ".join(f"{name}={value:.10g}" for name, value in params.items()))
    out += extra.splitlines()
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {ROOT / match[1]}"
        if flat:
            line = INNER.sub(r"xdut.x\1_\2", line)
        out.append(line)
    return "\n".join(out) + "\n"


def figures(text):
    """{name: value} of the lines 'name = number'; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def check_log(text, done, where):
    """Figures of an ngspice log, or SimulationError when it shows an error or never printed done = 1.

    A deck that prints no such line (done None) is judged by its raw file alone.
    """
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{where}: " + " | ".join(errors[:3]))
    found = figures(text)
    if done is not None and found.get(done) != 1:
        raise SimulationError(f"{where}: the log ends before {done}")
    return found


def run(body, corner, name, done, params=None, extra="", minutes=20):
    """Run a deck in the corner's folder; its figures, or SimulationError."""
    flat = comparator_is_flat(corner.netlist.read_text())
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(deck_text(ROOT / body, corner, params, extra, flat))
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(corner.folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                                timeout=60 * minutes, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: no end within {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}; see {log}")
    return check_log(log.read_text(), done, str(log))


def need(found, names, where):
    """The named figures, or SimulationError naming those that are missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]

"""A bench's own .control text run on a stand-in circuit with a known answer.

    from deckrun import run_control
    run = run_control("benches/pd.sp", "tests/cases/pd_standin.spice", tmp_path)
    run.figures["i_pd_ua"]      # every value printed as "name = number", in order
    run = run_deck("benches/offset.sp", {"benches/comparator_front.spice": "tests/cases/comparator_standin.spice"},
                   tmp_path, params={"vdd": 1.8, "dvdd": 1.8})

The control text is read from the deck at each call, never copied. run_deck runs a whole deck, with
one or more of its .include files replaced by stand-ins; its other includes are the project's own. The stand-in supplies every
source, node and analysis that the control text names; `params` and `keep` add the deck's own
parameter lines (`keep=(".param", ".csparam")`) where the control text reads them.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b|simulation\(s\) aborted")


class DeckRunError(Exception):
    """A deck without one control block, or an ngspice run that failed."""


@dataclass
class Run:
    figures: dict
    output: str


def deck_parts(deck):
    """(netlist lines, control lines) of a deck; the control block runs from .control to .endc."""
    lines = (ROOT / deck).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckRunError(f"{deck}: not one .control ... .endc block")
    start, end = starts[0], ends[0]
    return lines[1:start] + lines[end + 1:], lines[start:end + 1]


def kept_lines(netlist, prefixes):
    """The netlist's lines that start with one of the prefixes, with their + continuations."""
    kept, keeping = [], False
    for line in netlist:
        if line.startswith("+"):
            if keeping:
                kept.append(line)
            continue
        keeping = bool(prefixes) and line.strip().lower().startswith(tuple(p.lower() for p in prefixes))
        if keeping:
            kept.append(line)
    return kept


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run_ngspice(lines, folder):
    folder = Path(folder)
    (folder / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise DeckRunError(f"ngspice on {folder / 'run.sp'} exited {result.returncode}: " + " | ".join(errors[:5]))
    return Run(figures=figures_of(result.stdout), output=output)


def run_deck(deck, standins, folder, params=None):
    """Run the whole deck with the .include files named in standins replaced.

    params go at the top and again after each stand-in, where they override its defaults.
    """
    lines = (ROOT / deck).read_text().splitlines()
    param_line = [".param " + " ".join(f"{name}={value}" for name, value in params.items())] if params else []
    out = [lines[0]] + param_line
    replaced = set()
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] in standins:
                replaced.add(words[1])
                out.append(f".include {ROOT / standins[words[1]]}")
                out += param_line
                continue
            line = f".include {ROOT / words[1]}"
        out.append(line)
    missing = set(standins) - replaced
    if missing:
        raise DeckRunError(f"{deck} includes none of {sorted(missing)}")
    return run_ngspice(out, folder)


def run_control(deck, standin, folder, params=None, keep=()):
    """Run the deck's control text on the stand-in in folder; raise DeckRunError on any ngspice error."""
    netlist, control = deck_parts(deck)
    lines = [f"* {Path(deck).name} control text on {Path(standin).name}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines += kept_lines(netlist, keep)
    lines += (ROOT / standin).read_text().splitlines()
    lines += control + [".end", ""]
    return run_ngspice(lines, folder)

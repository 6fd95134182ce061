"""Figures of the sequencer's benches, read from their simulation logs.

Each log must hold its figure once, as the bench prints it last; failures and unknown_outputs are each summed
over the runs that print them. A log with no figure, or with two, gives no figure at all.
"""

import re
import sys
from pathlib import Path

FIGURES = ("failures", "unknown_outputs")


class LogError(Exception):
    pass


def count_in(path, name):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as err:
        raise LogError(f"{path}: {err}") from None
    pattern = re.compile(rf"{name} = (\S+)")
    found = [m.group(1) for m in map(pattern.fullmatch, (line.strip() for line in lines)) if m]
    if len(found) != 1:
        raise LogError(f"{path}: {len(found)} lines of {name}, not 1")
    if not found[0].isdigit():
        raise LogError(f"{path}: {name} = {found[0]} is not a count")
    return int(found[0])


def logic_figures(logs):
    """logs: {figure: [paths]} -> {figure: (sum, [(path, count)])}"""
    figures = {}
    for name, paths in logs.items():
        if name not in FIGURES or not paths:
            raise LogError(f"no logs for {name}")
        counts = [(path, count_in(path, name)) for path in paths]
        figures[name] = (sum(n for _, n in counts), counts)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    logs, name = {}, None
    for arg in argv:
        if arg.startswith("--"):
            name = arg[2:]
            logs.setdefault(name, [])
        elif name is None:
            print("usage: python3 -m hodex.logic --failures LOG... --unknown_outputs LOG...", file=sys.stderr)
            return 2
        else:
            logs[name].append(arg)
    try:
        if sorted(logs) != sorted(FIGURES):
            raise LogError(f"figures {sorted(logs)}, not {sorted(FIGURES)}")
        figures = logic_figures(logs)
    except LogError as err:
        print(f"logic figures: {err}", file=sys.stderr)
        return 1
    for name in FIGURES:
        total, counts = figures[name]
        for path, n in counts:
            print(f"{Path(path).name}: {name} {n}")
    for name in FIGURES:
        print(f"{name} = {figures[name][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

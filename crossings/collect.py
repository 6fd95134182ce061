"""Every figure that make crossings printed, one table of figures by corner, and signoff sim's verdicts.

    python3 crossings/collect.py DIR --corners "A B" --benches "X Y" [-o TABLE.md]

DIR holds BENCH-CORNER/ (the --out folder of signoff sim), BENCH-CORNER.log (its output) and
BENCH-CORNER.rc (its exit status). The rows are judged by signoff sim alone: its "row ..." lines are
copied under the table. Exit 2 when a run is missing, errored or printed nothing; exit 1 when signoff
sim judged a row missed or not measured; else 0.
"""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b|^error:|simulation\(s\) aborted")


def read_run(folder):
    """Figures and ngspice errors of one run folder, from every log in it."""
    figures, errors = {}, []
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            elif ERROR.search(line):
                errors.append(f"{log.name}: {line.strip()}")
    return figures, errors


def collect(top, corners, benches):
    """(figures: (bench, variant, figure) -> corner -> values, signoff's row lines, problems, misses)."""
    table, verdicts, problems, misses = {}, [], [], []
    for bench in benches:
        for corner in corners:
            name = f"{bench}-{corner}"
            rc = top / f"{name}.rc"
            if not rc.is_file():
                problems.append(f"{name}: not run")
                continue
            status = rc.read_text().strip()
            log = (top / f"{name}.log").read_text(errors="replace").strip().splitlines()
            rows = [line for line in log if line.startswith("row ")]
            verdicts += rows
            # signoff sim exits 1 when a row is missed or not measured; anything else is a failed run
            if status == "1" and any(", met on" not in row for row in rows):
                misses += [f"{name}: {row}" for row in rows if ", met on" not in row]
            elif status != "0":
                problems.append(f"{name}: signoff sim exited {status}: " + " | ".join(rows or log[-5:]))
            runs = sorted((top / name / "spec" / bench).glob(f"{corner}*"))
            if not runs:
                problems.append(f"{name}: no run folder")
            for run in runs:
                # folder CORNER_duty_0.45_fclk_4e7 holds the run at duty=0.45 fclk=4e7
                words = run.name[len(corner):].lstrip("_").split("_")
                variant = " ".join(f"{k}={v}" for k, v in zip(words[::2], words[1::2]))
                figures, errors = read_run(run)
                label = f"{name} {variant}".strip()
                if errors:
                    problems.append(f"{label}: " + " | ".join(errors[:5]))
                if not figures:
                    problems.append(f"{label}: printed nothing")
                for figure, values in figures.items():
                    table.setdefault((bench, variant, figure), {})[corner] = values
    return table, verdicts, problems, misses


def cell(values):
    if len(values) <= 3:
        return ", ".join(f"{v:.4g}" for v in values)
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} values)"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("dir", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("-o", "--out", type=Path)
    args = parser.parse_args(argv[1:])
    corners, benches = args.corners.split(), args.benches.split()
    table, verdicts, problems, misses = collect(args.dir, corners, benches)

    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench, variant, figure in sorted(table, key=lambda key: (benches.index(key[0]), key[1], key[2])):
        label = f"{bench}.{figure}" + (f" ({variant})" if variant else "")
        values = table[(bench, variant, figure)]
        lines.append(f"| {label} | " + " | ".join(cell(values.get(corner, [])) for corner in corners) + " |")
    lines += ["", "Rows as signoff sim judged them:"] + [f"- {row}" for row in verdicts]
    if misses:
        lines += ["", "Rows missed or not measured:"] + [f"- {text}" for text in misses]
    if problems:
        lines += ["", "Runs that failed:"] + [f"- {text}" for text in problems]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.write_text(text)
    if problems:
        print(f"error: {len(problems)} runs failed or printed nothing", file=sys.stderr)
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Every figure that make crossings printed, one table of figures by corner.

    python3 crossings/collect.py DIR --corners "A B" --benches "X Y" [--config FILE] [-o TABLE.md]

DIR holds BENCH-CORNER/ (the --out folder of signoff sim), BENCH-CORNER.log (its output) and
BENCH-CORNER.rc (its exit status). Exit 2 when a run is missing, errored or printed nothing;
exit 1 when a figure misses its limit or a row's figure was not printed; else 0.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b|^error:|simulation\(s\) aborted")


def load_config(path):
    """The configuration and everything it includes, as one list of spec rows."""
    config = tomllib.loads(Path(path).read_text())
    rows = list(config.get("spec", []))
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += load_config(name)
    return rows


def limits(rows):
    """figure (BENCH.NAME) -> (least, greatest, notes, binds at every corner) over its rows."""
    result, everywhere, somewhere = {}, set(), {}
    for row in rows:
        if row.get("stretch"):
            continue
        figure = row["figure"]
        least, greatest, notes = result.get(figure, (None, None, set()))
        if "min" in row:
            least = row["min"] if least is None else max(least, row["min"])
        if "max" in row:
            greatest = row["max"] if greatest is None else min(greatest, row["max"])
        if "samples" in row:
            notes.add(f"{row.get('statistic', 'every sample')} of {row['samples']} samples")
        if "corners" in row:
            somewhere.setdefault(figure, set()).update(row["corners"])
        else:
            everywhere.add(figure)
        result[figure] = (least, greatest, notes)
    for figure, corners in somewhere.items():
        if figure not in everywhere:
            result[figure][2].add("bound at " + ", ".join(sorted(corners)) + " only")
    return {figure: (*limit, figure in everywhere) for figure, limit in result.items()}


def limit_text(limit):
    least, greatest, notes, _ = limit
    if least is not None and greatest is not None:
        text = f"+/-{greatest:g}" if least == -greatest else f"{least:g} to {greatest:g}"
    elif greatest is not None:
        text = f"at most {greatest:g}"
    else:
        text = f"at least {least:g}"
    return text + (f" ({'; '.join(sorted(notes))})" if notes else "")


def misses(value, limit):
    least, greatest, _, _ = limit
    return (least is not None and value < least) or (greatest is not None and value > greatest)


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


def collect(top, corners, benches, rows):
    """(table rows: key -> corner -> values, problems, the runs' variants)."""
    table, problems = {}, []
    for bench in benches:
        for corner in corners:
            name = f"{bench}-{corner}"
            rc = top / f"{name}.rc"
            if not rc.is_file():
                problems.append(f"{name}: not run")
                continue
            status = rc.read_text().strip()
            log = (top / f"{name}.log").read_text(errors="replace").strip().splitlines()
            # signoff sim exits 1 on a missed row too; those show as FAIL in the table
            verdicts = [line for line in log if line.startswith("row ") and ", met on" not in line]
            if status != "0" and not (status == "1" and verdicts and all(", missed on" in v for v in verdicts)):
                problems.append(f"{name}: signoff sim exited {status}: " + " | ".join(verdicts or log[-5:]))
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
                    key = (bench, variant, figure)
                    table.setdefault(key, {})[corner] = values
                # a row's figure that this run did not print
                for row_figure in {row["figure"] for row in rows if not row.get("stretch")}:
                    owner, figure = row_figure.split(".", 1)
                    if owner == bench and figure not in figures:
                        table.setdefault((bench, variant, figure), {}).setdefault(corner, [])
    return table, problems


def cell(values, limit):
    if not values:
        return "missing" if limit else ""
    text = ", ".join(f"{v:.4g}" for v in values) if len(values) <= 3 else \
        f"{min(values):.4g} to {max(values):.4g} ({len(values)} values)"
    # a limit bound at other corners only is shown, not judged
    if limit and any(misses(v, limit) for v in values):
        text = f"FAIL {text}" if limit[3] else f"{text} (beyond)"
    return text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("dir", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--config", default="crossings/hodex.toml")
    parser.add_argument("-o", "--out", type=Path)
    args = parser.parse_args(argv[1:])
    corners, benches = args.corners.split(), args.benches.split()
    rows = load_config(args.config)
    bounds = limits(rows)
    table, problems = collect(args.dir, corners, benches, rows)

    # a row's figures first, then the others, bench by bench
    def order(key):
        bench, variant, figure = key
        return benches.index(bench), variant, f"{bench}.{figure}" not in bounds, figure

    lines = ["| Figure | Limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    failures = []
    for key in sorted(table, key=order):
        bench, variant, figure = key
        limit = bounds.get(f"{bench}.{figure}")
        label = f"{bench}.{figure}" + (f" ({variant})" if variant else "")
        cells = [cell(table[key].get(corner, []), limit) for corner in corners]
        # a row's figure printed fewer times than at another corner (one sign of two, say) lacks values
        most = max(len(values) for values in table[key].values())
        for corner, text in zip(corners, cells):
            count = len(table[key].get(corner, []))
            if limit and 0 < count < most:
                text = f"only {count} of {most} values: {text}"
                cells[corners.index(corner)] = text
            if text.startswith(("FAIL", "missing", "only")):
                failures.append(f"{label} at {corner}: {text}")
        lines.append(f"| {label} | {limit_text(limit) if limit else ''} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "Missed limits and missing figures:"] + [f"- {text}" for text in failures]
    if problems:
        lines += ["", "Runs that failed:"] + [f"- {text}" for text in problems]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.write_text(text)
    if problems:
        print(f"error: {len(problems)} runs failed or printed nothing", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Simulation time of a signoff run, read from its run folders: each run's time is its last file's time less
its first file's, summed by bench and by planted fault.

    python3 -m hodex.runtimes build/signoff
"""
import statistics
import sys
from collections import defaultdict
from pathlib import Path


class RunTimeError(Exception):
    """A build folder with no run folders, or a run folder with no files."""


def run_time(folder):
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if not times:
        raise RunTimeError(f"{folder}: no files")
    return max(times) - min(times)


def run_folders(build):
    """(configuration, bench, fault or '', run folder) of every run under a signoff build folder."""
    build = Path(build)
    found = []
    for config in sorted(path for path in build.iterdir() if path.is_dir()):
        for folder in sorted(config.glob("spec/*/*")):
            if folder.is_dir():
                found.append((config.name, folder.parent.name, "", folder))
        for folder in sorted(config.glob("faults/*/run/spec/*/*")):
            if folder.is_dir():
                found.append((config.name, folder.parent.name, folder.parents[3].name, folder))
    if not found:
        raise RunTimeError(f"{build}: no run folders")
    return found


def table(build):
    """Rows (configuration, bench, fault, runs, sum s, median s, longest s) and the whole sum."""
    groups = defaultdict(list)
    for config, bench, fault, folder in run_folders(build):
        groups[(config, bench, fault)].append(run_time(folder))
    rows = [(config, bench, fault, len(times), sum(times), statistics.median(times), max(times))
            for (config, bench, fault), times in sorted(groups.items())]
    return rows, sum(row[4] for row in rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hodex.runtimes BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        rows, total = table(argv[0])
    except (OSError, RunTimeError) as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print("| Configuration | Bench | Planted fault | Runs | Sum (s) | Median (s) | Longest (s) |")
    print("|---|---|---|---|---|---|---|")
    for config, bench, fault, runs, whole, median, longest in rows:
        print(f"| {config} | {bench} | {fault or '-'} | {runs} | {whole:.0f} | {median:.0f} | {longest:.0f} |")
    print(f"| all | | | {sum(row[3] for row in rows)} | {total:.0f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the datasheet's plots into doc/ from a signoff build folder (make plots)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from hodex.codes import CodeError, FULL_SCALE_CODE, crossings, ideal_code
from hodex.post import TRACES, convert_figures, supply_level, wake_time
from hodex.raw import RawFileError, read_traces
from hodex.runfolder import (RunFolderError, lowest_sndr_corner, netlist_source, offset_samples, read_spectrum,
                             runs, worst_offset_corner)

PLOTS = ["spectrum", "codes", "offset", "wake"]
OFFSET_LIMIT_MV = 2.0
WAKE_LIMIT_US = 2.0
TOLERANCE_LSB = 3

matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.0})


def run_label(name):
    """tt_27C_1v80_fclk_40000000.0 as 'tt_27C_1v80, 40 MHz'."""
    def parameter(match):
        key, value = match.group(1), float(match.group(2))
        return f", {value / 1e6:g} MHz" if key == "fclk" else f", {key} {value:g}"
    return re.sub(r"_(fclk|duty)_([0-9.e+-]+)", parameter, name)


def figure():
    return Figure(figsize=(6.0, 4.0), dpi=100)


def save(fig, path, what):
    fig.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    print(f"wrote {path}: {what}")


# data, read in full before anything is drawn

def spectrum_data(run):
    corner, sndr = lowest_sndr_corner(run)
    frequency, dbfs = read_spectrum(Path(run) / "spec" / "model" / corner / "spectrum.csv")
    return {"corner": corner, "sndr": sndr, "frequency": frequency, "dbfs": dbfs}


def codes_data(run):
    series = {}
    for name, path in runs(run, "convert").items():
        rows, errors = convert_figures(read_traces(path / "convert.raw", TRACES), count=8)
        series[name] = ([vdiff for _, vdiff, _ in rows], [code for _, _, code in rows], errors)
    return {"series": series, "source": netlist_source(run)}


def offset_data(run):
    samples = offset_samples(run)
    corner, spread, mean, sigma = worst_offset_corner(samples)
    return {"corner": corner, "samples": samples[corner], "spread": spread, "mean": mean, "sigma": sigma,
            "source": netlist_source(run)}


def wake_data(run):
    """The wake run with the longest wake-up time."""
    worst = None
    for name, path in runs(run, "wake").items():
        traces = read_traces(path / "wake.raw", TRACES)
        t_wake, rows = wake_time(traces)
        if worst is None or t_wake > worst["t_wake"]:
            worst = {"corner": name, "traces": traces, "t_wake": t_wake, "rows": rows}
    worst["source"] = netlist_source(run)
    return worst


READERS = {"spectrum": spectrum_data, "codes": codes_data, "offset": offset_data, "wake": wake_data}


# plots

def plot_spectrum(data, run_name, out):
    fig = figure()
    axes = fig.add_subplot()
    axes.plot(data["frequency"] / 1e3, data["dbfs"], color="C0", linewidth=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_xlim(0, data["frequency"][-1] / 1e3)
    axes.set_ylim(max(-160.0, float(np.min(data["dbfs"])) - 5), 5)
    axes.grid(alpha=0.3)
    axes.set_title(f"Spectrum of a -1 dBFS input at {data['corner']}, lowest SNDR {data['sndr']:.1f} dB\n"
                   f"model, {run_name}")
    fig.tight_layout()
    save(fig, out / "hodex_spectrum.png", f"model at {data['corner']}, lowest sndr_db {data['sndr']:.2f}")


def plot_codes(data, run_name, out):
    fig = figure()
    transfer, error_axes = fig.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    vdiff = np.linspace(-1.05, 1.05, 2101)
    transfer.plot(vdiff, [ideal_code(v) for v in vdiff], color="0.6", label="ideal")
    count = len(data["series"])
    for index, (name, (inputs, codes, errors)) in enumerate(data["series"].items()):
        marker = "os^vDx"[index % 6]
        transfer.plot(inputs, codes, marker, markersize=3.5, fillstyle="none", label=run_label(name))
        # side by side, so that equal errors stay visible
        shift = (index - (count - 1) / 2) * 0.012
        error_axes.plot(np.array(inputs) + shift, errors, marker, markersize=3.5, fillstyle="none")
    transfer.set_ylabel("code")
    transfer.set_ylim(-40, FULL_SCALE_CODE + 40)
    transfer.legend(loc="upper left", ncol=2)
    transfer.grid(alpha=0.3)
    transfer.set_title(f"Codes of the eight DC inputs, 32 MHz clock unless marked\n{data['source']}, {run_name}")

    for level in (-TOLERANCE_LSB, TOLERANCE_LSB):
        error_axes.axhline(level, color="C3", linestyle="--", linewidth=0.8)
    error_axes.axhline(0, color="0.6", linewidth=0.6)
    error_axes.set_ylim(-TOLERANCE_LSB - 1, TOLERANCE_LSB + 1)
    error_axes.set_ylabel("error (LSB)")
    error_axes.set_xlabel("VINP - VINN (V)")
    error_axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out / "hodex_codes.png", ", ".join(data["series"]))


def plot_offset(data, run_name, out):
    fig = figure()
    axes = fig.add_subplot()
    samples = data["samples"]
    # one bin per step of the trip-point search
    step = np.min(np.diff(np.unique(samples))) if len(np.unique(samples)) > 1 else 0.05
    edges = np.arange(samples.min() - step / 2, samples.max() + step, step)
    axes.hist(samples, bins=edges, color="C0", edgecolor="white", linewidth=0.5)
    low, high = data["mean"] - 3 * data["sigma"], data["mean"] + 3 * data["sigma"]
    axes.axvline(data["mean"], color="k", linewidth=0.8, label=f"mean {data['mean']:+.3f} mV")
    axes.axvspan(low, high, color="C1", alpha=0.15, label=f"mean +/- 3 sigma ({low:+.3f}, {high:+.3f} mV)")
    # the limit is far outside the samples: it is named, not drawn
    reach = 1.5 * max(abs(low), abs(high), float(np.max(np.abs(samples))))
    axes.plot([], [], " ", label=f"limit: abs(mean) + 3 sigma at most {OFFSET_LIMIT_MV:.1f} mV")
    axes.set_xlim(-reach, reach)
    axes.set_xlabel("residual input offset vos_mv (mV)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    axes.set_title(f"Comparator offset, {len(samples)} mismatch samples at {data['corner']}, "
                   f"abs(mean) + 3 sigma {data['spread']:.3f} mV\n{data['source']}, {run_name}")
    fig.tight_layout()
    save(fig, out / "hodex_offset.png", f"{data['corner']}, abs(mean) + 3 sigma {data['spread']:.3f} mV")


def plot_wake(data, run_name, out):
    traces = data["traces"]
    time_us = traces["time"] * 1e6
    vdd = supply_level(traces)
    release = crossings(traces["time"], traces["pd"], vdd / 2, rising=False)[-1] * 1e6
    woken = release + data["t_wake"] * 1e6

    fig = figure()
    signals, error_axes = fig.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    names = ["dvdd", "pd", "top", "done"]
    labels = ["DVDD", "PD", "TOP (sampling)", "DONE"]
    for row, name in enumerate(names):
        offset = 1.3 * (len(names) - 1 - row)
        signals.plot(time_us, offset + traces[name] / vdd, color=f"C{row}")
    signals.set_yticks([1.3 * (len(names) - 1 - row) + 0.5 for row in range(len(names))], labels)
    signals.set_ylim(-0.2, 1.3 * len(names))
    for axes in (signals, error_axes):
        axes.axvline(release, color="0.4", linestyle=":", linewidth=0.8, label="PD released")
        axes.axvline(woken, color="C3", linestyle="--", linewidth=0.8,
                     label=f"first good code, t_wake {data['t_wake'] * 1e6:.3f} us")
        axes.axvline(release + WAKE_LIMIT_US, color="C3", linestyle="-", linewidth=1.5, alpha=0.4,
                     label=f"limit, {WAKE_LIMIT_US:.0f} us after release")
    signals.set_title(f"Wake-up from power-down at {data['corner']}, VINP - VINN = "
                      f"{data['rows'][0][1]:+.3f} V\n{data['source']}, {run_name}")

    done_times = np.array([done for done, _, _ in data["rows"]]) * 1e6
    errors = [code - ideal_code(vdiff) for _, vdiff, code in data["rows"]]
    error_axes.stem(done_times, errors, basefmt="0.6")
    for level in (-TOLERANCE_LSB, TOLERANCE_LSB):
        error_axes.axhline(level, color="0.3", linestyle="-.", linewidth=0.6)
    error_axes.legend(loc="lower left", ncol=2)
    error_axes.set_ylim(-TOLERANCE_LSB - 1, TOLERANCE_LSB + 1)
    error_axes.set_ylabel("code error (LSB)")
    error_axes.set_xlabel("time (us)")
    error_axes.set_xlim(0, time_us[-1])
    error_axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out / "hodex_wake.png", f"{data['corner']}, t_wake {data['t_wake'] * 1e6:.4f} us")


DRAW = {"spectrum": plot_spectrum, "codes": plot_codes, "offset": plot_offset, "wake": plot_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff build folder, such as build/signoff/hodex")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--run-name", required=True, help="the run as the titles name it")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    plots = args.plots or PLOTS

    if not args.run.is_dir():
        print(f"error: {args.run}: no such build folder", file=sys.stderr)
        return 1
    data = {}
    for name in plots:
        try:
            data[name] = READERS[name](args.run)
        except (RunFolderError, RawFileError, CodeError) as error:
            print(f"error: {name} plot: {error}", file=sys.stderr)
            return 1
    for name in plots:
        DRAW[name](data[name], args.run_name, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

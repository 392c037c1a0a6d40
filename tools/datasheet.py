#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py    records and plots of the datasheet
# ------------------------------------------------------------------------------
"""Keep the figures of one sign-off run and draw the datasheet's plots from them.

Usage:
    python3 tools/datasheet.py collect RUN_FOLDER --out FOLDER
    python3 tools/datasheet.py plots FOLDER --out FOLDER
    python3 tools/datasheet.py pin-table FOLDER

collect reads a finished `signoff run signoff/mairect.toml`, whose folder
(build/signoff/mairect) lies inside the clone that ran it. It writes
FOLDER/rows.csv, the judged value of every row at every corner (signoff's own
spec/values.csv), and FOLDER/figures.csv, every figure that a bench's
post-processing or command printed for each corner and mismatch sample. Both
files name the commit of the run in their first line.

plots reads those two files and writes transfer.png, frequency.png and
zero_mismatch.png. Model curves come from the model's parameters of that run.

pin-table reads FOLDER/figures.csv and prints the pins bench's figures at the
four corners as a reStructuredText list-table titled with the run's name.
"""

import argparse
import csv
import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import mairect                   # noqa: E402
from records import RecordError, read_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
AMPLITUDES_MV = (10, 25, 50, 100, 200)
PIN_ROWS = (
    ("common_zero_mv",   "output common-mode level against VCM, no carrier",           "mV",  1,   "{:.1f}"),
    ("common_100mv_mv",  "output common-mode level against VCM, 100 mV peak at 1 MHz", "mV",  1,   "{:.1f}"),
    ("rout_outp_ohm",    "output resistance at OUTP, 1 kHz, no carrier",                "Ohm", 1,   "{:.0f}"),
    ("rout_outn_ohm",    "output resistance at OUTN, 1 kHz, no carrier",                "Ohm", 1,   "{:.0f}"),
    ("cin_inp_ff",       "input capacitance at INP, 1 MHz, SEL_NORM on",                "fF",  1,   "{:.1f}"),
    ("cin_inn_ff",       "input capacitance at INN, 1 MHz, SEL_NORM on",                "fF",  1,   "{:.1f}"),
    ("overload_peak_mv", "input peak at which the gain error at 1 MHz reaches ±8 %",    "mV",  1,   None),
    ("idd_idle_ua",      "IDD, no carrier",                                             "uA",  1,   "{:.1f}"),
    ("idd_5mhz_ua",      "IDD, 200 mV peak at 5 MHz",                                   "uA",  1,   "{:.1f}"),
    ("iddd_idle_ua",     "IDDD, no carrier",                                            "pA",  1e6, "{:.3g}"),
    ("iddd_5mhz_ua",     "IDDD, 200 mV peak at 5 MHz",                                  "pA",  1e6, "{:.3g}"),
)
PARAMETERS = ("gain_pos", "gain_neg", "curvature_per_v", "offset_mv", "standing_mv",
              "pole_mhz", "crossing_mv_ns", "noise_in_nv")


# ------------------------------------------------------------------------------
# collect
# ------------------------------------------------------------------------------

def git(folder, *arguments):
    done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed in {folder}: {done.stderr.strip()}")
    return done.stdout.strip()


def run_name(folder):
    """'the CI run of COMMIT', from the clone that holds the run folder."""
    commit = git(folder, "rev-parse", "--short", "HEAD")
    changed = [line for line in git(folder, "status", "--porcelain").splitlines()
               if not line[3:].startswith("build/")]
    if changed:
        raise RecordError(f"the clone of {folder} has changes outside build/ ({changed[0]}), "
                          "so its figures belong to no commit")
    return f"signoff run of commit {commit}"


def printed_figures(spec):
    """(bench, where, figure, value) of every post.log and command.log under spec/."""
    found = []
    for log in sorted(spec.glob("*/*/post.log")) + sorted(spec.glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        for name, value in read_figures(log).items():
            found.append((bench, where, name, value))
    if not found:
        raise RecordError(f"{spec}: no bench printed a figure")
    return found


def collect(arguments):
    folder = pathlib.Path(arguments.run).resolve()
    spec = folder / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise RecordError(f"{values}: missing, so the run did not finish")
    name = run_name(folder)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    stamp = f"# {name}, written by tools/datasheet.py collect\n"
    (out / "rows.csv").write_text(stamp + values.read_text())
    with open(out / "figures.csv", "w", newline="") as stream:
        stream.write(stamp)
        writer = csv.writer(stream)
        writer.writerow(["bench", "where", "figure", "value"])
        for bench, where, figure, value in printed_figures(spec):
            writer.writerow([bench, where, figure, f"{value:.6g}"])
    print(f"datasheet: {out / 'rows.csv'} and {out / 'figures.csv'} from the {name}")


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------

def read_records(folder):
    path = pathlib.Path(folder) / "figures.csv"
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    first, *rest = path.read_text().splitlines()
    if not first.startswith("# signoff run of commit "):
        raise RecordError(f"{path}: the first line names no run")
    name = first[2:].split(",")[0]
    table = {}
    for row in csv.DictReader(rest):
        table[(row["bench"], row["where"], row["figure"])] = float(row["value"])
    return name, table


def need(table, bench, where, figure):
    key = (bench, where, figure)
    if key not in table:
        raise RecordError(f"the records hold no {bench}.{figure} at {where}")
    return table[key]


def model_at(table, corner):
    value = {name: need(table, "model", corner, name) for name in PARAMETERS}
    return mairect.Parameters(gain_pos=value["gain_pos"], gain_neg=value["gain_neg"],
                              curvature=value["curvature_per_v"], offset=value["offset_mv"] * 1e-3,
                              standing=value["standing_mv"] * 1e-3, pole=value["pole_mhz"] * 1e6,
                              crossing=value["crossing_mv_ns"] * 1e-12, noise=value["noise_in_nv"] * 1e-9)


def transfer_plot(name, table, path, pyplot, numpy):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    fine = numpy.linspace(1e-3, 0.2, 200)
    for corner in CORNERS:
        p = model_at(table, corner)
        colour = COLOURS[corner]
        model = numpy.array([mairect.mean(p, a, 1e6) for a in fine])
        left.plot(fine * 1e3, model * 1e3, color=colour, label=f"{corner}, model")
        right.plot(fine * 1e3, (model / (2 / math.pi * fine) - 1) * 100, color=colour)
        peaks = numpy.array(AMPLITUDES_MV, float)
        measured = numpy.array([need(table, "rect_lin", corner, f"mean_{a}mv_mv") for a in AMPLITUDES_MV])
        left.plot(peaks, measured, "o", color=colour, markerfacecolor="none")
        right.plot(peaks, (measured / (2 / math.pi * peaks) - 1) * 100, "o", color=colour,
                   markerfacecolor="none")
    left.plot([], [], "ko", markerfacecolor="none", label="transistors, rect_lin")
    left.set(xlabel="input peak (mV), 1 MHz", ylabel="rectified mean (mV)")
    right.axhspan(-8, 8, color="0.92", zorder=0)
    right.set(xlabel="input peak (mV), 1 MHz", ylabel="mean against (2/pi) peak (%)", ylim=(-10, 20))
    left.legend(fontsize=7)
    figure.suptitle(f"Rectified mean against amplitude, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def frequency_plot(name, table, path, pyplot, numpy):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    fine = numpy.logspace(5, math.log10(50e6), 120)
    for corner in CORNERS:
        p = model_at(table, corner)
        colour = COLOURS[corner]
        axes.semilogx(fine, [mairect.drop_db(p, 0.1, f) for f in fine], color=colour, label=f"{corner}, model")
        drops = [0.0] + [need(table, "rect_bw", corner, f"drop_{f}_db") for f in ("5m", "20m")]
        axes.semilogx([1e5, 5e6, 20e6], drops, "o", color=colour, markerfacecolor="none")
    axes.semilogx([], [], "ko", markerfacecolor="none", label="transistors, rect_bw")
    axes.axhline(1.0, color="0.5", linestyle="--", linewidth=0.8)
    axes.axvline(5e6, color="0.5", linestyle=":", linewidth=0.8)
    axes.set(xlabel="carrier frequency (Hz), 100 mV peak", ylabel="drop against 100 kHz (dB)")
    axes.legend(fontsize=7)
    axes.set_title(f"Drop against frequency, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def zero_plot(name, table, path, pyplot, numpy):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(CORNERS):
        values = numpy.array([value for (bench, where, figure_name), value in table.items()
                              if bench == "rect_zero" and where.startswith(f"{corner}_sample_")
                              and figure_name == "output_mv"])
        if values.size < 2:
            raise RecordError(f"the records hold fewer than two rect_zero samples at {corner}")
        spread = numpy.linspace(-0.15, 0.15, values.size)
        axes.plot(index + spread, values, "o", color=COLOURS[corner], markersize=3)
        mean, sigma = values.mean(), values.std(ddof=1)
        axes.errorbar(index + 0.3, mean, yerr=3 * sigma, color="k", capsize=3, marker="_")
    axes.axhline(12, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(-12, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set(ylabel="zero-input output (mV)", xlabel="30 samples at each corner, with mean ± 3 sigma")
    axes.set_title(f"Zero-input output under mismatch, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ------------------------------------------------------------------------------
# pin-table
# ------------------------------------------------------------------------------

def overload_text(table, corner):
    """The overload peak, or the bound that the pins bench reached instead."""
    peak = need(table, "pins", corner, "overload_peak_mv")
    bound = need(table, "pins", corner, "overload_bound")
    if bound == 0:
        return f"{peak:.0f}"
    if bound == 1:
        return f"above {peak:.0f}"
    if bound == -1:
        return f"{peak:.0f} or less"
    raise RecordError(f"pins.overload_bound at {corner} is {bound:g}, not -1, 0 or 1")


def pin_table(name, table):
    lines = [f".. list-table:: Pin figures, {name}",
             "   :header-rows: 1",
             "   :widths: 44 8 12 12 12 12",
             "",
             "   * - Figure",
             "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for figure, text, unit, scale, form in PIN_ROWS:
        lines += [f"   * - {text}", f"     - {unit}"]
        for corner in CORNERS:
            if form is None:
                cell = overload_text(table, corner)
            else:
                cell = form.format(need(table, "pins", corner, figure) * scale)
            lines.append(f"     - {cell}")
    return "\n".join(lines)


def pins(arguments):
    name, table = read_records(arguments.records)
    print(pin_table(name, table))


def plots(arguments):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    import numpy

    name, table = read_records(arguments.records)
    out = pathlib.Path(arguments.out)
    for draw, file in ((transfer_plot, "transfer.png"), (frequency_plot, "frequency.png"),
                       (zero_plot, "zero_mismatch.png")):
        draw(name, table, out / file, pyplot, numpy)
        pyplot.close("all")
        print(f"datasheet: {out / file}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("collect")
    first.add_argument("run")
    first.add_argument("--out", required=True)
    second = commands.add_parser("plots")
    second.add_argument("records")
    second.add_argument("--out", required=True)
    third = commands.add_parser("pin-table")
    third.add_argument("records")
    arguments = parser.parse_args(argv[1:])
    try:
        {"collect": collect, "plots": plots, "pin-table": pins}[arguments.command](arguments)
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py    tables of the recorded make targets
# ------------------------------------------------------------------------------
"""Write the record of make mismatch or make crossings from the sim folders.

Usage:
    python3 tools/records.py mismatch FOLDER --config CONFIG --out FILE
    python3 tools/records.py crossings FOLDER --config CONFIG --benches "A B"
                             --out FILE

mismatch reads FOLDER/source.txt (the commit that the runs were made on, and
git's porcelain status of its tracked files at the start),
FOLDER/commands.txt (the netlist, extracted or schematic, the bench, the
sample count and the command of each run) and
FOLDER/NETLIST/BENCH/spec/BENCH/*_sample_N/post.log, the figures that the
bench's post-processing printed for each sample. crossings reads
FOLDER/commands.txt (a label and the command of each crossing) and the table
that signoff sim left in FOLDER/LABEL/BENCH/spec/table.md.

The record is written even when runs failed or rows missed, since it lists
them. The exit status is 1 when any run gave no result.
"""

import argparse
import math
import pathlib
import re
import statistics
import sys
import textwrap
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_figures(path):
    """The 'name = number' lines of a post-processing log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, _, value = (part.strip() for part in line.partition(" = "))
        if not re.fullmatch(r"\w+", name) or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise RecordError(f"{path}: {line!r} is not 'name = number'")
        if name in figures:
            raise RecordError(f"{path}: {name} is printed twice")
        figures[name] = float(value)
    if not figures:
        raise RecordError(f"{path}: no figure printed")
    return figures


def sample_folders(folder, bench):
    """{sample number: run folder} of one bench's mismatch runs."""
    found = {}
    for path in (pathlib.Path(folder) / bench / "spec" / bench).glob("*_sample_*"):
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match[1])] = path
    return dict(sorted(found.items()))


def config_rows(path, seen=()):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return []
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    included = settings.get("include", [])
    rows = list(settings.get("spec", []))
    for other in [included] if isinstance(included, str) else included:
        rows += config_rows(other, (*seen, path.resolve()))
    return rows


def row_limits(rows, figure):
    """(low, high) of the rows on a figure, the narrowest of each, or None without a row."""
    chosen = [row for row in rows if row.get("figure") == figure and not row.get("stretch")]
    if not chosen:
        return None
    lows = [row["min"] for row in chosen if "min" in row]
    highs = [row["max"] for row in chosen if "max" in row]
    return (max(lows) if lows else None, min(highs) if highs else None)


def read_table(path):
    """Rows of the markdown table that signoff sim leaves, as dictionaries."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{path}: {line!r} is not a table row")
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 2 or not set(lines[1]) <= set("|-: "):
        raise RecordError(f"{path}: no table header")
    header = cells(lines[0])
    for wanted in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if wanted not in header:
            raise RecordError(f"{path}: the table has no column {wanted}")
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise RecordError(f"{path}: {line!r} has {len(values)} cells, the header {len(header)}")
        rows.append(dict(zip(header, values)))
    if not rows:
        raise RecordError(f"{path}: the table has no row")
    return rows


def read_commands(path):
    """[(label, command)] of the crossings, in the order run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    commands = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        label, _, command = line.strip().partition(" ")
        if not re.fullmatch(r"\w+", label) or not command.startswith("signoff sim "):
            raise RecordError(f"{path}: {line!r} is not a label and a signoff sim command")
        commands.append((label, command))
    if not commands:
        raise RecordError(f"{path}: no crossing listed")
    return commands


def last_line(path):
    path = pathlib.Path(path)
    lines = path.read_text().strip().splitlines() if path.is_file() else []
    return lines[-1] if lines else "no output"


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise RecordError(f"a spread needs two or more values, got {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def outside(values, limits):
    """Indices of the values below the low or above the high limit."""
    if limits is None:
        return []
    low, high = limits
    return [index for index, value in enumerate(values)
            if (low is not None and value < low) or (high is not None and value > high)]


def limit_text(limits):
    if limits is None:
        return "none"
    low, high = limits
    if low is not None and high is not None:
        return f"±{high:g}" if low == -high else f"{low:g} to {high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def joined(names):
    names = list(names)
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def banner(name, description):
    rule = ".. " + "-" * 75
    return [rule, f".. {name}    {description}", rule, ""]


def title(text):
    return ["=" * len(text), text, "=" * len(text), ""]


def section(text):
    return [text, "=" * len(text), ""]


def table(header, rows):
    """A simple table. Only the first column must hold text in every row."""
    rows = [[str(cell) for cell in row] for row in rows]
    if not all(row[0] for row in rows):
        raise RecordError("a table row has no text in its first column")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule, ""]


# ------------------------------------------------------------------------------
# make mismatch
# ------------------------------------------------------------------------------
NETLISTS = {"extracted": "extracted macro", "schematic": "schematic"}

# Each entry is the bench, the figure, its words in the table, and its unit.
MISMATCH_FIGURES = [
    ("rect_1m",   "gain_error_pct",   "Gain error at 1 MHz, 100 mV peak",     "%"),
    ("rect_1m",   "half_error_pct",   "Worse half-cycle error",               "%"),
    ("rect_1m",   "asymmetry_pct",    "Half-cycle asymmetry",                 "%"),
    ("rect_zero", "output_mv",        "Zero-input output",                    "mV"),
    ("selftest",  "pos_neg_pct",      "Self-test balance, POS against NEG",   "%"),
    ("selftest",  "tester_gain_mv",   "Tester gain reading, (POS + NEG)/2",   "mV"),
    ("selftest",  "tester_offset_mv", "Tester offset reading, (POS - NEG)/2", "mV"),
    ("selftest",  "zero_mv",          "Zero step",                            "mV"),
]
# Each entry is the bench, the figure, and its column in the sample tables.
SAMPLE_COLUMNS = [
    ("rect_1m",   "gain_error_pct", "Gain (%)"),
    ("rect_1m",   "half_error_pct", "Half-cycle (%)"),
    ("rect_1m",   "asymmetry_pct",  "Asymmetry (%)"),
    ("rect_zero", "output_mv",      "Zero (mV)"),
    ("selftest",  "positive_mv",    "POS (mV)"),
    ("selftest",  "negative_mv",    "NEG (mV)"),
    ("selftest",  "pos_neg_pct",    "Balance (%)"),
    ("selftest",  "zero_mv",        "Zero step (mV)"),
]


def collect_samples(folder, benches, samples):
    """({figure: {sample: value}}, [failure text]) over samples 1 to N of each bench."""
    values, failures = {}, []
    for bench in benches:
        found = sample_folders(folder, bench)
        for sample in range(1, samples + 1):
            if sample not in found:
                failures.append(f"{bench} sample {sample}: no run folder ({last_line(pathlib.Path(folder) / f'{bench}.log')})")
                continue
            try:
                figures = read_figures(found[sample] / "post.log")
            except RecordError as error:
                failures.append(f"{bench} sample {sample}: {error}")
                continue
            for name, value in figures.items():
                values.setdefault(f"{bench}.{name}", {})[sample] = value
        if extra := sorted(set(found) - set(range(1, samples + 1))):
            raise RecordError(f"{bench} has samples beyond {samples}: {extra}")
    return values, failures


def read_mismatch_runs(path):
    """[(netlist, bench, samples, command)] of the mismatch runs, in the order run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    runs = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split(maxsplit=3)
        if (len(fields) != 4 or fields[0] not in NETLISTS or not re.fullmatch(r"\w+", fields[1])
                or not re.fullmatch(r"\d+", fields[2]) or not fields[3].startswith("signoff sim ")):
            raise RecordError(f"{path}: {line!r} is not a netlist, a bench, a sample count and a signoff sim command")
        if int(fields[2]) < 2:
            raise RecordError(f"{path}: {line!r} runs fewer than two samples")
        if any(run[:2] == (fields[0], fields[1]) for run in runs):
            raise RecordError(f"{path}: {fields[1]} on the {NETLISTS[fields[0]]} is listed twice")
        runs.append((fields[0], fields[1], int(fields[2]), fields[3]))
    if not runs:
        raise RecordError(f"{path}: no run listed")
    return runs


def read_source(path):
    """(commit, [changed path]) of the checkout that the runs were made in."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise RecordError(f"{path}: the first line is not a commit")
    changed = []
    for line in lines[1:]:
        match = re.fullmatch(r"[ MADRCTU?]{2} (\S.*)", line)
        if not match:
            raise RecordError(f"{path}: {line!r} is not a line of git's porcelain status")
        changed.append(match.group(1))
    return lines[0], changed


def source_text(commit, changed):
    """The sentence that names the sources of a record."""
    if not changed:
        return f"The runs were made on commit {commit}, with no uncommitted change."
    return f"The runs were made on commit {commit}, with uncommitted changes to {joined(changed)}."


def collect_runs(folder, runs):
    """({(netlist, bench.figure): {sample: value}}, [failure text]) over every run."""
    values, failures = {}, []
    for netlist, bench, samples, _ in runs:
        found, failed = collect_samples(pathlib.Path(folder) / netlist, [bench], samples)
        failures += [f"{NETLISTS[netlist]}, {text}" for text in failed]
        for figure, by_sample in found.items():
            values[(netlist, figure)] = by_sample
        reported = {int(re.search(r" sample (\d+):", text)[1]) for text in failed}
        for listed_bench, name, _, _ in MISMATCH_FIGURES:
            if listed_bench != bench:
                continue
            got = found.get(f"{bench}.{name}", {})
            failures += [f"{NETLISTS[netlist]}, {bench} sample {sample}: {name} not printed"
                         for sample in range(1, samples + 1) if sample not in got and sample not in reported]
    return values, failures


def mismatch_record(runs, values, failures, rows, source, name="mismatch.rst"):
    """runs: [(netlist, bench, samples, command)]; values: {(netlist, figure): {sample: value}};
    source: the sentence that names the commit; name: the record's file name."""
    lines = banner(name, "spread of mairect under mismatch at tt")
    lines += title("mairect under mismatch")
    lines += [
        "This file is generated by ``make mismatch`` through tools/records.py. Do",
        "not edit it by hand. It records the benches with the kit's mismatch",
        "models at the typical corner (tt, 3.3 V, 27 C), with signoff's fixed",
        "seeds. rect_1m and rect_zero run on the macro's flat extraction and on",
        "the schematic, so that the two spreads can be compared. The extraction",
        "lists the devices leaf by leaf, the core first, in another order and one",
        "for each finger, and ngspice deals the draws in netlist order, so sample",
        "N of the two netlists holds different draws and only the populations",
        "compare.",
        "",
        *textwrap.wrap(source, 72),
        "",
        "The table below gives the sample count of each run.",
        "",
    ]
    lines += table(["Bench", "Netlist", "Samples"], [[bench, NETLISTS[netlist], samples]
                                                     for netlist, bench, samples, _ in runs])
    lines += ["Each run is made by the command on its line::", ""]
    lines += [f"    {command}" for _, _, _, command in runs] + [""]
    lines += [
        "No sign-off row judges this record. The specification holds the gain,",
        "the half-cycle error and the self-test balance without mismatch, and the",
        "zero-input output at mean plus and minus three sigma of 30 samples. The",
        "limits shown are those of the rows on the same figure, and a sample",
        "outside one is listed, not judged. The asymmetry is half the positive",
        "half-cycle error minus the negative one, so the worse half-cycle error",
        "is the gain error plus or minus its magnitude. The self-test balance",
        "moves by about 4 % for each mV of conveyor offset, so a tester takes",
        "(POS + NEG)/2 as the gain reading and (POS - NEG)/2 as the input offset",
        "instead.",
        "",
    ]

    lines += section("1 Spread")
    lines += ["The table gives the mean, the sample standard deviation and the mean",
              "plus and minus three of them over every sample that gave a value,",
              "with the rows of each figure side by side.", ""]
    summary, misses = [], []
    for bench, name, words, unit in MISMATCH_FIGURES:
        figure = f"{bench}.{name}"
        limits = row_limits(rows, figure)
        for netlist, run_bench, samples, _ in runs:
            if run_bench != bench:
                continue
            found = values.get((netlist, figure), {})
            if len(found) < 2:
                summary.append([words, unit, NETLISTS[netlist], "", "", "", "", limit_text(limits), "no values"])
                continue
            numbers = list(found.values())
            mean, sigma = spread(numbers)
            out = [list(found)[index] for index in outside(numbers, limits)]
            summary.append([words, unit, NETLISTS[netlist], f"{mean:.3f}", f"{sigma:.3f}", f"{mean - 3 * sigma:.3f}",
                            f"{mean + 3 * sigma:.3f}", limit_text(limits), f"{len(out)} of {len(numbers)}"])
            misses += [f"{words}, {NETLISTS[netlist]}: sample {sample}, {found[sample]:.3f} {unit} against "
                       f"{limit_text(limits)}" for sample in out]
    lines += table(["Figure", "Unit", "Netlist", "Mean", "Sigma", "-3 sigma", "+3 sigma", "Limit", "Outside"],
                   summary)

    lines += section("2 Misses")
    if misses or failures:
        lines += ["These samples lie outside a limit, or gave no value.", ""]
        lines += [f"- {text}" for text in misses + failures] + [""]
    else:
        lines += ["Every sample gave a value, and none lies outside a limit.", ""]

    lines += section("3 Samples")
    lines += ["The figures of each sample follow, one table for each netlist and",
              "sample count. A blank marks a run that gave no value.", ""]
    groups = {}
    for netlist, bench, samples, _ in runs:
        groups.setdefault((netlist, samples), []).append(bench)
    for (netlist, samples), benches in groups.items():
        columns = [(f"{bench}.{name}", words) for bench, name, words in SAMPLE_COLUMNS if bench in benches]
        lines += [f"The {NETLISTS[netlist]} gave these figures in {samples} samples of {joined(benches)}.", ""]
        sample_rows = []
        for sample in range(1, samples + 1):
            row = [str(sample)]
            for figure, _ in columns:
                value = values.get((netlist, figure), {}).get(sample)
                row.append("" if value is None else f"{value:.3f}")
            sample_rows.append(row)
        lines += table(["Sample", *(words for _, words in columns)], sample_rows)
    return "\n".join(lines).rstrip() + "\n"


def mismatch(arguments):
    folder = pathlib.Path(arguments.folder)
    source = source_text(*read_source(folder / "source.txt"))
    runs = read_mismatch_runs(folder / "commands.txt")
    values, failures = collect_runs(folder, runs)
    if not values:
        raise RecordError(f"no sample in {folder} gave a value, so the record is left as it was")
    text = mismatch_record(runs, values, failures, config_rows(arguments.config), source,
                           pathlib.Path(arguments.out).name)
    pathlib.Path(arguments.out).write_text(text)
    return failures


# ------------------------------------------------------------------------------
# make crossings
# ------------------------------------------------------------------------------

CROSSING_WORDS = {
    "slow_cold_3v6": "Slow transistors at 3.6 V and -40 C",
    "fast_hot_3v0": "Fast transistors at 3.0 V and 125 C",
    "fast_cold_3v6": "Fast transistors at 3.6 V and -40 C",
    "slow_capbcs": "Slow transistors with best-case caps",
    "fast_capwcs": "Fast transistors with worst-case caps",
}


def crossings_record(results, benches, names):
    """results: [(label, command, {bench: rows or failure text})]; names: {about text: row name}."""
    lines = banner("crossings.rst", "block benches at the crossings of the ranges")
    lines += title("mairect at the crossings of its ranges")
    lines += [
        "This file is generated by ``make crossings`` through tools/records.py. Do",
        "not edit it by hand. It runs the shortest bench of each block",
        f"({joined(benches)}) once at each crossing of the specification's",
        "supply, temperature and process ranges that no sign-off corner covers, on",
        "the schematic. Each row is judged by signoff sim against the same limit",
        "as in the sign-off, and a miss is printed as such.",
        "",
        "The design holds no kit resistor, MIM capacitor or bipolar. Its kit",
        "passives are the wire-load capacitor cparasitic, which follows the cap",
        "corner, and the isolbox well junction in the conveyor bench's load",
        "wrapper, whose diode model has no corner. signoff sets the cap corner only",
        "with a corner of its own (--at sets vdd, temp and parameters alone), so",
        "the passive crossings run on two corners that tools/crossings.toml adds",
        "to the sign-off configuration: slow transistors with best-case caps at",
        "3.0 V and 125 C, and fast transistors with worst-case caps at 3.6 V and",
        "125 C. The tgmux bench holds no cparasitic, so there the passive",
        "crossing repeats the transistor corner.",
        "",
    ]
    missed, failed = [], []
    for number, (label, command, outcome) in enumerate(results, 1):
        lines += section(f"{number} {CROSSING_WORDS.get(label, label)}")
        lines += [f"The crossing {label} is run by::", "", f"    {command}", ""]
        table_rows = []
        for bench in benches:
            found = outcome.get(bench, "not run")
            if isinstance(found, str):
                failed.append(f"{label}, {bench}: {found}")
                table_rows.append([bench, "", "", "", "no result"])
                continue
            for row in found:
                name, value = names.get(row["Row"], row["Row"]), f"{row['Worst']} {row['Unit']}".strip()
                table_rows.append([name, row["Limit"], value, row["Where"], row["Status"]])
                if not row["Status"].startswith("met"):
                    missed.append(f"{label}, {name}: {row['Status']}, {value} ({row['Limit']})")
        lines += ["The table gives each row of the block benches at this crossing.", ""]
        lines += table(["Row", "Limit", "Value", "Where", "Status"], table_rows)

    lines += section(f"{len(results) + 1} Misses")
    if missed or failed:
        lines += ["These rows missed, or their runs gave no result.", ""]
        lines += [f"- {text}" for text in missed + failed] + [""]
    else:
        lines += ["Every row of every block bench is met at every crossing.", ""]
    return "\n".join(lines).rstrip() + "\n", failed


def crossings(arguments):
    benches = arguments.benches.split()
    folder = pathlib.Path(arguments.folder)
    results = []
    for label, command in read_commands(folder / "commands.txt"):
        outcome = {}
        for bench in benches:
            try:
                outcome[bench] = read_table(folder / label / bench / "spec" / "table.md")
            except RecordError as error:
                outcome[bench] = f"{error}; log: {last_line(folder / label / f'{bench}.log')}"
        results.append((label, command, outcome))
    names = {row.get("about", row.get("name")): row.get("name") for row in config_rows(arguments.config)}
    text, failed = crossings_record(results, benches, names)
    pathlib.Path(arguments.out).write_text(text)
    return failed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="records.py", description=__doc__.split("\n")[0])
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("mismatch")
    one.add_argument("folder")
    one.add_argument("--config", required=True)
    one.add_argument("--out", required=True)
    other = kinds.add_parser("crossings")
    other.add_argument("folder")
    other.add_argument("--config", required=True)
    other.add_argument("--benches", required=True)
    other.add_argument("--out", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        failures = mismatch(arguments) if arguments.kind == "mismatch" else crossings(arguments)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: wrote {arguments.out}" + f", {len(failures)} runs gave no result" * bool(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py    mismatch spread of mairect by device group
# ------------------------------------------------------------------------------
"""Split the spread of rect_1m and rect_zero under mismatch by groups of devices.

Usage:
    python3 tools/budget.py run --label LABEL [--samples N] [--jobs N]
    python3 tools/budget.py doc

run copies the sources into WORK/GROUP for each group of GROUPS, sets
mm_ok=0 on every sg13_hv MOS of ip/*.spice outside the group, and runs
rect_1m and rect_zero at tt on the schematic with N fixed-seed samples in
each copy, and once more with every device mismatched. It writes the data
record RECORDS/budget_LABEL.csv and then regenerates the document, as doc
does alone, from every budget_*.csv in RECORDS in the order of RECORDS_ORDER.
"""

import argparse
import csv
import math
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from records import (RecordError, banner, collect_samples, section, spread,  # noqa: E402
                     table, title)

CONFIG = "signoff/mairect.toml"
BENCHES = ("rect_1m", "rect_zero")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
EVERY = "every device"

# signoff sim reads these from the root it is started in
SOURCES = ("ip", "benches", "signoff", "tools")

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Each entry is the folder, the name printed in the record, and the
# (subcircuit, device) pairs of the group, with * for every device of a
# subcircuit. The table covers the first design (Z- outputs through
# turn-round mirrors, one transresistor each side) and the second (a second
# Z+ copy, one transresistor cell with a shared replica and output pairs A
# and B). A name that no netlist holds is fine; a netlist device that no
# group claims stops the run.


def pairs(subcircuits, names):
    return [(subcircuit, name) for subcircuit in subcircuits.split() for name in names.split()]


GROUPS = [
    ("z_masters",        "Z masters",
     pairs("ccii", "MPD MND")),
    ("zp_copies",        "ZP copies",
     pairs("ccii", "MPZP MPZPC MNZP MNZPC")),
    ("zn_copies",        "ZN copies and turn-rounds",
     pairs("ccii", "MPZN MPZNC MNZN MNZNC MNC1 MNCC MPC1 MPC2 MPCC MNC2")),
    ("rect_splitters",   "rectifier splitters",
     pairs("rect_pos rect_neg", "MNA MPA MNB MPB")),
    ("rect_mirrors",     "rectifier output mirrors",
     pairs("rect_pos", "MPK MPO") + pairs("rect_neg", "MNK MNO MNOC")),
    ("transres_replica", "transresistor replica followers and sources",
     pairs("transres", "MN1 MP1 MNB MPB")),
    ("transres_outputs", "transresistor output pairs and drain diodes",
     pairs("transres", "MN2 MP2 MPD MND MN2A MP2A MPDA MNDA MN2B MP2B MPDB MNDB")),
    ("ccii_followers",   "conveyor followers and sources",
     pairs("ccii", "MN1 MP1 MNB MPB")),
    ("ccii_outputs",     "conveyor output pairs",
     pairs("ccii", "MN2 MP2")),
    ("bias",             "bias",
     pairs("bias", "*")),
    ("mux",              "mux",
     pairs("tgmux", "*")),
    ("lshift",           "level shifters",
     pairs("lshift", "*")),
]

# Each entry is the figure, its column in the tables, and its unit.
FIGURES = [
    ("rect_1m.gain_error_pct", "Gain error",        "%"),
    ("rect_1m.asymmetry_pct",  "Asymmetry",         "%"),
    ("rect_zero.output_mv",    "Zero-input output", "mV"),
]

# Records in the order of the document, each with its section title
RECORDS_ORDER = [
    ("first_design",  "First design"),
    ("second_design", "Second design"),
]

OPERATING_POINT = "doc/operating_point.rst"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def split_comment(line):
    """(code, comment) of one netlist line, the comment taking the spaces ahead of its $ or ;."""
    match = re.search(r"(^|\s)[$;]", line)
    if not match:
        return line, ""
    start = match.start()
    while start > 0 and line[start - 1].isspace():
        start -= 1
    return line[:start], line[start:]


def statements(lines):
    """[(first, last)] line indices of each statement, continuation lines joined.

    Comment lines and blank lines between a statement and its continuation
    are skipped, as ngspice does.
    """
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise RecordError(f"line {index + 1}: a continuation line with no statement ahead of it")
            found[-1] = (found[-1][0], index)
        else:
            found.append((index, index))
    return found


def mos_devices(text, path="netlist"):
    """[(subcircuit, name, first, last)] of every sg13_hv MOS instance of a netlist.

    The name drops the X of the instance, and the subcircuit is None for a
    device at the top level.
    """
    lines = text.splitlines()
    stack, devices = [], []
    for first, last in statements(lines):
        tokens = []
        for index in range(first, last + 1):
            code = split_comment(lines[index])[0].strip()
            if code.startswith("+"):
                code = code[1:]
            if not code.startswith("*"):
                tokens += code.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise RecordError(f"{path}:{first + 1}: .subckt without a name")
            stack.append(tokens[1].lower())
        elif keyword == ".ends":
            if not stack:
                raise RecordError(f"{path}:{first + 1}: .ends outside a subcircuit")
            stack.pop()
        elif keyword.startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            model = positional[-1].lower()
            if model in MOS_MODELS:
                devices.append((stack[-1] if stack else None, tokens[0][1:].upper(), first, last))
            elif re.fullmatch(r"sg13_\w*(nmos|pmos)\w*", model):
                raise RecordError(f"{path}:{first + 1}: {tokens[0]} is a {model}, which the groups do not cover")
    if stack:
        raise RecordError(f"{path}: subcircuit {stack[-1]} has no .ends")
    return devices


def mismatch_off(line):
    """One netlist line with mm_ok=0 added ahead of its comment."""
    code, comment = split_comment(line)
    if re.search(r"(^|\s)mm_ok\s*=", code, re.IGNORECASE):
        raise RecordError(f"{line.strip()!r} sets mm_ok already")
    return code.rstrip() + " mm_ok=0" + comment


def switch_off(text, keep, path="netlist"):
    """The netlist with mm_ok=0 on every MOS for which keep(subcircuit, name) is false."""
    lines = text.splitlines()
    for subcircuit, name, first, last in mos_devices(text, path):
        if not keep(subcircuit, name):
            for index in range(first, last + 1):
                if re.search(r"(^|\s)mm_ok\s*=", split_comment(lines[index])[0], re.IGNORECASE):
                    raise RecordError(f"{path}:{index + 1}: {name} sets mm_ok already")
            lines[last] = mismatch_off(lines[last])
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# ------------------------------------------------------------------------------
# Group assignment
# ------------------------------------------------------------------------------

def claims(entries, subcircuit, name):
    return any(subcircuit == claimed.lower() and (wanted == "*" or name == wanted.upper())
               for claimed, wanted in entries)


def assign(devices, groups=GROUPS):
    """{(subcircuit, name): group folder}. Every device must fall in exactly one group."""
    seen = {}
    for folder, _, entries in groups:
        for entry in entries:
            if entry in seen:
                raise RecordError(f"{entry[0]} {entry[1]} is listed in {seen[entry]} and in {folder}")
            seen[entry] = folder
    owner, problems = {}, []
    for subcircuit, name in devices:
        where = [folder for folder, _, entries in groups if subcircuit is not None and claims(entries, subcircuit, name)]
        if len(where) != 1:
            inside = f"{subcircuit} {name}" if subcircuit else f"{name} at the top level"
            problems.append(f"{inside} is in {' and '.join(where) if where else 'no group'}")
        elif (subcircuit, name) in owner:
            problems.append(f"{subcircuit} {name} appears twice")
        else:
            owner[(subcircuit, name)] = where[0]
    if problems:
        raise RecordError("the device groups do not hold every device once: " + "; ".join(problems))
    return owner


def netlist_devices(ip):
    """{file name: [(subcircuit, name)]} over ip/*.spice."""
    files = sorted(pathlib.Path(ip).glob("*.spice"))
    if not files:
        raise RecordError(f"{ip}: no netlist")
    return {path.name: [(subcircuit, name) for subcircuit, name, _, _ in mos_devices(path.read_text(), path)]
            for path in files}


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def rss(sigmas):
    """Root sum of squares."""
    sigmas = list(sigmas)
    if not sigmas or not all(math.isfinite(sigma) and sigma >= 0 for sigma in sigmas):
        raise RecordError(f"a root sum of squares needs finite, non-negative values, got {sigmas}")
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def summary(values):
    """{run: {figure: (mean, sigma, count)}} from {run: {figure: {sample: value}}}."""
    found = {}
    for run, figures in values.items():
        found[run] = {}
        for figure, _, _ in FIGURES:
            numbers = list(figures.get(figure, {}).values())
            if len(numbers) < 2:
                raise RecordError(f"{run}: {figure} has {len(numbers)} values, so it has no spread")
            mean, sigma = spread(numbers)
            found[run][figure] = (mean, sigma, len(numbers))
    return found


# ------------------------------------------------------------------------------
# Data record
# ------------------------------------------------------------------------------

COLUMNS = ["run", "figure", "sample", "value", "miss"]
HEADER_KEYS = ("label", "commit", "samples", "command", "bench_command")


def write_record(path, header, groups, values, misses, samples):
    """header: {key: text}; groups: [(name, [device])]; values and misses: {run: {figure: {sample: ...}}}."""
    lines = [f"# {key} = {header[key]}" for key in HEADER_KEYS]
    lines += [f"# group = {name}: {' '.join(devices)}" for name, devices in groups]
    lines.append("# written by tools/budget.py run")
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for run in values:
            for figure, _, _ in FIGURES:
                for sample in range(1, samples + 1):
                    value = values[run].get(figure, {}).get(sample)
                    miss = misses.get(run, {}).get(figure, {}).get(sample, "")
                    if value is None and not miss:
                        miss = "no value"
                    writer.writerow([run, figure, sample, "" if value is None else f"{value:.6g}", miss])


def read_record(path):
    """(header, groups, values, misses) of a data record; anything garbled fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header, groups, body = {}, [], []
    for number, line in enumerate(lines, 1):
        if not line.startswith("#"):
            body.append(line)
            continue
        if line == "# written by tools/budget.py run":
            continue
        key, separator, text = line[2:].partition(" = ")
        if not separator or not text:
            raise RecordError(f"{path}:{number}: {line!r} is not '# key = value'")
        if key == "group":
            name, separator, devices = text.partition(": ")
            if not separator or not devices.split():
                raise RecordError(f"{path}:{number}: {line!r} names no devices")
            groups.append((name, devices.split()))
        elif key in HEADER_KEYS and key not in header:
            header[key] = text
        else:
            raise RecordError(f"{path}:{number}: unknown or repeated key {key!r}")
    if missing := [key for key in HEADER_KEYS if key not in header]:
        raise RecordError(f"{path}: no {', '.join(missing)} in the header")
    if not re.fullmatch(r"\d+", header["samples"]) or int(header["samples"]) < 2:
        raise RecordError(f"{path}: samples = {header['samples']!r} is not a count of two or more")
    samples = int(header["samples"])

    rows = list(csv.reader(body))
    if not rows or rows[0] != COLUMNS:
        raise RecordError(f"{path}: the columns are not {','.join(COLUMNS)}")
    values, misses, seen = {}, {}, set()
    figures = [figure for figure, _, _ in FIGURES]
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise RecordError(f"{path}: {','.join(row)!r} has {len(row)} fields")
        run, figure, sample, value, miss = row
        if figure not in figures or not re.fullmatch(r"\d+", sample) or not 1 <= int(sample) <= samples:
            raise RecordError(f"{path}: {','.join(row)!r} names no known figure and sample")
        key = (run, figure, int(sample))
        if key in seen:
            raise RecordError(f"{path}: {run}, {figure}, sample {sample} appears twice")
        seen.add(key)
        values.setdefault(run, {}).setdefault(figure, {})
        if value:
            try:
                number = float(value)
            except ValueError:
                raise RecordError(f"{path}: {value!r} is not a number") from None
            if not math.isfinite(number) or miss:
                raise RecordError(f"{path}: {','.join(row)!r} is not a finite value without a miss")
            values[run][figure][int(sample)] = number
        elif miss:
            misses.setdefault(run, {}).setdefault(figure, {})[int(sample)] = miss
        else:
            raise RecordError(f"{path}: {','.join(row)!r} holds neither a value nor a miss")
    if EVERY not in values:
        raise RecordError(f"{path}: no run with {EVERY} mismatched")
    for run in values:
        for figure in figures:
            for sample in range(1, samples + 1):
                if (run, figure, sample) not in seen:
                    raise RecordError(f"{path}: {run}, {figure} has no row for sample {sample}")
    names = [name for name, _ in groups]
    if sorted(names) != sorted(run for run in values if run != EVERY):
        raise RecordError(f"{path}: the groups of the header are not the runs of the body")
    return header, groups, values, misses


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value, digits=2):
    return f"{value:.{digits}f}"


def record_section(index, words, header, groups, values, misses):
    found = summary(values)
    group_names = [name for name, _ in groups]
    lines = section(f"{index} {words}")
    lines += [
        f"This record was run on commit {header['commit']} with {header['samples']} samples a bench by::",
        "",
        f"    {header['command']}",
        "",
        "which runs each bench in the copy of each group by::",
        "",
        f"    {header['bench_command']}",
        "",
        "The table gives the sample standard deviation of each figure with only",
        "the devices of one group mismatched, then the root sum of squares of",
        "the groups beside the run with every device mismatched, and that run's",
        "mean. Devices are counted once in each subcircuit, whatever the number",
        "of its instances.",
        "",
    ]
    header_row = ["Group", "Devices", *(f"{words} σ ({unit})" for _, words, unit in FIGURES)]
    rows = []
    for name, devices in groups:
        rows.append([name, len(devices), *(number(found[name][figure][1]) for figure, _, _ in FIGURES)])
    rows.append(["root sum of squares of the groups", "",
                 *(number(rss(found[name][figure][1] for name in group_names)) for figure, _, _ in FIGURES)])
    rows.append([EVERY, sum(len(devices) for _, devices in groups),
                 *(number(found[EVERY][figure][1]) for figure, _, _ in FIGURES)])
    rows.append([f"{EVERY}, mean", "", *(number(found[EVERY][figure][0]) for figure, _, _ in FIGURES)])
    lines += table(header_row, rows)

    listed = [f"{run}, {figure}, sample {sample}: {text}"
              for run in values for figure, _, _ in FIGURES
              for sample, text in sorted(misses.get(run, {}).get(figure, {}).items())]
    if listed:
        lines += ["These samples gave no value and are left out of the spread.", ""]
        lines += [f"- {text}" for text in listed] + [""]
    else:
        lines += ["Every sample of every run gave a value.", ""]

    lines += ["The groups held these devices, each named by its subcircuit and instance.", ""]
    lines += table(["Group", "Devices"], [[name, " ".join(devices)] for name, devices in groups])
    return lines


def document(records, operating_point=None):
    """records: [(label words, header, groups, values, misses)] in order."""
    lines = banner("mismatch_budget.rst", "mismatch spread of mairect by device group")
    lines += title("mairect mismatch budget")
    lines += [
        "This file is generated by ``make mismatch-budget`` through tools/budget.py",
        "from the data records doc/records/budget_*.csv. Do not edit it by hand.",
        "",
        "Each record splits the spread of rect_1m and rect_zero under mismatch at",
        "the typical corner (tt, 3.3 V, 27 C) by groups of devices, on the",
        "schematic. For one group, every sg13_hv MOS of the netlists outside it",
        "gets the kit's instance parameter mm_ok=0, which switches its mismatch",
        "off, and both benches run with signoff's fixed seeds in a copy of the",
        "sources under build/budget. One more run has every device mismatched.",
        "",
        "The gain error is the rectified mean over whole carrier periods against",
        "(2/π) Vpeak at 1 MHz and 100 mV peak. The asymmetry is half the error of",
        "the positive half-cycle minus that of the negative one, so the worse",
        "half-cycle error is the gain error plus or minus the asymmetry's",
        "magnitude. The zero-input output is the differential output with both",
        "inputs at VCM. No sign-off row judges these figures.",
        "",
        "Note that ngspice takes no random draw for a parameter whose agauss",
        "sigma is zero, which is how mm_ok=0 acts. The devices after a switched",
        "device therefore receive other draws than in the run with every device",
        "mismatched, so each run is an independent set of samples. A σ from 30",
        "samples is known to about ±13 %, and the root sum of squares meets the",
        "total only to within that.",
        "",
    ]
    index = 1
    if operating_point is not None:
        lines += section(f"{index} Operating point")
        lines += ["This section is the hand-written text of doc/operating_point.rst,",
                  "copied verbatim.", ""]
        lines += operating_point.rstrip("\n").splitlines() + [""]
        index += 1
    for words, header, groups, values, misses in records:
        lines += record_section(index, words, header, groups, values, misses)
        index += 1
    return "\n".join(lines).rstrip() + "\n"


def regenerate(records_folder, out, operating_point_path):
    titles = dict(RECORDS_ORDER)
    present = {path.stem.removeprefix("budget_"): path for path in pathlib.Path(records_folder).glob("budget_*.csv")}
    if unknown := sorted(set(present) - set(titles)):
        raise RecordError(f"{records_folder}: records {', '.join(unknown)} are not in RECORDS_ORDER")
    if not present:
        raise RecordError(f"{records_folder}: no budget record")
    records = []
    for label, words in RECORDS_ORDER:
        if label in present:
            header, groups, values, misses = read_record(present[label])
            if header["label"] != label:
                raise RecordError(f"{present[label]}: its header names the label {header['label']}")
            records.append((words, header, groups, values, misses))
    operating_point = pathlib.Path(operating_point_path)
    text = document(records, operating_point.read_text() if operating_point.is_file() else None)
    pathlib.Path(out).write_text(text)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def clean_commit():
    """HEAD, refused while ip/, benches/ or tools/ hold uncommitted changes."""
    changed = git("status", "--porcelain", "--", "ip", "benches", "tools").splitlines()
    if changed:
        raise RecordError(f"the tree has uncommitted changes ({changed[0].strip()}), "
                          "so the record would belong to no commit")
    return git("rev-parse", "--short", "HEAD")


def bench_command(bench, samples, jobs):
    return ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic", "--samples", str(samples),
            "-j", str(jobs), "--out", f"runs/{bench}"]


def make_copy(folder, keep):
    """The sources under folder, with mm_ok=0 on every MOS that keep() refuses."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in SOURCES:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    switched = []
    for path in sorted((folder / "ip").glob("*.spice")):
        text = path.read_text()
        path.write_text(switch_off(text, keep, path))
        switched += [f"{subcircuit} {name}" for subcircuit, name, _, _ in mos_devices(text, path)
                     if not keep(subcircuit, name)]
    (folder / "switched_off.txt").write_text("".join(f"{device}\n" for device in switched))


def run(arguments):
    titles = dict(RECORDS_ORDER)
    if arguments.label not in titles:
        raise RecordError(f"label {arguments.label!r} is not in RECORDS_ORDER ({', '.join(titles)})")
    if arguments.samples < 2:
        raise RecordError("a spread needs two or more samples")
    commit = clean_commit()

    devices = netlist_devices(ROOT / "ip")
    owner = assign([device for found in devices.values() for device in found])
    groups = [(folder, name) for folder, name, _ in GROUPS if folder in owner.values()]
    members = {name: [f"{subcircuit}.{device}" for (subcircuit, device), folder_of in owner.items()
                      if folder_of == folder]
               for folder, name in groups}

    # every copy is made ahead of the first run, so a later edit of the tree
    # cannot reach a run
    work = pathlib.Path(arguments.work)
    runs = [("every", EVERY)] + groups
    for folder, name in runs:
        make_copy(work / folder, lambda subcircuit, device, folder=folder:
                  folder == "every" or owner[(subcircuit, device)] == folder)

    values, misses = {}, {}
    for folder, name in runs:
        copy = work / folder
        for bench in BENCHES:
            print(f"budget: {name}, {bench}, {arguments.samples} samples", flush=True)
            (copy / "runs").mkdir(exist_ok=True)
            with open(copy / "runs" / f"{bench}.log", "w") as log:
                subprocess.run(bench_command(bench, arguments.samples, arguments.jobs), cwd=copy,
                               stdout=log, stderr=subprocess.STDOUT)
        found, failures = collect_samples(copy / "runs", BENCHES, arguments.samples)
        values[name] = {figure: found.get(figure, {}) for figure, _, _ in FIGURES}
        for figure, _, _ in FIGURES:
            bench = figure.split(".")[0]
            for sample in range(1, arguments.samples + 1):
                if sample in values[name][figure]:
                    continue
                reason = next((text.partition(": ")[2] for text in failures
                               if text.startswith(f"{bench} sample {sample}:")), f"{figure} not printed")
                misses.setdefault(name, {}).setdefault(figure, {})[sample] = reason

    summary(values)
    header = {
        "label": arguments.label,
        "commit": commit,
        "samples": str(arguments.samples),
        "command": shlex.join(["python3", "tools/budget.py", *arguments.argv[1:]]),
        "bench_command": shlex.join(bench_command("BENCH", arguments.samples, arguments.jobs)) +
                         ", in build/budget/GROUP",
    }
    records_folder = pathlib.Path(arguments.records)
    records_folder.mkdir(parents=True, exist_ok=True)
    record = records_folder / f"budget_{arguments.label}.csv"
    write_record(record, header, [(name, members[name]) for _, name in groups], values, misses, arguments.samples)
    regenerate(records_folder, arguments.doc, arguments.operating_point)
    count = sum(len(samples) for figures in misses.values() for samples in figures.values())
    print(f"budget: wrote {record} and {arguments.doc}" + f", {count} samples gave no value" * bool(count))
    return 1 if count else 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="budget.py", description=__doc__.split("\n")[0])
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--doc", default="doc/mismatch_budget.rst")
    parser.add_argument("--operating-point", default=OPERATING_POINT)
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("run")
    one.add_argument("--label", required=True)
    one.add_argument("--samples", type=int, default=30)
    one.add_argument("--jobs", type=int, default=4)
    one.add_argument("--work", default="build/budget")
    kinds.add_parser("doc")
    arguments = parser.parse_args(argv[1:])
    arguments.argv = argv
    try:
        if arguments.kind == "run":
            return run(arguments)
        regenerate(arguments.records, arguments.doc, arguments.operating_point)
        print(f"budget: wrote {arguments.doc}")
        return 0
    except RecordError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

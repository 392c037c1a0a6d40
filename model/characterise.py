#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py    fit the model at one corner and check it
# ------------------------------------------------------------------------------
"""Fit the behavioural model at one corner and compare it with the whole circuit.

Usage: python3 model/characterise.py

Run as the command bench `model` of signoff/mairect.toml, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Three ngspice runs are made
in SIGNOFF_DIR: model/transfer.sp and model/carrier.sp on the core at its
ports with the bias block, and benches/rect_1m.sp on the whole circuit.
Figures are printed as `name = value`.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import mairect     # noqa: E402
import rectmeas    # noqa: E402

CELLS = ("bias", "core", "tgmux", "lshift")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VPEAK = 0.1
FREQUENCIES = (5e6, 20e6)
NOISE_BAND = (1e3, 10e6)
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|no such command|singular matrix", re.I | re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def absolute_includes(text, swap):
    """Point every relative .include at the project's root, and swap the files named in swap."""
    def fix(match):
        path = pathlib.Path(match[2].strip("\"'"))
        path = path if path.is_absolute() else ROOT / path
        return f"{match[1]}{swap.get(path, path)}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", fix, text)


def top_level(folder):
    """ip/mairect.spice without its own copies of the listed cells."""
    text = (ROOT / "ip" / "mairect.spice").read_text()
    names = "|".join(CELLS)
    text = re.sub(rf"(?im)^\.include\s+({names})\.spice\s*$", "", text)
    path = folder / "mairect_top.spice"
    path.write_text(text)
    return path


def deck(source, folder, includes, swap=None):
    """A run deck: the source's title, the given includes, then the source."""
    title, _, body = source.read_text().partition("\n")
    text = title + "\n" + "".join(f".include {path}\n" for path in includes) + absolute_includes(body, swap or {})
    path = folder / source.name
    path.write_text(text)
    return path


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"{path.name}: ngspice failed ({reason}); see {log}")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def carrier_mean(path, frequency):
    return rectmeas.period_means(*rectmeas.load_wave(path), frequency)[2]


def noise_figures(path, p):
    frequency, density = rectmeas.load_wave(path)
    low, high = NOISE_BAND
    inside = (frequency >= low) & (frequency <= high)
    total = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))
    at_1m = float(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(density))))
    slope = float(mairect.static(p, 0.051) - mairect.static(p, 0.049)) / 0.002
    return at_1m, at_1m / slope, total


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def characterise(folder, header, netlist):
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS
    top = {ROOT / "ip" / "mairect.spice": top_level(folder)}
    runs = [deck(ROOT / "model" / "transfer.sp", folder, [header, netlist]),
            deck(ROOT / "model" / "carrier.sp", folder, [header, netlist]),
            deck(ROOT / "benches" / "rect_1m.sp", folder, [header, netlist, stdcells], top)]
    for path in runs:
        simulate(path)

    # static transfer and noise
    sweep, vout = rectmeas.load_wave(folder / "transfer.txt")
    fitted, worst_residual = mairect.fit_static(2.0 * sweep, vout)

    # crossover from 5 and 20 MHz
    means = [carrier_mean(folder / f"carrier_{int(f / 1e6)}m.txt", f) for f in FREQUENCIES]
    pole, crossing = mairect.fit_dynamic(fitted, VPEAK, FREQUENCIES, means)
    p = mairect.Parameters(**fitted, pole=pole, crossing=crossing, noise=0.0)
    out_1m, in_1m, out_total = noise_figures(folder / "noise.txt", p)
    p.noise = in_1m

    # the whole circuit at 1 MHz and 100 mV peak, as rect_1m measures it
    whole_mean = carrier_mean(folder / "carrier.txt", 1e6)
    model_mean = mairect.mean(p, VPEAK, 1e6)

    return {
        "error_pct": (model_mean / whole_mean - 1.0) * 100.0,
        "model_mean_mv": model_mean * 1e3,
        "whole_mean_mv": whole_mean * 1e3,
        "gain_pos": p.gain_pos,
        "gain_neg": p.gain_neg,
        "gain_error_pct": (p.gain - 1.0) * 100.0,
        "asymmetry_pct": p.asymmetry * 100.0,
        "curvature_per_v": p.curvature,
        "offset_mv": p.offset * 1e3,
        "standing_mv": p.standing * 1e3,
        "zero_output_mv": p.zero_output * 1e3,
        "static_residual_mv": worst_residual * 1e3,
        "pole_mhz": p.pole / 1e6,
        "crossing_mv_ns": p.crossing * 1e12,
        "core_5m_mv": means[0] * 1e3,
        "core_20m_mv": means[1] * 1e3,
        "drop_5m_db": mairect.drop_db(p, VPEAK, 5e6),
        "noise_in_nv": in_1m * 1e9,
        "noise_out_nv": out_1m * 1e9,
        "noise_out_uv": out_total * 1e6,
    }


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"characterise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = characterise(pathlib.Path(folder), header, netlist)
    except (BenchError, mairect.FitError, rectmeas.MeasureError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

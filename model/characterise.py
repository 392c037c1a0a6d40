#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py    fit the model at one corner and check it
# ------------------------------------------------------------------------------
"""Fit the behavioural model at one corner and compare it and the view with the whole circuit.

Usage: python3 model/characterise.py

Run as the command bench `model` of signoff/mairect.toml, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER. The netlist
holds either the drawn leaves, and ip/mairect.spice is then included without
them, or the macro mairect itself, and ip/mairect.spice is then left out.
model/transfer.sp, model/carrier.sp and benches/rect_1m.sp run on the macro
at its pins in normal mode. benches/rect_1m.sp runs again with the Verilog-A
view (build/mairect.osdi) in place of the macro, with the parameters fitted
here, and at tt once more with the view's own defaults. Figures are printed as
`name = value`.
"""

import hashlib
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import generate_view  # noqa: E402
import mairect        # noqa: E402
import rectmeas       # noqa: E402

CELLS = ("bias", "core", "tgmux", "lshift")
TOP = ROOT / "ip" / "mairect.spice"
VIEW = ROOT / "model" / "mairect.va"
VIEW_MACRO = ROOT / "model" / "view_macro.spice"
OSDI = ROOT / "build" / "mairect.osdi"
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
    """Point every relative .include at the project's root, and swap the files named in swap.

    A file swapped for None is dropped.
    """
    def fix(match):
        path = pathlib.Path(match[2].strip("\"'"))
        path = path if path.is_absolute() else ROOT / path
        path = swap.get(path, path)
        return f"{match[1]}{path}" if path else f"* {match[2]} is defined by the netlist"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", fix, text)


def defines_macro(netlist):
    return re.search(r"(?im)^\s*\.subckt\s+mairect\s", pathlib.Path(netlist).read_text()) is not None


def top_level(folder, netlist):
    """What stands for ip/mairect.spice: nothing, or the file without its own copies of the leaves."""
    if defines_macro(netlist):
        return None
    text = TOP.read_text()
    names = "|".join(CELLS)
    text = re.sub(rf"(?im)^\.include\s+({names})\.spice\s*$", "", text)
    path = folder / "mairect_top.spice"
    path.write_text(text)
    return path


def deck(source, folder, includes, swap=None, preamble=""):
    """A run deck: the source's title, the preamble, the given includes, then the source."""
    title, _, body = source.read_text().partition("\n")
    text = (title + "\n" + preamble + "".join(f".include {path}\n" for path in includes)
            + absolute_includes(body, swap or {}))
    folder.mkdir(exist_ok=True)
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


def output_resistance(path):
    """An output's own resistance from its voltage against a test current, beside the load."""
    current, voltage = rectmeas.load_wave(path)
    loaded = float(np.polyfit(current, voltage, 1)[0])
    if not 0.0 < loaded < generate_view.LOAD:
        raise BenchError(f"{path.name}: the output reads {loaded:g} Ohm beside a {generate_view.LOAD:g} Ohm load")
    return loaded * generate_view.LOAD / (generate_view.LOAD - loaded)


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

def view_mean(folder, header, stdcells, parameters=None):
    """Rectified mean of rect_1m with the Verilog-A view in place of the macro.

    The view's own defaults are used where no parameters are given.
    """
    card = folder / "view_model.spice"
    folder.mkdir(exist_ok=True)
    card.write_text(".model mairect_view mairect_va\n"
                    + "".join(f"+ {name}={value:.9g}\n" for name, value in (parameters or {}).items()))
    path = deck(ROOT / "benches" / "rect_1m.sp", folder, [header, stdcells, card], {TOP: VIEW_MACRO},
                f".control\npre_osdi {OSDI}\n.endc\n")
    simulate(path)
    return carrier_mean(folder / "carrier.txt", 1e6)


def characterise(folder, header, netlist, corner):
    # The make rule stamps the view's hash beside it. A hash survives the copy
    # of the project that a planted fault runs in, which an mtime may not.
    stamp = OSDI.with_name(OSDI.name + ".sha256")
    if not OSDI.is_file() or not stamp.is_file():
        raise BenchError(f"{OSDI} or its stamp is missing: make build/mairect.osdi compiles the view")
    if stamp.read_text().split()[:1] != [hashlib.sha256(VIEW.read_bytes()).hexdigest()]:
        raise BenchError(f"{OSDI} was compiled from another {VIEW.name}: make build/mairect.osdi compiles it again")

    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS
    cells = [header, netlist, stdcells]
    top = {TOP: top_level(folder, netlist)}
    runs = [deck(ROOT / "model" / "transfer.sp", folder, cells, top),
            deck(ROOT / "model" / "carrier.sp", folder, cells, top),
            deck(ROOT / "benches" / "rect_1m.sp", folder, cells, top)]
    for path in runs:
        simulate(path)

    # static transfer, output level and resistance
    sweep, vout = rectmeas.load_wave(folder / "transfer.txt")
    fitted, worst_residual = mairect.fit_static(2.0 * sweep, vout)
    sweep, common = rectmeas.load_wave(folder / "common.txt")
    output_cm = float(np.interp(0.0, sweep, common))
    resistance = (output_resistance(folder / "load_outp.txt") + output_resistance(folder / "load_outn.txt")) / 2.0

    # crossover from 5 and 20 MHz
    means = [carrier_mean(folder / f"carrier_{int(f / 1e6)}m.txt", f) for f in FREQUENCIES]
    pole, crossing = mairect.fit_dynamic(fitted, VPEAK, FREQUENCIES, means)
    p = mairect.Parameters(**fitted, pole=pole, crossing=crossing, noise=0.0)
    out_1m, in_1m, out_total = noise_figures(folder / "noise.txt", p)
    p.noise = in_1m

    # the whole circuit at 1 MHz and 100 mV peak, as rect_1m measures it
    whole_mean = carrier_mean(folder / "carrier.txt", 1e6)
    model_mean = mairect.mean(p, VPEAK, 1e6)

    figures = {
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
        "mean_5m_mv": means[0] * 1e3,
        "mean_20m_mv": means[1] * 1e3,
        "drop_5m_db": mairect.drop_db(p, VPEAK, 5e6),
        "noise_in_nv": in_1m * 1e9,
        "noise_out_nv": out_1m * 1e9,
        "noise_out_uv": out_total * 1e6,
        "output_cm_mv": output_cm * 1e3,
        "output_kohm": resistance / 1e3,
    }

    # the view beside the transistors, fitted here and, at tt, as shipped
    fitted_mean = view_mean(folder / "view_fitted", header, stdcells, generate_view.view_parameters(figures))
    figures["va_fitted_mean_mv"] = fitted_mean * 1e3
    figures["va_fitted_error_pct"] = (fitted_mean / whole_mean - 1.0) * 100.0
    figures["va_error_pct"] = figures["va_fitted_error_pct"]
    if corner == "tt":
        default_mean = view_mean(folder / "view_default", header, stdcells)
        figures["va_default_mean_mv"] = default_mean * 1e3
        figures["va_default_error_pct"] = (default_mean / whole_mean - 1.0) * 100.0
        figures["va_error_pct"] = rectmeas.worse(figures["va_fitted_error_pct"], figures["va_default_error_pct"])
    return figures


def main():
    try:
        header, netlist, folder, corner = (os.environ[name] for name in
                                           ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"))
    except KeyError as missing:
        print(f"characterise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = characterise(pathlib.Path(folder), header, netlist, corner)
    except (BenchError, mairect.FitError, rectmeas.MeasureError, generate_view.GeneratorError, OSError,
            ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

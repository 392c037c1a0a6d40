#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# generate_view.py    write the Verilog-A view from the model's records
# ------------------------------------------------------------------------------
"""Write model/mairect.va with the typical corner's fit as its defaults.

Usage: python3 model/generate_view.py RECORDS [--out FILE] [--source TEXT]

RECORDS is a records table (doc/records/figures.csv, as tools/datasheet.py
collect writes it) or a signoff folder whose spec/model/tt/command.log holds
the model bench's figures. Only the model bench's figures at tt are read.
--source names the run in the file's head, in place of the table's own first
line or the folder's path.
"""

import argparse
import csv
import pathlib
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools")]

from records import RecordError, read_figures  # noqa: E402

CORNER = "tt"

# The model bench takes its figures with 1 MOhm from each output to VCM, as
# every bench does. The view drives each output through output_resistance, so
# whatever is read at the output is scaled up to its open-circuit value.
LOAD = 1e6

# ------------------------------------------------------------------------------
# Parameters of the view
# ------------------------------------------------------------------------------
# name, figure, scale to SI, read at the output, range, description
PARAMETERS = (
    ("gain_pos",          "gain_pos",        1.0,   True,  "from (0:inf)", "G+, V/V"),
    ("gain_neg",          "gain_neg",        1.0,   True,  "from (0:inf)", "G-, V/V"),
    ("curvature",         "curvature_per_v", 1.0,   True,  "",             "c, 1/V"),
    ("offset",            "offset_mv",       1e-3,  False, "",             "vos, V at the input"),
    ("standing",          "standing_mv",     1e-3,  False, "from (0:inf)", "Vs, V at the input"),
    ("pole",              "pole_mhz",        1e6,   False, "from (0:inf)", "fz, Hz, two equal poles"),
    ("crossing",          "crossing_mv_ns",  1e-12, True,  "from [0:inf)", "Q, V s at each zero crossing"),
    ("noise",             "noise_in_nv",     1e-9,  False, "from [0:inf)", "en, V/sqrt(Hz) at the input"),
    ("output_offset",     "output_cm_mv",    1e-3,  True,  "",             "output common mode above VCM, V"),
    ("output_resistance", "output_kohm",     1e3,   False, "from (0:inf)", "each output, Ohm"),
)

FIGURES = tuple(figure for _, figure, *_ in PARAMETERS)


class GeneratorError(Exception):
    pass


def view_parameters(figures):
    """{parameter: value in SI} of the view from the model bench's figures at one corner."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise GeneratorError(f"the model figures lack {', '.join(missing)}")
    open_circuit = 1.0 + figures["output_kohm"] * 1e3 / LOAD
    return {name: figures[figure] * scale * (open_circuit if at_output else 1.0)
            for name, figure, scale, at_output, *_ in PARAMETERS}


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def table_figures(path):
    """(source, {figure: value}) of the model bench at tt in a records table."""
    lines = path.read_text().splitlines()
    source = str(path)
    if lines and lines[0].startswith("#"):
        source = lines.pop(0).lstrip("# ").split(", written by")[0]
    figures = {}
    for row in csv.DictReader(lines):
        if None in row.values() or None in row:
            raise GeneratorError(f"{path}: a row is not bench,where,figure,value ({row})")
        if row["bench"] == "model" and row["where"] == CORNER:
            try:
                figures[row["figure"]] = float(row["value"])
            except ValueError:
                raise GeneratorError(f"{path}: model.{row['figure']} is not a number ({row['value']!r})") from None
    return source, figures


def folder_figures(path):
    """(source, {figure: value}) from the model bench's log at tt in a signoff folder."""
    log = path / "spec" / "model" / CORNER / "command.log"
    try:
        return str(path), read_figures(log)
    except RecordError as error:
        raise GeneratorError(str(error)) from None


def read_source(path):
    path = pathlib.Path(path)
    if path.is_dir():
        source, figures = folder_figures(path)
    elif path.is_file():
        source, figures = table_figures(path)
    else:
        raise GeneratorError(f"{path}: missing")
    if not figures:
        raise GeneratorError(f"{path}: no model figure at {CORNER}")
    return source, figures


# ------------------------------------------------------------------------------
# Verilog-A text
# ------------------------------------------------------------------------------

TEMPLATE = """\
// ------------------------------------------------------------------------------
// mairect.va    Verilog-A view of the mairect rectifier
// ------------------------------------------------------------------------------
{head}
//
// Module mairect_va, compiled by OpenVAF. In ngspice:
//
//     .control
//     pre_osdi mairect.osdi
//     .endc
//     .model mairect_typ mairect_va
//     NRECT  inp inn vcm outp outn vdd vss  mairect_typ
//
// The view is the macro in normal mode, with SEL_NORM asserted, and draws no
// supply current. Gains, curvature, crossing loss and output offset are
// open-circuit values, because each output is driven through
// output_resistance.

`include "disciplines.vams"
`include "constants.vams"

// Time constant of the crossing state
`define CROSSING_TIME 1e-9

module mairect_va(INP, INN, VCM, OUTP, OUTN, VDD, VSS);
    inout INP, INN, VCM, OUTP, OUTN, VDD, VSS;
    electrical INP, INN, VCM, OUTP, OUTN, VDD, VSS;
    electrical first, second, state;

    // --------------------------------------------------------------------------
    // Parameters, typical corner
    // --------------------------------------------------------------------------
{parameters}

    real tau, u, magnitude, y, phase, loss, half;

    analog begin
        tau = 1.0 / (2.0 * `M_PI * pole);

        // input noise and two equal poles
        I(first, VSS)  <+ V(first, VSS) - V(INP, INN) + white_noise(noise * noise, "input");
        I(first, VSS)  <+ ddt(tau * V(first, VSS));
        I(second, VSS) <+ V(second, VSS) - V(first, VSS);
        I(second, VSS) <+ ddt(tau * V(second, VSS));

        // rectifier
        // gain_pos and gain_neg hold once |u| exceeds standing. Blending them
        // through zero leaves no step in the output for Newton to meet.
        u         = V(second, VSS) + offset;
        magnitude = sqrt(u * u + standing * standing);
        y         = 0.5 * (gain_pos + gain_neg) * magnitude + 0.5 * (gain_pos - gain_neg) * u
                    + curvature * magnitude * magnitude;

        // crossing loss
        // The state swings by 2a^2/(a^2 + Vs^2) each half-period, so Q/2 times its |rate| removes 2fQa^2/(a^2 + Vs^2).
        // It follows phase over CROSSING_TIME so that the step control resolves
        // each loss. A pulse narrower than the time step would be skipped.
        phase = u * abs(u) / (magnitude * magnitude);
        I(state, VSS) <+ V(state, VSS) - phase;
        I(state, VSS) <+ ddt(`CROSSING_TIME * V(state, VSS));
        loss = 0.5 * crossing * abs(phase - V(state, VSS)) / `CROSSING_TIME;

        // outputs about VCM
        half = 0.5 * (y - loss);
        I(OUTP, VSS) <+ (V(OUTP, VCM) - output_offset - half) / output_resistance;
        I(OUTN, VSS) <+ (V(OUTN, VCM) - output_offset + half) / output_resistance;
    end
endmodule
"""


def render(values, source):
    rows = []
    for name, _, _, _, bounds, description in PARAMETERS:
        rows.append((f"parameter real {name}", f"= {values[name]:.6g}", f"{bounds};", f"// {description}"))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    parameters = "\n".join("    " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[3]
                           for row in rows)
    head = textwrap.fill(f"Generated by model/generate_view.py from the model figures at {CORNER} of the "
                         f"{source}. Edit the generator and run make view, never this file.",
                         width=80, initial_indent="// ", subsequent_indent="// ")
    return TEMPLATE.format(head=head, parameters=parameters)


def generate(records, out, source=None):
    found, figures = read_source(records)
    text = render(view_parameters(figures), source or found)
    pathlib.Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records")
    parser.add_argument("--out", default=str(ROOT / "model" / "mairect.va"))
    parser.add_argument("--source")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.records, arguments.out, arguments.source)
    except (GeneratorError, OSError) as error:
        print(f"generate_view: {error}", file=sys.stderr)
        return 1
    print(f"generate_view: {arguments.out} from the model figures at {CORNER} of {arguments.records}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

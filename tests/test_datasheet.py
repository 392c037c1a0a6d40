# ------------------------------------------------------------------------------
# test_datasheet.py    records and plots of the datasheet
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import datasheet  # noqa: E402
from records import RecordError  # noqa: E402

MODEL = {"gain_pos": 0.99, "gain_neg": 0.99, "curvature_per_v": -0.05, "offset_mv": 0.0,
         "standing_mv": 2.2, "pole_mhz": 33.0, "crossing_mv_ns": 29.0, "noise_in_nv": 36.0}


def fake_run(root):
    """A finished run folder inside a clean git clone."""
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    (root / ".gitignore").write_text("build/\n")
    subprocess.run(["git", "-C", str(root), "add", "."], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                    "commit", "-qm", "start"], check=True)
    spec = root / "build" / "signoff" / "mairect" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ngain_error,tt,-1.36,%,schematic\n")
    for corner in datasheet.CORNERS:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in MODEL.items()))
        folder = spec / "rect_lin" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("deviation_pct = 0.1\n" + "".join(
            f"mean_{a}mv_mv = {0.63 * a}\n" for a in datasheet.AMPLITUDES_MV))
        folder = spec / "rect_bw" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("drop_5m_db = 0.2\ndrop_20m_db = 2.9\n")
        for sample in range(1, 6):
            folder = spec / "rect_zero" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"output_mv = {sample}\n")
    return spec.parent


def test_collect_then_plot(tmp_path):
    run = fake_run(tmp_path / "clone")
    records = tmp_path / "records"
    datasheet.main(["datasheet.py", "collect", str(run), "--out", str(records)])
    name, table = datasheet.read_records(records)
    assert name.startswith("signoff run of commit ")
    assert table[("rect_zero", "tt_sample_3", "output_mv")] == 3
    assert datasheet.main(["datasheet.py", "plots", str(records), "--out", str(tmp_path)]) == 0
    for file in ("transfer.png", "frequency.png", "zero_mismatch.png"):
        assert (tmp_path / file).stat().st_size > 1000


def test_collect_refuses_a_changed_clone(tmp_path):
    run = fake_run(tmp_path / "clone")
    (tmp_path / "clone" / "stray.txt").write_text("not committed\n")
    with pytest.raises(RecordError):
        datasheet.run_name(run)


def test_records_without_a_run_line_fail(tmp_path):
    (tmp_path / "figures.csv").write_text("bench,where,figure,value\n")
    with pytest.raises(RecordError):
        datasheet.read_records(tmp_path)


def test_missing_model_parameter_fails(tmp_path):
    table = {("model", "tt", name): value for name, value in MODEL.items() if name != "pole_mhz"}
    with pytest.raises(RecordError):
        datasheet.model_at(table, "tt")


# ------------------------------------------------------------------------------
# pin-table
# ------------------------------------------------------------------------------

PINS = {"common_zero_mv": 52.81, "common_100mv_mv": 52.96, "rout_outp_ohm": 1581.5, "rout_outn_ohm": 1581.4,
        "cin_inp_ff": 75.85, "cin_inn_ff": 75.84, "overload_peak_mv": 627.6, "overload_bound": 0,
        "idd_idle_ua": 414.4, "idd_5mhz_ua": 555.5, "iddd_idle_ua": 1.14e-7, "iddd_5mhz_ua": 1.14e-7}


def pin_records(folder, corners=datasheet.CORNERS, changes=None):
    rows = ["# signoff run of commit 0123abc, written by tools/datasheet.py collect", "bench,where,figure,value"]
    for corner in corners:
        figures = {**PINS, **(changes or {}).get(corner, {})}
        rows += [f"pins,{corner},{name},{value}" for name, value in figures.items()]
    (folder / "figures.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_pin_table_prints_every_figure_at_every_corner(tmp_path, capsys):
    assert datasheet.main(["datasheet.py", "pin-table", str(pin_records(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ".. list-table:: Pin figures, signoff run of commit 0123abc"
    rows = [index for index, line in enumerate(lines) if line.startswith("   * - ")]
    assert len(rows) == 1 + len(datasheet.PIN_ROWS)
    for start in rows:
        assert len([line for line in lines[start + 1:start + 6] if line.startswith("     - ")]) == 5
    text = "\n".join(lines)
    assert "     - 52.8\n     - 52.8\n" in text
    assert "     - 1582\n" in text and "     - 628\n" in text
    assert "     - 0.114\n" in text


def test_pin_table_names_an_overload_bound(tmp_path):
    changes = {"ss_cold": {"overload_peak_mv": 100, "overload_bound": -1},
               "ff_hot": {"overload_peak_mv": 1000, "overload_bound": 1}}
    name, table = datasheet.read_records(pin_records(tmp_path, changes=changes))
    text = datasheet.pin_table(name, table)
    assert "     - 100 or less\n" in text
    assert "     - above 1000\n" in text


def test_pin_table_without_a_corner_fails(tmp_path):
    records = pin_records(tmp_path, corners=("tt", "ss_cold", "ss_hot"))
    assert datasheet.main(["datasheet.py", "pin-table", str(records)]) == 1


def test_pin_table_with_an_unknown_bound_fails(tmp_path):
    name, table = datasheet.read_records(pin_records(tmp_path, changes={"tt": {"overload_bound": 2}}))
    with pytest.raises(RecordError):
        datasheet.pin_table(name, table)

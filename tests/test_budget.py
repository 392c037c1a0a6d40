# ------------------------------------------------------------------------------
# test_budget.py    known answers for the mismatch budget
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402
from records import RecordError  # noqa: E402

NETLIST = """* ------------------------------------------------------------------------------
* pair.spice    two cells for the tests
* ------------------------------------------------------------------------------
.subckt pair VDD VSS A B
XMN1   A    B    VSS  VSS  sg13_hv_nmos w=2u l=1u ng=1   $ input, w=9u in the comment
XMP1   A    B    VDD  VDD  sg13_hv_pmos w=4u l=1u ng=1
XMN2   B    A    VSS  VSS  sg13_hv_nmos
* sizes on the next line
+ w=2u l=1u ng=2 ; tail comment
XCL    A    VSS  cparasitic c=1f
.ends pair
.subckt other VDD VSS A
XMQ    A    A    VSS  VSS  sg13_hv_nmos w=1u l=1u
.ends other
"""

GROUPS = [
    ("inputs", "inputs", [("pair", "MN1"), ("pair", "MP1"), ("pair", "MNX")]),
    ("second", "second", [("pair", "MN2")]),
    ("rest", "rest", [("other", "*")]),
]


# ------------------------------------------------------------------------------
# Netlists and groups
# ------------------------------------------------------------------------------

def test_mos_devices_known_answer():
    found = [(subcircuit, name) for subcircuit, name, _, _ in budget.mos_devices(NETLIST)]
    assert found == [("pair", "MN1"), ("pair", "MP1"), ("pair", "MN2"), ("other", "MQ")]


def test_assign_known_answer():
    devices = [(subcircuit, name) for subcircuit, name, _, _ in budget.mos_devices(NETLIST)]
    assert budget.assign(devices, GROUPS) == {("pair", "MN1"): "inputs", ("pair", "MP1"): "inputs",
                                              ("pair", "MN2"): "second", ("other", "MQ"): "rest"}


def test_device_in_no_group_fails():
    with pytest.raises(RecordError, match="pair MN3 is in no group"):
        budget.assign([("pair", "MN1"), ("pair", "MN3")], GROUPS)


def test_device_in_two_groups_fails():
    groups = GROUPS + [("again", "again", [("other", "MQ")])]
    with pytest.raises(RecordError, match="other MQ is in rest and again"):
        budget.assign([("other", "MQ")], groups)


def test_device_at_top_level_fails():
    with pytest.raises(RecordError, match="at the top level"):
        budget.assign([(None, "MN1")], GROUPS)


def test_project_netlists_fall_in_one_group_each():
    owner = budget.assign([device for found in budget.netlist_devices(ROOT / "ip").values() for device in found])
    assert owner[("ccii", "MPD")] == "z_masters"
    assert owner[("transres", "MN1")] == "transres_replica"
    assert owner[("ccii", "MN1")] == "ccii_followers"


def test_unknown_mos_model_fails():
    with pytest.raises(RecordError, match="sg13_lv_nmos"):
        budget.mos_devices(".subckt a X\nXM1 X X 0 0 sg13_lv_nmos w=1u l=1u\n.ends a\n")


def test_missing_ends_fails():
    with pytest.raises(RecordError):
        budget.mos_devices(".subckt a X\nXM1 X X 0 0 sg13_hv_nmos w=1u l=1u\n")


# ------------------------------------------------------------------------------
# mm_ok rewriting
# ------------------------------------------------------------------------------

def test_mismatch_off_keeps_the_dollar_comment():
    line = "XMN1   A    B    VSS  VSS  sg13_hv_nmos w=2u l=1u ng=1   $ input, w=9u in the comment"
    assert budget.mismatch_off(line) == \
        "XMN1   A    B    VSS  VSS  sg13_hv_nmos w=2u l=1u ng=1 mm_ok=0   $ input, w=9u in the comment"


def test_mismatch_off_without_comment():
    assert budget.mismatch_off("XMP1 A B VDD VDD sg13_hv_pmos w=4u l=1u") == \
        "XMP1 A B VDD VDD sg13_hv_pmos w=4u l=1u mm_ok=0"


def test_switch_off_marks_the_last_continuation_line():
    lines = budget.switch_off(NETLIST, lambda subcircuit, name: name == "MN1").splitlines()
    assert "mm_ok" not in lines[4]
    assert lines[5].endswith("sg13_hv_pmos w=4u l=1u ng=1 mm_ok=0")
    assert lines[6].endswith("sg13_hv_nmos")
    assert lines[8] == "+ w=2u l=1u ng=2 mm_ok=0 ; tail comment"
    assert lines[12].endswith("mm_ok=0")
    assert sum("mm_ok=0" in line for line in lines) == 3


def test_switch_off_keeps_every_device_when_asked():
    assert budget.switch_off(NETLIST, lambda subcircuit, name: True) == NETLIST


def test_switch_off_refuses_a_device_that_sets_mm_ok():
    with pytest.raises(RecordError, match="mm_ok"):
        budget.switch_off(".subckt a X\nXM1 X X 0 0 sg13_hv_nmos w=1u mm_ok=1\n.ends a\n", lambda *_: False)


def test_continuation_without_statement_fails():
    with pytest.raises(RecordError):
        budget.mos_devices("+ w=1u\n")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_rss_known_answer():
    assert budget.rss([3.0, 4.0]) == pytest.approx(5.0, rel=1e-12)
    assert budget.rss([1.0, 2.0, 2.0]) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("sigmas", [[], [1.0, math.nan], [-1.0]])
def test_rss_of_bad_values_fails(sigmas):
    with pytest.raises(RecordError):
        budget.rss(sigmas)


def values_of(runs, gain, asymmetry, zero):
    return {run: {"rect_1m.gain_error_pct": dict(enumerate(gain, 1)),
                  "rect_1m.asymmetry_pct": dict(enumerate(asymmetry, 1)),
                  "rect_zero.output_mv": dict(enumerate(zero, 1))} for run in runs}


def test_summary_known_answer():
    found = budget.summary(values_of(["g"], [1.0, 2.0, 3.0, 4.0], [0.0, 2.0], [5.0, 5.0, 8.0]))
    mean, sigma, count = found["g"]["rect_1m.gain_error_pct"]
    assert (mean, count) == (2.5, 4) and sigma == pytest.approx(1.2909944, rel=1e-6)
    assert found["g"]["rect_1m.asymmetry_pct"][:2] == pytest.approx((1.0, math.sqrt(2.0)))
    assert found["g"]["rect_zero.output_mv"][:2] == pytest.approx((6.0, math.sqrt(3.0)))


def test_summary_of_a_group_without_values_fails():
    values = values_of(["g"], [1.0, 2.0], [1.0, 2.0], [1.0, 2.0])
    values["g"]["rect_zero.output_mv"] = {}
    with pytest.raises(RecordError, match="rect_zero.output_mv has 0 values"):
        budget.summary(values)


# ------------------------------------------------------------------------------
# Data record and document
# ------------------------------------------------------------------------------

HEADER = {"label": "first_design", "commit": "abc1234", "samples": "3",
          "command": "python3 tools/budget.py run --label first_design --samples 3",
          "bench_command": "signoff sim signoff/mairect.toml BENCH --samples 3, in build/budget/GROUP"}


def write_known_record(path):
    values = values_of(["every device"], [0.0, 3.0, 6.0], [1.0, 1.0, 4.0], [2.0, 4.0, 6.0])
    values |= values_of(["one"], [0.0, 3.0, 0.0], [0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    values |= values_of(["two"], [0.0, 4.0, 0.0], [1.0, 1.0, 1.0], [0.0, 2.0, 4.0])
    del values["two"]["rect_1m.gain_error_pct"][3]
    misses = {"two": {"rect_1m.gain_error_pct": {3: "no run folder (SIGNOFF ERROR: broken)"}}}
    budget.write_record(path, HEADER, [("one", ["pair.MN1"]), ("two", ["pair.MN2", "other.MQ"])],
                        values, misses, 3)


def test_record_round_trip_and_document(tmp_path):
    path = tmp_path / "budget_first_design.csv"
    write_known_record(path)
    header, groups, values, misses = budget.read_record(path)
    assert header == HEADER
    assert groups == [("one", ["pair.MN1"]), ("two", ["pair.MN2", "other.MQ"])]
    assert values["two"]["rect_1m.gain_error_pct"] == {1: 0.0, 2: 4.0}
    assert misses["two"]["rect_1m.gain_error_pct"][3].startswith("no run folder")

    budget.regenerate(tmp_path, tmp_path / "budget.rst", tmp_path / "operating_point.rst")
    text = (tmp_path / "budget.rst").read_text()
    # gain: sigma 1.732 and 2.828 for the groups, rss 3.317, 3.000 for every device, mean 3.00
    row = next(line for line in text.splitlines() if line.startswith("root sum of squares"))
    assert row.split()[-3:] == ["3.32", "1.00", "2.00"]
    row = next(line for line in text.splitlines() if line.startswith("every device  "))
    assert row.split()[-3:] == ["3.00", "1.73", "2.00"]
    row = next(line for line in text.splitlines() if line.startswith("every device, mean"))
    assert row.split()[-3:] == ["3.00", "2.00", "4.00"]
    assert "two, rect_1m.gain_error_pct, sample 3: no run folder (SIGNOFF ERROR: broken)" in text
    assert "generated by ``make mismatch-budget`` through tools/budget.py" in text
    assert HEADER["command"] in text and HEADER["bench_command"] in text
    assert "Operating point" not in text


def test_document_copies_the_operating_point_as_section_one(tmp_path):
    write_known_record(tmp_path / "budget_first_design.csv")
    (tmp_path / "operating_point.rst").write_text("Operating point\n===============\n\nVGS of MN1 is 0.8 V.\n")
    budget.regenerate(tmp_path, tmp_path / "budget.rst", tmp_path / "operating_point.rst")
    text = (tmp_path / "budget.rst").read_text()
    assert "1 Operating point" in text and "VGS of MN1 is 0.8 V." in text
    assert "2 First design" in text
    assert text.index("VGS of MN1") < text.index("2 First design")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# commit = abc1234\n", ""),
    lambda text: text.replace("# samples = 3", "# samples = three"),
    lambda text: text.replace("run,figure,sample,value,miss", "run,figure,value"),
    lambda text: text.replace(",0,\n", ",zero,\n", 1),
    lambda text: text.replace("every device,rect_1m.gain_error_pct,2,3,", "every device,rect_1m.gain_error_pct,2,nan,"),
    lambda text: text.replace(",no run folder (SIGNOFF ERROR: broken)", ","),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("one,rect_zero")),
    lambda text: text.replace("# group = two", "# group = three"),
    lambda text: text + "one,rect_1m.gain_error_pct,4,1,\n",
])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / "budget_first_design.csv"
    write_known_record(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(RecordError):
        budget.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        budget.read_record(tmp_path / "budget_first_design.csv")


def test_regenerate_without_records_fails(tmp_path):
    with pytest.raises(RecordError):
        budget.regenerate(tmp_path, tmp_path / "budget.rst", tmp_path / "operating_point.rst")


def test_record_with_unlisted_label_fails(tmp_path):
    write_known_record(tmp_path / "budget_someday.csv")
    with pytest.raises(RecordError, match="RECORDS_ORDER"):
        budget.regenerate(tmp_path, tmp_path / "budget.rst", tmp_path / "operating_point.rst")


def test_run_refuses_a_label_out_of_the_list(tmp_path, capsys):
    status = budget.main(["budget.py", "--records", str(tmp_path), "--doc", str(tmp_path / "x.rst"),
                          "run", "--label", "someday", "--work", str(tmp_path / "work")])
    assert status == 1
    assert "RECORDS_ORDER" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()

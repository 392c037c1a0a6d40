# ------------------------------------------------------------------------------
# test_rules.py    clean and violating cases of layout/rules.py
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def write(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def run(path, *more):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(path), *more], capture_output=True, text=True, cwd=ROOT)


def counts(done):
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[1].isdigit():
            found[words[0]] = int(words[1])
    return found


def measured(tmp_path, shapes, name="case.gds"):
    done = run(write(tmp_path / name, shapes))
    found = counts(done)
    assert "LU.b" in found and "TM2.bR" in found, done.stdout + done.stderr
    assert done.returncode == (1 if sum(found.values()) else 0), done.stdout
    return found


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(x, y):
    return [(ACTIV, (x, y, x + 0.78, y + 0.78)), (PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81))]


def n_plus(x, y, length=1.28):
    return [(ACTIV, (x, y, x + length, y + 2))]


def test_latch_up_clean(tmp_path):
    # N+ 15 um from the tie, and N+ 35 um away but inside an n-well
    found = measured(tmp_path, [*tie(0, 0), *n_plus(15, 0), *n_plus(35, 0), (NWELL, (34, -1, 38, 3))])
    assert found["LU.b"] == 0


def test_latch_up_far_n_plus(tmp_path):
    found = measured(tmp_path, [*tie(0, 0), *n_plus(15, 0), *n_plus(25, 0)])
    assert found["LU.b"] == 1


def test_latch_up_every_part(tmp_path):
    # One 12 um long N+ bar starting 10 um from the tie: its far end is
    # 21.22 um away, which the rule counts although its near end is close.
    found = measured(tmp_path, [*tie(0, 0), *n_plus(10.78, 0, length=11.22)])
    assert found["LU.b"] == 1
    found = measured(tmp_path, [*tie(0, 0), *n_plus(10.78, 0, length=9.0)], "short.gds")
    assert found["LU.b"] == 0


def test_latch_up_diagonal(tmp_path):
    # 15 um in x and 15 um in y is 21.2 um away: a square reach would pass it
    found = measured(tmp_path, [*tie(0, 0), (ACTIV, (15.78, 15.78, 16.0, 16.0))])
    assert found["LU.b"] == 1
    found = measured(tmp_path, [*tie(0, 0), (ACTIV, (13.78, 13.78, 14.0, 14.0))], "near.gds")
    assert found["LU.b"] == 0


def test_latch_up_p_plus_is_no_n_plus(tmp_path):
    found = measured(tmp_path, [*tie(0, 0), *tie(40, 0)])
    assert found["LU.b"] == 0


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def pair(layer, wide, narrow, space, run):
    """A wide line beside a narrow one over a parallel run."""
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + space, run, wide + space + narrow))]


@pytest.mark.parametrize("metal, wide, space, rule", [
    ("M1", 0.40, 0.20, "M1.e"),
    ("M2", 0.45, 0.22, "M2.e"),
    ("M3", 0.45, 0.22, "M3.e"),
    ("M4", 0.45, 0.22, "M4.e"),
    ("M5", 0.45, 0.22, "M5.e"),
])
def test_wide_line_space(tmp_path, metal, wide, space, rule):
    layer = METALS[metal]
    found = measured(tmp_path, pair(layer, wide, 0.2, space, 2.0))
    assert found[rule] == 1 and sum(found.values()) == 1

    # clean: wider space, a short run, or no line wider than the bar
    limit = 0.22 if metal == "M1" else 0.24
    assert sum(measured(tmp_path, pair(layer, wide, 0.2, limit, 2.0), "spaced.gds").values()) == 0
    assert sum(measured(tmp_path, pair(layer, wide, 0.2, space, 0.9), "short.gds").values()) == 0
    narrow = 0.30 if metal == "M1" else 0.39
    assert sum(measured(tmp_path, pair(layer, narrow, 0.2, space, 2.0), "narrow.gds").values()) == 0


def test_very_wide_line_space(tmp_path):
    found = measured(tmp_path, pair(METALS["M2"], 11.0, 0.4, 0.5, 11.0))
    assert found["M2.f"] == 1 and found["M2.e"] == 0
    found = measured(tmp_path, pair(METALS["M1"], 11.0, 0.4, 0.5, 11.0), "m1.gds")
    assert found["M1.f"] == 1 and found["M1.e"] == 0
    assert sum(measured(tmp_path, pair(METALS["M1"], 11.0, 0.4, 0.6, 11.0), "spaced.gds").values()) == 0
    assert sum(measured(tmp_path, pair(METALS["M1"], 11.0, 0.4, 0.5, 9.0), "short.gds").values()) == 0


def test_top_metal_two(tmp_path):
    found = measured(tmp_path, pair(METALS["TM2"], 6.0, 2.0, 4.0, 60.0))
    assert found["TM2.bR"] == 1 and sum(found.values()) == 1
    assert sum(measured(tmp_path, pair(METALS["TM2"], 6.0, 2.0, 5.0, 60.0), "spaced.gds").values()) == 0
    assert sum(measured(tmp_path, pair(METALS["TM2"], 6.0, 2.0, 4.0, 45.0), "short.gds").values()) == 0
    assert sum(measured(tmp_path, pair(METALS["TM2"], 5.0, 2.0, 4.0, 60.0), "narrow.gds").values()) == 0


def test_notch_of_one_wide_line(tmp_path):
    # a U of 0.5 um lines whose slot is 0.2 um wide and 3 um deep
    layer = METALS["M1"]
    found = measured(tmp_path, [(layer, (0, 0, 1.2, 0.5)), (layer, (0, 0, 0.5, 3.5)), (layer, (0.7, 0, 1.2, 3.5))])
    assert found["M1.e"] >= 1

    # clean: a 0.22 um slot, or arms of 0.3 um that are not wide
    spaced = [(layer, (0, 0, 1.22, 0.5)), (layer, (0, 0, 0.5, 3.5)), (layer, (0.72, 0, 1.22, 3.5))]
    assert sum(measured(tmp_path, spaced, "spaced.gds").values()) == 0
    narrow = [(layer, (0, 0, 0.8, 0.3)), (layer, (0, 0, 0.3, 3.5)), (layer, (0.5, 0, 0.8, 3.5))]
    assert sum(measured(tmp_path, narrow, "narrow.gds").values()) == 0


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode not in (0, 1)
    assert "does not exist" in done.stderr
    assert "LU.b" not in done.stdout


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    done = run(garbled)
    assert done.returncode not in (0, 1)
    assert "rules:" in done.stderr


def test_missing_cell_fails(tmp_path):
    done = run(write(tmp_path / "case.gds", tie(0, 0)), "--cell", "core")
    assert done.returncode not in (0, 1)
    assert "no cell core" in done.stderr


# ------------------------------------------------------------------------------
# Reports of the kit's decks
# ------------------------------------------------------------------------------

def report(path, categories, items):
    """A KLayout report database with the given rules and one item per violation."""
    listed = "".join(f"<category><name>'{name}'</name><description>{name}</description><categories/></category>"
                     for name in categories)
    found = "".join(f"<item><category>'{name}'</category><cell>top</cell><visited>false</visited>"
                    f"<multiplicity>1</multiplicity><values><value>box: (0,0;1,1)</value></values></item>"
                    for name in items)
    path.write_text(f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><description>antenna</description>"
                    f"<categories>{listed}</categories><cells><cell><name>top</name></cell></cells>"
                    f"<items>{found}</items></report-database>\n")
    return path


def test_clean_report_passes(tmp_path):
    done = run("--report", report(tmp_path / "clean.lyrdb", ["M1_ant", "M2_ant"], []))
    assert done.returncode == 0, done.stderr
    assert counts(done) == {"M1_ant": 0, "M2_ant": 0}


def test_report_violations_counted(tmp_path):
    done = run("--report", report(tmp_path / "dirty.lyrdb", ["M1_ant", "M2_ant"], ["M2_ant", "M2_ant"]))
    assert done.returncode == 1
    assert counts(done) == {"M1_ant": 0, "M2_ant": 2}


def test_unreadable_reports_fail(tmp_path):
    done = run("--report", tmp_path / "absent.lyrdb")
    assert done.returncode not in (0, 1) and "does not exist" in done.stderr

    cut = tmp_path / "cut.lyrdb"
    cut.write_text(report(tmp_path / "whole.lyrdb", ["M1_ant"], []).read_text()[:120])
    done = run("--report", cut)
    assert done.returncode not in (0, 1) and "cannot be read" in done.stderr

    done = run("--report", report(tmp_path / "empty.lyrdb", [], []))
    assert done.returncode not in (0, 1) and "lists no rule" in done.stderr

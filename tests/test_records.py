# ------------------------------------------------------------------------------
# test_records.py    known answers for the make records
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import records  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst on-resistance | at most 2 | 1.47 | kOhm | ss_hot | 0.74 | 1.47 | met on the schematic |
| Delay, a \\| b | at most 20 | 25.1 | ns | ss_cold vdd=3.6 | 25.1 | 25.1 | missed on the schematic |
"""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_read_figures_known_answer(tmp_path):
    (tmp_path / "post.log").write_text("gain_error_pct = -1.5\nzero_mv = 2.16e+00\n")
    assert records.read_figures(tmp_path / "post.log") == {"gain_error_pct": -1.5, "zero_mv": 2.16}


@pytest.mark.parametrize("text", ["gain_error_pct = abc\n", "gain_error_pct = nan\n", "gain error = 1\n",
                                  "rectmeas: no runs file\n", "", "a = 1\na = 2\n"])
def test_read_figures_garbled_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "post.log")


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "post.log")


def test_read_table_known_answer(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    rows = records.read_table(tmp_path / "table.md")
    assert [row["Worst"] for row in rows] == ["1.47", "25.1"]
    assert rows[1]["Row"] == "Delay, a | b"
    assert rows[1]["Status"] == "missed on the schematic"


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n| a | b |\n",
                                  TABLE.replace("| kOhm |", "|"), TABLE.splitlines()[0] + "\n"])
def test_read_table_garbled_fails(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_table(tmp_path / "table.md")


def test_read_commands_garbled_fails(tmp_path):
    (tmp_path / "commands.txt").write_text("slow_cold make something\n")
    with pytest.raises(records.RecordError):
        records.read_commands(tmp_path / "commands.txt")


def test_row_limits_take_the_narrowest_in_any_order(tmp_path):
    rows = [{"figure": "b.x", "min": -10, "max": 10}, {"figure": "b.x", "min": -8, "max": 12},
            {"figure": "b.x", "max": 1, "stretch": True}]
    assert records.row_limits(rows, "b.x") == (-8, 10)
    assert records.row_limits(rows[::-1], "b.x") == (-8, 10)
    assert records.row_limits(rows, "b.y") is None


def test_config_rows_follow_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "b.x"\nmax = 2\n')
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "c"\nfigure = "b.y"\nmin = 1\n')
    assert sorted(row["name"] for row in records.config_rows(tmp_path / "main.toml")) == ["a", "c"]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_spread_known_answer():
    mean, sigma = records.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)


def test_spread_of_one_value_fails():
    with pytest.raises(records.RecordError):
        records.spread([1.0])


@pytest.mark.parametrize("values, expected", [([9.0, -9.0, 0.0], [0, 1]), ([0.0, -9.0, 9.0], [1, 2])])
def test_outside_in_both_orders(values, expected):
    assert records.outside(values, (-8, 8)) == expected


def test_outside_with_one_sided_limits():
    assert records.outside([1.0, 3.0], (None, 2)) == [1]
    assert records.outside([1.0, 3.0], (2, None)) == [0]
    assert records.outside([1.0, 3.0], None) == []


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def make_samples(folder, bench, figures_by_sample):
    for sample, figures in figures_by_sample.items():
        run = folder / bench / "spec" / bench / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


COMMANDS = """extracted rect_1m 4 signoff sim signoff/mairect.toml rect_1m --corner tt --samples 4 --out build/mismatch/extracted/rect_1m
schematic rect_1m 4 signoff sim signoff/mairect.toml rect_1m --corner tt --schematic --samples 4 --out build/mismatch/schematic/rect_1m
extracted selftest 2 signoff sim signoff/mairect.toml selftest --corner tt --samples 2 --out build/mismatch/extracted/selftest
"""


def make_mismatch_folder(folder):
    (folder / "source.txt").write_text("53d45b5\n M Makefile\n M tools/records.py\n")
    (folder / "commands.txt").write_text(COMMANDS)
    make_samples(folder / "extracted", "rect_1m",
                 {1: {"gain_error_pct": 1.0, "half_error_pct": 2.0, "asymmetry_pct": 1.0},
                  2: {"gain_error_pct": 9.0, "half_error_pct": 4.0, "asymmetry_pct": -5.0},
                  3: {"gain_error_pct": 2.0, "half_error_pct": 3.0, "asymmetry_pct": 1.0}})
    make_samples(folder / "schematic", "rect_1m",
                 {sample: {"gain_error_pct": value, "half_error_pct": value, "asymmetry_pct": 0.0}
                  for sample, value in {1: 0.0, 2: 2.0, 3: 4.0, 4: -9.0}.items()})
    make_samples(folder / "extracted", "selftest",
                 {1: {"pos_neg_pct": 1.0, "zero_mv": 2.0}, 2: {"pos_neg_pct": 3.0}})
    (folder / "extracted" / "rect_1m.log").write_text("SIGNOFF ERROR: broken\n")


def test_read_mismatch_runs_known_answer(tmp_path):
    (tmp_path / "commands.txt").write_text(COMMANDS)
    runs = records.read_mismatch_runs(tmp_path / "commands.txt")
    assert [run[:3] for run in runs] == [("extracted", "rect_1m", 4), ("schematic", "rect_1m", 4),
                                         ("extracted", "selftest", 2)]
    assert runs[1][3].endswith("--schematic --samples 4 --out build/mismatch/schematic/rect_1m")


@pytest.mark.parametrize("text", ["", "extracted rect_1m 300\n", "layout rect_1m 300 signoff sim x\n",
                                  "extracted rect_1m many signoff sim x\n", "extracted rect_1m 300 make x\n",
                                  "extracted rect_1m 1 signoff sim x\n", COMMANDS + COMMANDS.splitlines()[0] + "\n"])
def test_read_mismatch_runs_garbled_fails(tmp_path, text):
    (tmp_path / "commands.txt").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_mismatch_runs(tmp_path / "commands.txt")


def test_mismatch_record_sets_the_netlists_side_by_side_and_lists_misses(tmp_path):
    make_mismatch_folder(tmp_path)
    runs = records.read_mismatch_runs(tmp_path / "commands.txt")
    values, failures = records.collect_runs(tmp_path, runs)
    assert values[("extracted", "rect_1m.gain_error_pct")] == {1: 1.0, 2: 9.0, 3: 2.0}
    assert values[("schematic", "rect_1m.gain_error_pct")] == {1: 0.0, 2: 2.0, 3: 4.0, 4: -9.0}
    assert any(text.startswith("extracted macro, rect_1m sample 4: no run folder (SIGNOFF ERROR: broken)")
               for text in failures)
    assert "extracted macro, selftest sample 2: tester_gain_mv not printed" in failures
    assert not any("rect_1m sample 4: gain_error_pct" in text for text in failures)

    rows = [{"figure": "rect_1m.gain_error_pct", "min": -8, "max": 8},
            {"figure": "rect_1m.half_error_pct", "min": -10, "max": 10}]
    text = records.mismatch_record(runs, values, failures, rows, "The runs were made on commit 53d45b5.")
    lines = text.splitlines()
    assert "The runs were made on commit 53d45b5." in lines
    gain = [line for line in lines if line.startswith("Gain error at 1 MHz")]
    # extracted 1, 9 and 2 give 4.000 and 4.359, schematic 0, 2, 4 and -9 give -0.750 and 5.737
    assert gain[0].split()[9:] == ["extracted", "macro", "4.000", "4.359", "-9.077", "17.077", "±8", "1", "of", "3"]
    assert gain[1].split()[9:] == ["schematic", "-0.750", "5.737", "-17.962", "16.462", "±8", "1", "of", "4"]
    assert "Gain error at 1 MHz, 100 mV peak, extracted macro: sample 2, 9.000 % against ±8" in text
    assert "Gain error at 1 MHz, 100 mV peak, schematic: sample 4, -9.000 % against ±8" in text
    assert "Worse half-cycle error, schematic: sample 4" not in text
    assert COMMANDS.splitlines()[1][len("schematic rect_1m 4 "):] in text
    assert "The extracted macro gave these figures in 4 samples of rect_1m." in text
    assert "The extracted macro gave these figures in 2 samples of selftest." in text


def test_read_source_known_answer(tmp_path):
    (tmp_path / "source.txt").write_text("53d45b5\n M Makefile\n M tools/records.py\n")
    commit, changed = records.read_source(tmp_path / "source.txt")
    assert (commit, changed) == ("53d45b5", ["Makefile", "tools/records.py"])
    assert records.source_text(commit, changed) == \
        "The runs were made on commit 53d45b5, with uncommitted changes to Makefile and tools/records.py."
    assert records.source_text("8beee04", []) == "The runs were made on commit 8beee04, with no uncommitted change."


@pytest.mark.parametrize("text", [None, "", "not a commit\n", "53d45b5\nMakefile changed\n"])
def test_read_source_garbled_or_missing_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "source.txt").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_source(tmp_path / "source.txt")


def test_mismatch_without_source_fails_and_keeps_the_record(tmp_path):
    make_mismatch_folder(tmp_path)
    (tmp_path / "source.txt").unlink()
    (tmp_path / "signoff.toml").write_text("")
    out = tmp_path / "mismatch.rst"
    out.write_text("kept\n")
    status = records.main(["records.py", "mismatch", str(tmp_path), "--config", str(tmp_path / "signoff.toml"),
                           "--out", str(out)])
    assert status == 1
    assert out.read_text() == "kept\n"


def test_mismatch_without_any_value_fails_and_keeps_the_record(tmp_path):
    out = tmp_path / "mismatch.rst"
    out.write_text("kept\n")
    (tmp_path / "source.txt").write_text("53d45b5\n")
    (tmp_path / "signoff.toml").write_text("")
    (tmp_path / "commands.txt").write_text(COMMANDS)
    status = records.main(["records.py", "mismatch", str(tmp_path), "--config", str(tmp_path / "signoff.toml"),
                           "--out", str(out)])
    assert status == 1
    assert out.read_text() == "kept\n"


def test_mismatch_without_commands_fails(tmp_path):
    (tmp_path / "source.txt").write_text("53d45b5\n")
    (tmp_path / "signoff.toml").write_text("")
    status = records.main(["records.py", "mismatch", str(tmp_path), "--config", str(tmp_path / "signoff.toml"),
                           "--out", str(tmp_path / "mismatch.rst")])
    assert status == 1
    assert not (tmp_path / "mismatch.rst").exists()


def test_mismatch_record_is_written_with_misses_and_fails(tmp_path):
    make_mismatch_folder(tmp_path)
    (tmp_path / "signoff.toml").write_text('[[spec]]\nname = "gain_error"\nfigure = "rect_1m.gain_error_pct"\n'
                                           'min = -8\nmax = 8\n')
    out = tmp_path / "mismatch.rst"
    status = records.main(["records.py", "mismatch", str(tmp_path), "--config", str(tmp_path / "signoff.toml"),
                           "--out", str(out)])
    assert status == 1
    assert "1 of 3" in out.read_text() and "1 of 4" in out.read_text()


def test_crossings_record_lists_missed_rows_and_failed_runs(tmp_path):
    (tmp_path / "commands.txt").write_text("slow_cold_3v6 signoff sim signoff/mairect.toml --corner ss_cold BENCH\n")
    spec = tmp_path / "slow_cold_3v6" / "tgmux" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (tmp_path / "slow_cold_3v6" / "ccii.log").write_text("SIGNOFF ERROR: broken\n")
    (tmp_path / "signoff.toml").write_text('[[spec]]\nname = "tgmux_ron"\nabout = "Worst on-resistance"\nmax = 2\n')
    out = tmp_path / "crossings.rst"
    status = records.main(["records.py", "crossings", str(tmp_path), "--config", str(tmp_path / "signoff.toml"),
                           "--benches", "ccii tgmux", "--out", str(out)])
    text = out.read_text()
    assert status == 1
    assert "tgmux_ron" in text and "Slow transistors at 3.6 V and -40 C" in text
    assert "slow_cold_3v6, Delay, a | b: missed on the schematic, 25.1 ns" in text
    assert "slow_cold_3v6, ccii:" in text and "SIGNOFF ERROR: broken" in text

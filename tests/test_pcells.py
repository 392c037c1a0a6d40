# ------------------------------------------------------------------------------
# test_pcells.py    size check of the kit's MOS cells
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pcells.py"


def make(tmp_path, variants):
    spec, out = tmp_path / "cells.json", tmp_path / "cells.gds"
    spec.write_text(json.dumps(variants))
    environment = dict(os.environ)
    environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    done = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"spec={spec}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=environment)
    return done, out


def test_sizes_as_asked(tmp_path):
    done, out = make(tmp_path, {"latch": ["pmosHV", {"w": "0.3u", "l": "4.5u", "ng": "1"}],
                                "switch": ["nmosHV", {"w": "7u", "l": "0.6u", "ng": "2"}],
                                "tie": ["ptap1", {"w": "0.78u", "l": "2u"}]})
    assert done.returncode == 0, done.stderr
    assert sorted(cell.name for cell in gdstk.read_gds(str(out)).cells) == ["latch", "switch", "tie"]


def test_narrow_finger_stops(tmp_path):
    done, out = make(tmp_path, {"latch": ["pmosHV", {"w": "0.2u", "l": "3u", "ng": "1"}]})
    assert done.returncode == 1
    assert "latch differs from the size asked" in done.stderr
    assert not out.exists()


def test_narrow_finger_of_several_stops(tmp_path):
    done, _ = make(tmp_path, {"pair": ["nmosHV", {"w": "0.4u", "l": "1u", "ng": "2"}]})
    assert done.returncode == 1
    assert "pair differs from the size asked" in done.stderr


def test_garbled_spec_fails(tmp_path):
    spec = tmp_path / "cells.json"
    spec.write_text("{not json")
    done = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"spec={spec}", "-rd", f"out={tmp_path / 'x.gds'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0

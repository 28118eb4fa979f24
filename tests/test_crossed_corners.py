import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossed_corners  # noqa: E402

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"

[[spec]]
name = "termination"
figure = "term.r_diff_ohm"
min = 85
max = 115
unit = "ohm"
"""


def save_run(runs, corner, output, returncode=0):
    folder = runs / "term" / corner
    folder.mkdir(parents=True)
    (folder / "signoff.out").write_text(output)
    record = {"returncode": returncode, "cpu_seconds": 2.5, "date": "2026-01-01 00:00 UTC"}
    (folder / "run.json").write_text(json.dumps(record))


def printed(corner, value, status):
    return (
        f"term {corner}: r_diff_ohm={value}, r_switch_ohm=2.5\n"
        f"row termination, {status} on the schematic: {value} ohm (at least 85, at most 115) at {corner}\n"
        "Not a sign-off.\n"
    )


def document(tmp_path, outputs):
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "runs"
    for corner, (output, returncode) in outputs.items():
        save_run(runs, corner, output, returncode)
    target = tmp_path / "crossed.rst"
    failures = crossed_corners.write_document(config, ["term"], runs, target)
    return failures, target.read_text()


def test_read_run(tmp_path):
    save_run(tmp_path, "cold", printed("cold", 107.65, "met"))
    run = crossed_corners.read_run(tmp_path / "term" / "cold")
    assert run["figures"] == {"r_diff_ohm": "107.65", "r_switch_ohm": "2.5"}
    assert run["verdicts"] == {"termination": "met"}


@pytest.mark.parametrize("missed", ["cold", "hot"])
def test_miss_is_marked_at_its_own_corner(tmp_path, missed):
    met = "hot" if missed == "cold" else "cold"
    failures, text = document(tmp_path, {
        missed: (printed(missed, 84.1, "missed"), 1),
        met: (printed(met, 91.7, "met"), 0),
    })
    assert failures == [f"term.r_diff_ohm at {missed}: 84.1 against 85 to 115 ohm"]
    assert "**84.1 MISSED**" in text
    assert "**91.7" not in text


def test_bench_that_did_not_finish_is_a_miss(tmp_path):
    failures, text = document(tmp_path, {
        "cold": ("ngspice error\n", 1),
        "hot": (printed("hot", 91.7, "met"), 0),
    })
    assert "term at cold did not run to the end" in failures
    assert "**no figure**" in text


def test_figure_without_verdict_is_a_miss(tmp_path):
    failures, _ = document(tmp_path, {
        "cold": ("term cold: r_diff_ohm=99.0\n", 0),
        "hot": (printed("hot", 91.7, "met"), 0),
    })
    assert failures == ["term.r_diff_ohm at cold has no verdict"]


def test_missing_output_fails(tmp_path):
    folder = tmp_path / "term" / "cold"
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"returncode": 0, "cpu_seconds": 1, "date": ""}))
    with pytest.raises(FileNotFoundError):
        crossed_corners.read_run(folder)


def test_failed_exit_without_a_miss_is_reported(tmp_path):
    failures, _ = document(tmp_path, {
        "cold": (printed("cold", 99.0, "met"), 1),
        "hot": (printed("hot", 91.7, "met"), 0),
    })
    assert failures == ["term at cold exited with 1 and no row missed"]


def test_cut_list_is_completed_from_the_log(tmp_path):
    save_run(tmp_path, "cold", "term cold: r_diff_ohm=99.0, r_switch_ohm=2.5 and 1 more\n")
    folder = tmp_path / "term" / "cold"
    (folder / "command.log").write_text("r_diff_ohm = 99.01\nr_switch_ohm = 2.5\nr_off_kohm = 310\n")
    run = crossed_corners.read_run(folder)
    assert run["figures"] == {"r_diff_ohm": "99.0", "r_switch_ohm": "2.5", "r_off_kohm": "310"}


def test_corner_config_is_a_copy_named_by_its_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_corners, "ROOT", tmp_path)
    (tmp_path / "sweeps").mkdir()
    (tmp_path / "sweeps" / "crossed.toml").write_text(CONFIG)
    copy = crossed_corners.corner_config(Path("sweeps/crossed.toml"), "cold")
    assert copy == Path("build/crossed/config/crossed_cold.toml")
    assert (tmp_path / copy).read_text() == CONFIG


def test_run_one_keeps_its_own_cpu_and_exit(tmp_path, monkeypatch):
    # a stand-in signoff that spends about 0.3 s of CPU, prints one figure and fails
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "signoff"
    stand_in.write_text("#!/usr/bin/env python3\n"
                        "import time\n"
                        "end = time.process_time() + 0.3\n"
                        "while time.process_time() < end:\n"
                        "    pass\n"
                        "print('term cold: r_diff_ohm=99.0')\n"
                        "raise SystemExit(3)\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(crossed_corners, "ROOT", tmp_path)
    (tmp_path / "sweeps").mkdir()
    (tmp_path / "sweeps" / "crossed.toml").write_text(CONFIG)
    own = crossed_corners.corner_config(Path("sweeps/crossed.toml"), "cold")
    record = crossed_corners.run_one(own, "term", "cold")
    assert record["returncode"] == 3
    assert 0.25 <= record["cpu_seconds"] <= 1.0
    assert "r_diff_ohm=99.0" in (tmp_path / "build" / "crossed" / "term" / "cold" / "signoff.out").read_text()


def test_runs_at_points_keep_each_point(tmp_path):
    folder = tmp_path / "wake" / "cold"
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"returncode": 1, "cpu_seconds": 3.0, "date": "2026-01-01 00:00 UTC"}))
    (folder / "signoff.out").write_text(
        "wake cold offset_code=0: settle_ns=106, final_cm_v=0.81\n"
        "wake cold offset_code=31: settle_ns=131, final_cm_v=0.80\n"
        "row wake_settle, missed on the schematic: 131 ns (at most 128) at cold offset_code=31; 2 values from 106 to 131\n")
    run = crossed_corners.read_run(folder)
    assert run["figures"]["settle_ns (offset_code=0)"] == "106"
    assert run["figures"]["settle_ns (offset_code=31)"] == "131"
    assert run["verdicts"] == {"wake_settle": "missed"}

"""Time table of a CI run"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benchmarks"))
import ci_time  # noqa: E402
import sections  # noqa: E402

LOG = """ci: device tables
ci: make lut took 120 s
ci: make design took 270 s
============================= slowest 4 durations ==============================
52.31s call     tests/test_size.py::test_sized
3.10s setup    tests/test_lut.py::test_table
1.40s call     tests/test_size.py::test_stops[^pm_margin_deg = .*$-pm_margin_deg = 50-words9]
0.20s call     tests/test_lut.py::test_round
================= 851 passed, 16 xfailed in 601.91s (0:10:01) ==================
ci: sign-off
PASS  lvs          2 of 2 items passed, 5 s
PASS  spec         21 of 21 items passed, 2069 s
OPEN  faults       3 of 6 items passed, 594 s
ci: signoff run took 2665 s
ci: whole run took 3662 s
"""


def touched(path, seconds, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (seconds, seconds))


def run_folder(tmp_path):
    """Two benches and a fault with known times: ring 60 and 70 s, dc 10 s, the fault 40 s with 30 s of build."""
    folder = tmp_path / "signoff"
    for bench, run, start, end in (("ring", "tt_a", 1000, 1060), ("ring", "tt_b", 1000, 1070),
                                   ("dc", "tt_c", 2000, 2010)):
        touched(folder / "spec" / bench / run / "cells.spice", start)
        touched(folder / "spec" / bench / run / "run.log", end - 1)
        touched(folder / "spec" / bench / run / "post.log", end)
    touched(folder / "faults" / "half_pass" / "patch.log.cmd", 3000)
    touched(folder / "faults" / "half_pass" / "build.log", 3030)
    touched(folder / "faults" / "half_pass" / "run" / "report.json", 3040)
    return folder


def test_log_parts_checks_and_tests(tmp_path):
    print("reading a log of known times")
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    parts, checks, tests = ci_time.read_log(log)
    assert parts["tests (make test)"] == pytest.approx(601.91)
    assert parts["whole run"] == 3662 and parts["design (make design)"] == 270
    assert checks == {"lvs": 5, "spec": 2069, "faults": 594}
    assert tests == {"tests/test_size.py::test_sized (call)": 52.31, "tests/test_lut.py::test_table (setup)": 3.10,
                     "tests/test_size.py::test_stops[^pm_margin_deg = .*$-pm_margin_deg = 50-words9] (call)": 1.40,
                     "tests/test_lut.py::test_round (call)": 0.20}


def test_run_folder_times_by_hand(tmp_path):
    print("reading run folders of known file times")
    benches, faults = ci_time.read_runs(run_folder(tmp_path))
    assert benches == {"ring": [60, 70], "dc": [10]}
    assert faults == {"half_pass": (30, 40)}


def test_table_ranks_benches_by_their_total(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    text = ci_time.section([("before", ci_time.read_log(log), ci_time.read_runs(run_folder(tmp_path)))])
    print(text)
    assert "| ring | 2 | 65.0 | 130 |" in text
    assert text.index("| ring |") < text.index("| dc |")
    assert "| half_pass | 30 s | 40 s |" in text
    assert text.index("tests/test_size.py::test_sized") < text.index("tests/test_lut.py::test_table")


@pytest.mark.parametrize("totals, order", [({"a": 1, "b": 2}, ["b", "a"]), ({"a": 2, "b": 1}, ["a", "b"]),
                                           ({"b": 1, "a": 1}, ["a", "b"])])
def test_ranked_in_either_order(totals, order):
    assert ci_time.ranked(totals) == order


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ci: whole run took 3662 s\n", ""),
    lambda text: text + "ci: whole run took 3700 s\n",
    lambda text: text.replace("PASS  spec ", "PASS  specs "),
    lambda text: text.replace("3.10s setup", "3.10 seconds setup"),
    lambda text: text + "=== slowest 2 durations ===\n",
])
def test_garbled_log_fails(tmp_path, change):
    log = tmp_path / "ci.log"
    log.write_text(change(LOG))
    with pytest.raises(ci_time.TimeError) as error:
        ci_time.read_log(log)
    print(error.value)


def test_missing_log_and_folders_fail(tmp_path):
    with pytest.raises(ci_time.TimeError):
        ci_time.read_log(tmp_path / "none.log")
    with pytest.raises(ci_time.TimeError):
        ci_time.read_runs(tmp_path / "none")


def test_sign_off_without_faults_fails(tmp_path):
    folder = run_folder(tmp_path)
    for path in sorted((folder / "faults").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (folder / "faults").rmdir()
    with pytest.raises(ci_time.TimeError) as error:
        ci_time.read_runs(folder)
    assert "faults" in str(error.value)


def test_run_without_a_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "dc" / "tt_c" / "run.log").unlink()
    (folder / "spec" / "dc" / "tt_c" / "post.log").unlink()
    with pytest.raises(ci_time.TimeError) as error:
        ci_time.read_runs(folder)
    assert "tt_c" in str(error.value)


def test_document_without_markers_fails():
    with pytest.raises(sections.SectionError):
        sections.inserted("# Performance\n", ci_time.SCRIPT, "table")
    begin, end = sections.markers(ci_time.SCRIPT)
    with pytest.raises(sections.SectionError):
        sections.inserted(f"{end}\n{begin}\n", ci_time.SCRIPT, "table")
    text = sections.inserted(f"head\n{begin}\nold\n{end}\ntail\n", ci_time.SCRIPT, "new")
    assert "old" not in text and "new" in text and text.startswith("head") and text.endswith("tail\n")


def test_command_fails_with_one_line_on_a_missing_log(tmp_path, capsys):
    assert ci_time.main(["--run", "x", str(tmp_path / "none.log"), str(tmp_path), "--out",
                         str(tmp_path / "out.md")]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1

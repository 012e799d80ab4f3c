"""Tests of design/lowest.py on planted tone runs."""
import os
import subprocess
import sys

from test_measure import sine, tone_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOWEST = os.path.join(ROOT, "design", "lowest.py")


def planted(tmp_path, runs):
    """Tone run folders CORNER_vdd_V with a 0.79 V sine and an H3 at level_db."""
    folders = []
    for corner, vdd, level_db in runs:
        folder = tmp_path / f"{corner}_vdd_{vdd}"
        folder.mkdir()
        tone_run(folder, sine(0.79, [(3, level_db, 0.0)]))
        folders.append(str(folder))
    return folders


def lowest(folders):
    done = subprocess.run([sys.executable, LOWEST] + folders, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith("lowest_working_v")]
    return done.returncode, lines


def test_lowest_stops_at_the_first_failing_step(tmp_path):
    code, lines = lowest(planted(tmp_path, [("slow", 2.9, -90), ("slow", 2.8, -70), ("slow", 2.7, -60),
                                            ("slow", 2.6, -90)]))
    assert code == 0
    assert lines == ["lowest_working_v slow = 2.800 (rows function, thd; fails at 2.700 V)"]


def test_lowest_says_when_no_step_failed(tmp_path):
    code, lines = lowest(planted(tmp_path, [("fast", 2.9, -90), ("fast", 2.8, -90)]))
    assert code == 0
    assert "no AVDD run failed" in lines[0] and "= 2.800" in lines[0]


def test_lowest_refuses_a_folder_without_a_run(tmp_path):
    empty = tmp_path / "typ_vdd_2.9"
    empty.mkdir()
    code, _ = lowest([str(empty)])
    assert code == 1

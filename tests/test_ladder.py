"""Tests of design/ladder.py on planted alias runs."""
import os
import subprocess
import sys

import test_measure as cases

LADDER = os.path.join(cases.ROOT, "design", "ladder.py")


def rung(folder, cap_s, rejection_db):
    folder.mkdir()
    cases.alias_run(folder, cases.alias_of(rejection_db))
    side = (folder / "alias.side").read_text().replace("tcap_s = 5e-09", f"tcap_s = {cap_s}")
    (folder / "alias.side").write_text(side)
    return str(folder)


def ladder(folders, tolerance="0.3"):
    print(f"running ladder.py on {len(folders)} rungs")
    return subprocess.run([sys.executable, LADDER, "--tolerance", tolerance, *folders],
                          capture_output=True, text=True)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines()
            if " = " in line}


def test_converged_ladder_gives_the_uncertainty(tmp_path):
    folders = [rung(tmp_path / "a", 5e-9, 82.0), rung(tmp_path / "b", 2e-9, 83.0),
               rung(tmp_path / "c", 1e-9, 83.5), rung(tmp_path / "d", 0.5e-9, 83.7)]
    done = ladder(folders[::-1])
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["finest_cap_ns"] == 0.5
    assert abs(got["finest_db"] - 83.7) < 0.06
    assert abs(got["ci_db"] - 82.0) < 0.06
    assert abs(got["uncertainty_db"] - 1.7) < 0.1


def test_ladder_still_moving_fails(tmp_path):
    folders = [rung(tmp_path / "a", 1e-9, 80.0), rung(tmp_path / "b", 0.5e-9, 81.0)]
    done = ladder(folders)
    assert done.returncode == 1
    assert "not converged" in done.stderr and "0.25 ns" in done.stderr


def test_band_tolerance(tmp_path):
    folders = [rung(tmp_path / "a", 1e-9, 96.0), rung(tmp_path / "b", 0.5e-9, 96.4)]
    assert ladder(folders, "0.5").returncode == 0
    assert ladder(folders, "0.3").returncode == 1


def test_a_run_without_value_fails(tmp_path):
    good = rung(tmp_path / "a", 1e-9, 80.0)
    broken = tmp_path / "b"
    broken.mkdir()
    done = ladder([good, str(broken)])
    assert done.returncode == 1
    assert "no value" in done.stderr


def test_one_rung_is_no_ladder(tmp_path):
    done = ladder([rung(tmp_path / "a", 1e-9, 80.0)])
    assert done.returncode == 1

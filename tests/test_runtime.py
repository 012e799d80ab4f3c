"""Tests of design/runtime.py on a sign-off report and on a real ngspice run."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNTIME = os.path.join(ROOT, "design", "runtime.py")
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "signoff_report")


def runtime(*args, cwd=None):
    return subprocess.run([sys.executable, RUNTIME, *map(str, args)], capture_output=True, text=True, cwd=cwd)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


@pytest.fixture
def report(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "selaaf")
    # a block bench's run folder, which holds no .cpu file and must be passed over
    block = tmp_path / "selaaf" / "spec" / "loop_int1" / "typ"
    block.mkdir(parents=True)
    (block / "run.log").write_text("pm_deg = 61.8\n")
    return tmp_path / "selaaf" / "report.json"


def test_sums_the_whole_circuit_runs(report):
    done = runtime(report)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    cpu_s = 1020 + 1530 + 918 + 750 + 354 + 12 + 780 + 528
    sim_us = 3 * 170 + 125 + 59 + 0.67 + 130 + 88
    assert got["runs"] == 8
    assert got["cpu_s"] == pytest.approx(cpu_s)
    assert got["core_minutes"] == pytest.approx(cpu_s / 60, abs=0.05)
    assert got["sim_us"] == pytest.approx(sim_us, abs=0.05)
    assert got["rate_min_per_100us"] == pytest.approx(cpu_s / 60 / (sim_us / 100), abs=1e-3)


def test_default_report_path(report):
    build = report.parent.parent / "build" / "signoff"
    build.mkdir(parents=True)
    shutil.move(str(report.parent), str(build / "selaaf"))
    done = runtime(cwd=report.parent.parent)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["runs"] == 8


def test_missing_report_fails(tmp_path):
    done = runtime(tmp_path / "report.json")
    assert done.returncode != 0
    assert "no readable report" in done.stderr
    assert "cpu_s" not in done.stdout


def test_garbled_report_fails(report):
    report.write_text(report.read_text()[:200])
    assert runtime(report).returncode != 0


def test_report_without_spec_fails(report):
    report.write_text('{"verdict": "ERROR", "checks": {}}')
    done = runtime(report)
    assert done.returncode != 0
    assert "no spec check" in done.stderr


@pytest.mark.parametrize("run_folder", ["tone/slow", "dcgain/slow_sample_4", "supply/typ"])
def test_run_without_its_cpu_figure_fails(report, run_folder):
    bench = run_folder.split("/")[0]
    os.remove(report.parent / "spec" / run_folder / f"{bench}.cpu")
    done = runtime(report)
    assert done.returncode != 0
    assert run_folder.replace("/", " ") in done.stderr
    assert "cpu_s =" not in done.stdout


def test_garbled_cpu_figure_fails(report):
    (report.parent / "spec" / "wakeup" / "typ" / "wakeup.cpu").write_text("sim_us = 130\ncpu_s =\n")
    assert runtime(report).returncode != 0


def test_bench_read_but_not_run_fails(report):
    shutil.rmtree(report.parent / "spec" / "alias")
    done = runtime(report)
    assert done.returncode != 0
    assert "alias" in done.stderr


def test_deck_lines_write_the_side_file(tmp_path):
    # the lines a whole-circuit deck ends with, on a small circuit
    deck = tmp_path / "cpu.sp"
    deck.write_text(f"""cpu side file
V1 a 0 pulse(0 1 0 1n 1n 50n 100n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 0.1n 20u
let sim_us = 1e6*time[length(time)-1]
echo "sim_us = $&sim_us" > tone.cpu
shell python3 {RUNTIME} cpu tone.cpu
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    side = figures((tmp_path / "tone.cpu").read_text())
    assert side["sim_us"] == pytest.approx(20)
    assert 0 < side["cpu_s"] < 60


def test_cpu_outside_ngspice_fails(tmp_path):
    done = runtime("cpu", tmp_path / "x.cpu")
    assert done.returncode != 0
    assert "no ngspice process" in done.stderr
    assert not (tmp_path / "x.cpu").exists()

"""Tests of design/measure.py on waveforms written here (ngspice binary rawfiles made by the
test itself): a run without READY, or too short for its window, gives no figure and a
non-zero exit; the wake-up figure refuses a run whose final value still drifts (second
review, case 1); a clean run gives the expected figures."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "design", "measure.py")
TS = 1 / 2.56e6
DVDD = 1.2


def write_raw(path, vectors):
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.column_stack([vectors[k] for k in names]).astype("<f8").tobytes())


def clock_run(t_end, held_of_t, t_ready=20e-6, t_en=1e-6):
    """Waveforms of a run: CLK with 0.5 ns edges, READY rising at t_ready (or never, if None),
    and OUTP - OUTN equal to held_of_t(t_edge) from each rising edge on."""
    edges = np.arange(100e-9, t_end, TS)
    t = np.sort(np.concatenate([edges - 0.25e-9, edges + 0.25e-9, edges + TS / 2 - 0.25e-9,
                                edges + TS / 2 + 0.25e-9, [0.0, t_end]]))
    phase = np.mod(t - 100e-9 + 0.25e-9, TS)
    clk = np.where(phase < TS / 2, DVDD, 0.0)
    clk[t < 100e-9 - 0.25e-9] = 0.0
    k = np.searchsorted(edges, t, side="right") - 1
    y = np.where(k >= 0, held_of_t(edges[np.maximum(k, 0)] - TS), 0.0)
    ready = np.zeros_like(t) if t_ready is None else np.where(t > t_ready, DVDD, 0.0)
    en = np.where(t > t_en, DVDD, 0.0)
    return {"time": t, "v(clk)": clk, "v(ready)": ready, "v(dvdd)": np.full_like(t, DVDD),
            "v(en)": en, "v(outp)": 1.65 + y / 2, "v(outn)": 1.65 - y / 2,
            "v(xdut.ytp)": 1.65 + y / 2, "v(xdut.ytn)": 1.65 - y / 2}


def run(bench, folder):
    return subprocess.run([sys.executable, MEASURE, bench, str(folder)], capture_output=True, text=True)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


def test_tone_without_ready_gives_no_value(tmp_path):
    write_raw(tmp_path / "tone.raw", clock_run(180e-6, lambda t: 0.8 * np.sin(2 * np.pi * 1e4 * t), t_ready=None))
    done = run("tone", tmp_path)
    assert done.returncode != 0
    assert "READY never rose" in done.stderr
    assert "gain_db" not in done.stdout


def test_tone_too_short_gives_no_value(tmp_path):
    write_raw(tmp_path / "tone.raw", clock_run(120e-6, lambda t: 0.8 * np.sin(2 * np.pi * 1e4 * t)))
    done = run("tone", tmp_path)
    assert done.returncode != 0
    assert "run ends" in done.stderr


def test_tone_clean_sine(tmp_path):
    write_raw(tmp_path / "tone.raw", clock_run(180e-6, lambda t: 0.79 * np.sin(2 * np.pi * 1e4 * t)))
    done = run("tone", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["gain_db"] == pytest.approx(20 * np.log10(0.79 / 0.8), abs=1e-3)
    assert got["thd_db"] < -100


def review_case_1(t):
    """Second review, case 1: a 1% error decaying with 100 us reaches 0.1% only after 230 us."""
    return 0.6 * (1 + 0.01 * np.exp(-np.maximum(t - 1e-6, 0) / 100e-6))


@pytest.mark.parametrize("t_end", [100e-6, 200e-6])
def test_wakeup_refuses_a_drifting_final_value(tmp_path, t_end):
    # A 100 us run would take its last sample as final and print about 75 us; the bench's
    # 200 us run still drifts by about 0.04% over its last 50 us.
    write_raw(tmp_path / "wakeup.raw", clock_run(t_end, review_case_1))
    done = run("wakeup", tmp_path)
    assert done.returncode != 0
    assert "drift" in done.stderr


def test_wakeup_long_run_finds_the_true_time(tmp_path):
    write_raw(tmp_path / "wakeup.raw", clock_run(1000e-6, review_case_1))
    done = run("wakeup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["t_us"] == pytest.approx(230, abs=3)

"""Tests of design/measure.py on waveforms written here (ngspice binary rawfiles made by the
test itself): a run without READY, or too short for its window, gives no figure and a
non-zero exit; the wake-up figure refuses a run whose final value still drifts (second
review, case 1); a clean run gives the expected figures; the alias figure reads a planted
alias beside its reference and refuses a dead or toneless run."""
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


def clock_run(t_end, held_of_t, t_ready=20e-6, t_en=1e-6, pins_of_t=None, grid_s=None, kick_v=0.0):
    """Waveforms of a run: CLK with 0.5 ns edges, READY rising at t_ready (or never, if None),
    OUTP - OUTN equal to held_of_t(t_edge - TS) from each rising edge on, and the ADC's
    capacitors as in benches/frame.inc: tracking OUTP - OUTN while CLK is low, holding for
    0.05 ns after CLK's 50% crossing, then reset to AVDD/2 until CLK falls. kick_v is a kick
    that each rising CLK edge puts on the capacitors from 0.2 ns before its 50% crossing until
    the hold ends. pins_of_t gives INP - INN on a grid of grid_s."""
    edges = np.arange(100e-9, t_end, TS)
    falls = edges + TS / 2
    marks = [edges - 0.3e-9, edges - 0.25e-9, edges - 0.2e-9, edges, edges + 0.05e-9, edges + 0.25e-9,
             falls - 0.25e-9, falls + 0.25e-9, falls + 1e-9, [0.0, t_end]]
    if grid_s:
        marks.append(np.arange(0.0, t_end, grid_s))
    t = np.unique(np.concatenate(marks))
    t = t[t <= t_end]

    # CLK: 0.5 ns ramps centred on each edge
    k = np.searchsorted(edges, t, side="right") - 1
    since = t - edges[np.maximum(k, 0)]
    until = np.where(k + 1 < edges.size, edges[np.minimum(k + 1, edges.size - 1)] - t, np.inf)
    clk = np.where(since < TS / 2 - 0.25e-9, np.clip((since + 0.25e-9) / 0.5e-9, 0, 1),
                   1 - np.clip((since - TS / 2 + 0.25e-9) / 0.5e-9, 0, 1))
    clk = np.where(until < 0.25e-9, (0.25e-9 - until) / 0.5e-9, clk)
    clk[(k < 0) & (until >= 0.25e-9)] = 0.0
    clk *= DVDD

    # OUTP - OUTN and the ADC's capacitors
    y = np.where(k >= 0, held_of_t(edges[np.maximum(k, 0)] - TS), 0.0)
    y_before = np.where(k >= 1, held_of_t(edges[np.maximum(k - 1, 0)] - TS), 0.0)
    adc = np.where(since >= TS / 2 + 0.25e-9, y, 0.0)
    adc = np.where(since < 0.05e-9, y_before, adc)
    ramp = (since >= 0.05e-9) & (since < 0.25e-9)
    adc = np.where(ramp, y_before * (1 - (since - 0.05e-9) / 0.2e-9), adc)
    adc = np.where(k < 0, 0.0, adc)
    adc = adc + kick_v * ((until <= 0.2e-9) | ((k >= 0) & (since < 0.05e-9)))

    ready = np.zeros_like(t) if t_ready is None else np.where(t > t_ready, DVDD, 0.0)
    en = np.where(t > t_en, DVDD, 0.0)
    pins = pins_of_t(t) if pins_of_t else np.zeros_like(t)
    return {"time": t, "v(clk)": clk, "v(ready)": ready, "v(dvdd)": np.full_like(t, DVDD),
            "v(en)": en, "v(adcp)": 1.65 + adc / 2, "v(adcn)": 1.65 - adc / 2,
            "v(outp)": 1.65 + y / 2, "v(outn)": 1.65 - y / 2,
            "v(xdut.ytp)": 1.65 + y / 2, "v(xdut.ytn)": 1.65 - y / 2,
            "v(inp)": 1.65 + pins / 2, "v(inn)": 1.65 - pins / 2}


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


def test_tone_held_samples_miss_a_kick_at_the_clock_edge(tmp_path):
    # DR-23: a 0.4 mV kick around CLK's 50% crossing must not reach the held samples.
    write_raw(tmp_path / "tone.raw", clock_run(180e-6, lambda t: 0.79 * np.sin(2 * np.pi * 1e4 * t), kick_v=4e-4))
    done = run("tone", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(20 * np.log10(0.79 / 0.8), abs=1e-4)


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


# ---- alias: the 2.54 MHz tone's 20 kHz alias and the 1 kHz reference in one run ----------

T_ZERO = 90e-6
SOURCE = 0.25


def alias_run(tmp_path, alias_v, ref_v=0.99 * SOURCE, ref_delay_s=0.0, tone_v=SOURCE, side_tone=SOURCE):
    def held_of_t(t):
        return (ref_v * np.sin(2 * np.pi * 1e3 * (t - T_ZERO - ref_delay_s))
                + alias_v * np.sin(2 * np.pi * 20e3 * t + 0.7) + 2e-3)

    def pins_of_t(t):
        return tone_v * np.sin(2 * np.pi * 2.54e6 * t) + SOURCE * np.sin(2 * np.pi * 1e3 * (t - T_ZERO))

    write_raw(tmp_path / "alias.raw", clock_run(125e-6, held_of_t, t_ready=25e-6, pins_of_t=pins_of_t, grid_s=20e-9))
    (tmp_path / "alias.side").write_text(f"tzero = {T_ZERO}\ntone_v = {side_tone}\n")


@pytest.mark.parametrize("rejection_db", [66.0, 84.0, 100.0])
def test_alias_reads_a_planted_alias(tmp_path, rejection_db):
    print(f"planting an alias {rejection_db} dB below a 1 kHz reference delayed by 1 us")
    alias_run(tmp_path, 0.99 * SOURCE * 10 ** (-rejection_db / 20), ref_delay_s=1e-6)
    done = run("alias", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["rejection_db"] == pytest.approx(rejection_db, abs=0.05)
    assert got["ref_mv"] == pytest.approx(247.5, rel=1e-3)


def test_alias_refuses_a_dead_run(tmp_path):
    alias_run(tmp_path, 0.0, ref_v=0.0)
    done = run("alias", tmp_path)
    assert done.returncode != 0
    assert "reference" in done.stderr
    assert "rejection_db" not in done.stdout


def test_alias_refuses_an_inverted_reference(tmp_path):
    alias_run(tmp_path, 1e-5, ref_v=-0.99 * SOURCE)
    done = run("alias", tmp_path)
    assert done.returncode != 0
    assert "rejection_db" not in done.stdout


def test_alias_refuses_a_run_without_its_tone(tmp_path):
    alias_run(tmp_path, 1e-9, tone_v=0.0)
    done = run("alias", tmp_path)
    assert done.returncode != 0
    assert "2.54 MHz" in done.stderr


def test_alias_floor_refuses_a_run_with_the_tone(tmp_path):
    alias_run(tmp_path, 1e-5)
    done = run("alias_floor", tmp_path)
    assert done.returncode != 0
    assert "floor" in done.stderr


def test_alias_floor_reads_without_the_tone(tmp_path):
    alias_run(tmp_path, 0.99 * SOURCE * 10 ** (-110 / 20), tone_v=0.0, side_tone=0.0)
    done = run("alias_floor", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["rejection_db"] == pytest.approx(110, abs=0.1)


def test_alias_without_its_side_file_gives_no_value(tmp_path):
    alias_run(tmp_path, 1e-5)
    (tmp_path / "alias.side").unlink()
    done = run("alias", tmp_path)
    assert done.returncode != 0
    assert "rejection_db" not in done.stdout

"""Tests of design/measure.py on planted runs."""
import io
import os
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "design", "measure.py")
sys.path.insert(0, os.path.join(ROOT, "design"))
import measure  # noqa: E402

TS = 1 / 2.56e6
DVDD = 1.2
FS = 0.8
T_EN = 2.5e-6               # EN's rise in the benches but supply
READY_MAX = 25e-6           # READY at most this long after EN; the benches' run lengths follow from it
T_READY = T_EN + 20e-6
LATEST_READY = T_EN + READY_MAX


# ---- planted runs -----------------------------------------------------------------------

def write_raw(path, vectors):
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(np.column_stack([vectors[k] for k in names]).astype("<f8").tobytes())


def write_cpu(folder, stem, sim_us, cpu_s=900.0):
    (folder / f"{stem}.cpu").write_text(f"sim_us = {sim_us:g}\ncpu_s = {cpu_s:g}\n")


def run_edges(t_end):
    return np.arange(100e-9, t_end, TS)


def window_edges(t_end, start_s, count):
    """The CLK edges of a count-sample window that opens at start_s."""
    edges = run_edges(t_end)
    first = np.searchsorted(edges, start_s)
    return edges[first:first + count]


def clock_run(t_end, held_of_t, t_ready=T_READY, t_en=T_EN, pins_of_t=None, grid_s=None, kick_v=0.0,
              yt_high_of_y=None, swap=False, adc_before_edge_v=0.0, ready_of_t=None, marks_s=()):
    """Waveforms of a run: CLK with 0.5 ns edges centred on 100 ns + k TS, READY rising at
    t_ready (never if None), OUTP - OUTN equal to held_of_t(edge - TS) from 5 ns after each
    rising edge on (the S/H burst), and the ADC's capacitors as in benches/frame.inc: the
    track switch opens over the CLK edge, the capacitors hold until 0.75 ns after its 50%
    crossing, are reset to AVDD/2 over the next 0.5 ns, and track OUTP - OUTN again from
    0.75 ns after CLK falls. The ADC so holds held_of_t(edge - 2 TS) at each rising edge.
    kick_v: a kick on OUTP - OUTN from CLK's 50% crossing to 0.65 ns after it, while the
    ADC's track switch opens and holds (DR-23). yt_high_of_y(y): what yt adds to y while CLK
    is high (a kick area). pins_of_t: INP - INN on a grid of grid_s. swap: OUTP and OUTN
    (and the ADC's, yt's) swapped. adc_before_edge_v: a disturbance on the ADC's capacitors
    from 1 ns to 0.25 ns before each rising edge, gone before the track switch opens.
    ready_of_t: READY instead of its rise at t_ready. marks_s: more time points."""
    edges = run_edges(t_end)
    falls = edges + TS / 2
    marks = [edges - 0.25e-9, edges - 1e-13, edges, edges + 0.25e-9, edges + 0.65e-9, edges + 0.75e-9,
             edges + 1.25e-9, edges + 5e-9, edges + 5.5e-9, falls - 0.25e-9, falls + 0.25e-9,
             falls + 0.75e-9, falls + 1.25e-9, [0.0, t_end], np.asarray(marks_s, dtype=float),
             edges - 1e-9, edges - 0.9e-9, edges - 0.35e-9,
             [t_en, t_en + 1e-13] + ([t_ready, t_ready + 1e-13] if t_ready else [])]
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

    # OUTP - OUTN: the new held value from the S/H burst 5 ns after CLK rises
    y_new = np.where(k >= 0, held_of_t(edges[np.maximum(k, 0)] - TS), 0.0)
    y_old = np.where(k >= 1, held_of_t(edges[np.maximum(k - 1, 0)] - TS), 0.0)
    burst = np.clip((since - 5e-9) / 0.5e-9, 0, 1)
    y = np.where(k >= 0, y_old + (y_new - y_old) * burst, 0.0)
    # the ADC's capacitors: hold y_old, reset, then track y_new after CLK falls
    reset = np.clip((since - 0.75e-9) / 0.5e-9, 0, 1)
    track = np.clip((since - TS / 2 - 0.75e-9) / 0.5e-9, 0, 1)
    adc = np.where(since < TS / 2, y_old * (1 - reset), y_new * track)
    adc = np.where(k < 0, 0.0, adc)
    before_edge = np.clip((1e-9 - until) / 0.1e-9, 0, 1) * np.clip((until - 0.25e-9) / 0.1e-9, 0, 1)
    adc = adc + adc_before_edge_v * before_edge
    y = y + kick_v * ((k >= 0) & (since >= 0) & (since < 0.65e-9))
    yt = y.copy()
    if yt_high_of_y is not None:
        yt = yt + np.where((k >= 0) & (since < TS / 2), yt_high_of_y(y_new), 0.0)

    sign = -1 if swap else 1
    ready = np.zeros_like(t) if t_ready is None else np.where(t > t_ready, DVDD, 0.0)
    if ready_of_t is not None:
        ready = ready_of_t(t)
    en = np.where(t > t_en, DVDD, 0.0)
    pins = pins_of_t(t) if pins_of_t else np.zeros_like(t)
    return {"time": t, "v(clk)": clk, "v(ready)": ready, "v(dvdd)": np.full_like(t, DVDD),
            "v(en)": en, "v(adcp)": 1.65 + sign * adc / 2, "v(adcn)": 1.65 - sign * adc / 2,
            "v(outp)": 1.65 + sign * y / 2, "v(outn)": 1.65 - sign * y / 2,
            "v(xdut.ytp)": 1.65 + sign * yt / 2, "v(xdut.ytn)": 1.65 - sign * yt / 2,
            "v(inp)": 1.65 + pins / 2, "v(inn)": 1.65 - pins / 2}


class Done:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def run(bench, folder, module=None):
    """measure.main() on a folder; module is measure or a copy with a planted slip."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = (module or measure).main(["measure.py", bench, str(folder)])
    return Done(code, out.getvalue(), err.getvalue())


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


def passes(done):
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def refuses(done, words=""):
    assert done.returncode != 0, f"expected no value, got:\n{done.stdout}"
    assert done.stdout == "", f"a refused run printed:\n{done.stdout}"
    assert words in done.stderr, done.stderr


# ---- tone -------------------------------------------------------------------------------

TONE_END = T_EN + READY_MAX + 40e-6 + 258 * TS


def sine(amplitude, harmonics=()):
    """held_of_t for a 10 kHz sine at the source's phase with (order, dB, phase) harmonics."""
    def held_of_t(t):
        w = 2 * np.pi * 1e4 * t
        y = amplitude * np.sin(w)
        for order, level_db, phase in harmonics:
            y = y + amplitude * 10 ** (level_db / 20) * np.sin(order * w + phase)
        return y
    return held_of_t


def tone_run(folder, held_of_t, t_end=TONE_END, **kw):
    write_raw(folder / "tone.raw", clock_run(t_end, held_of_t, **kw))
    write_cpu(folder, "tone", t_end * 1e6)


def case_tone_clean(folder, m=None):
    tone_run(folder, sine(0.79))
    got = passes(run("tone", folder, m))
    assert got["gain_db"] == pytest.approx(20 * np.log10(0.79 / FS), abs=1e-4)
    # the ADC holds the output of the period before: x two periods back
    assert got["phase_deg"] == pytest.approx(-360 * 1e4 * 2 * TS, abs=0.01)
    assert got["thd_db"] < -150
    assert got["t_ready_us"] == pytest.approx(T_READY * 1e6, abs=1e-3)


def case_tone_thd(folder, m=None):
    print("planting H2 at -80 dB and H3 at -90 dB")
    tone_run(folder, sine(0.79, [(2, -80, 0.3), (3, -90, 1.1)]))
    got = passes(run("tone", folder, m))
    assert got["hd2_db"] == pytest.approx(-80, abs=0.01)
    assert got["hd3_db"] == pytest.approx(-90, abs=0.01)
    assert got["thd_db"] == pytest.approx(10 * np.log10(1e-8 + 1e-9), abs=0.01)
    assert got["sinad_db"] == pytest.approx(-10 * np.log10(1e-8 + 1e-9), abs=0.01)
    assert got["gain_db"] == pytest.approx(20 * np.log10(0.79 / FS), abs=1e-4)


def case_tone_thd_to_h9(folder, m=None):
    # THD counts H2 to H9; H10 is in SINAD only
    print("planting H5 at -80 dB, H9 at -100 dB and H10 at -90 dB")
    tone_run(folder, sine(0.79, [(5, -80, 0.4), (9, -100, 2.0), (10, -90, 0.9)]))
    got = passes(run("tone", folder, m))
    assert got["thd_db"] == pytest.approx(10 * np.log10(1e-8 + 1e-10), abs=0.01)
    assert got["sinad_db"] == pytest.approx(-10 * np.log10(1e-8 + 1e-10 + 1e-9), abs=0.01)
    assert got["hd2_db"] < -150 and got["hd3_db"] < -150


def case_tone_sinad_at_half_the_clock(folder, m=None):
    # SINAD counts the bin at fs/2 by half: a component at fs/2 holds all its power there
    print("planting a component at fs/2, 80 dB below the tone's peak")
    level = 0.79 * 1e-4
    tone_run(folder, lambda t: sine(0.79)(t) + level * np.cos(np.pi * (t - 100e-9) / TS))
    got = passes(run("tone", folder, m))
    assert got["sinad_db"] == pytest.approx(10 * np.log10(0.79 ** 2 / 2 / level ** 2), abs=0.01)
    assert got["thd_db"] < -150


def tone_dirty_until(t_settle_s):
    """10% of H3 in the held samples read before t_settle_s."""
    def held_of_t(t):
        early = t + 2 * TS < t_settle_s
        return sine(0.79)(t) + np.where(early, 0.079 * np.sin(3 * 2 * np.pi * 1e4 * t), 0.0)
    return held_of_t


def case_tone_window_opens_40us_after_ready(folder, m=None):
    print("planting 10% of H3 until READY + 40 us")
    tone_run(folder, tone_dirty_until(T_READY + 40e-6))
    got = passes(run("tone", folder, m))
    assert got["thd_db"] < -150


def case_tone_latest_ready(folder, m=None):
    print(f"planting READY at {LATEST_READY*1e6:.1f} us, H3 until 40 us after it")
    tone_run(folder, tone_dirty_until(LATEST_READY + 40e-6), t_ready=LATEST_READY)
    got = passes(run("tone", folder, m))
    assert got["thd_db"] < -150
    assert got["t_ready_us"] == pytest.approx(LATEST_READY * 1e6, abs=1e-3)


def case_tone_inverted(folder, m=None):
    tone_run(folder, sine(-0.79))
    refuses(run("tone", folder, m), "swapped")


def case_tone_swapped(folder, m=None):
    tone_run(folder, sine(0.79), swap=True)
    refuses(run("tone", folder, m), "swapped")


def case_tone_kick(folder, m=None):
    # yt carries +0.04% of y while CLK is high: a kick area of 0.02% of y each period, on top
    # of what the swap 5 ns after CLK rising leaves in a period counted from CLK rising.
    base = folder / "without"
    base.mkdir()
    tone_run(base, sine(0.79))
    without = passes(run("tone", base, m))
    assert abs(without["kick_lin_pct"]) < 1e-3
    tone_run(folder, sine(0.79), yt_high_of_y=lambda y: 4e-4 * y)
    got = passes(run("tone", folder, m))
    assert got["kick_lin_pct"] - without["kick_lin_pct"] == pytest.approx(0.02 * np.cos(2 * np.pi / 256), rel=2e-3)
    assert abs(got["kick_mean_uv"]) < 0.5


def case_tone_held_samples_miss_a_kick_at_the_clock_edge(folder, m=None):
    # DR-23: a 0.4 mV kick around CLK's 50% crossing must not reach the held samples.
    tone_run(folder, sine(0.79), kick_v=4e-4)
    got = passes(run("tone", folder, m))
    assert got["gain_db"] == pytest.approx(20 * np.log10(0.79 / FS), abs=1e-4)


def case_run_time(folder, m=None):
    tone_run(folder, sine(0.79))
    write_cpu(folder, "tone", TONE_END * 1e6, cpu_s=1200)
    got = passes(run("tone", folder, m))
    assert got["cpu_s"] == 1200
    assert got["sim_us"] == pytest.approx(TONE_END * 1e6, abs=1e-3)
    assert got["rate_min_per_100us"] == pytest.approx(20 / (TONE_END / 100e-6), abs=1e-3)


def case_non_finite_figure(folder, m=None):
    print("planting cpu_s = inf")
    tone_run(folder, sine(0.79))
    write_cpu(folder, "tone", TONE_END * 1e6, cpu_s=np.inf)
    refuses(run("tone", folder, m), "non-finite")


def ready_restarting(t_fall, t_rise):
    """READY rising at T_READY, low again from t_fall to t_rise."""
    return lambda t: np.where((t > T_READY) & ~((t > t_fall) & (t <= t_rise)), DVDD, 0.0)


def case_ready_restart(folder, m=None):
    print("planting READY falling at 30 us and rising again at 32 us")
    tone_run(folder, sine(0.79), ready_of_t=ready_restarting(30e-6, 32e-6),
             marks_s=[30e-6, 30e-6 + 1e-13, 32e-6, 32e-6 + 1e-13])
    refuses(run("tone", folder, m), "restarted")


def case_ready_restart_inside_the_window(folder, m=None):
    print("planting READY falling at 100 us and rising again at 100.5 us")
    tone_run(folder, sine(0.79), ready_of_t=ready_restarting(100e-6, 100.5e-6),
             marks_s=[100e-6, 100e-6 + 1e-13, 100.5e-6, 100.5e-6 + 1e-13])
    refuses(run("tone", folder, m), "restarted")


def test_tone_clean(tmp_path):
    case_tone_clean(tmp_path)


def test_tone_thd(tmp_path):
    case_tone_thd(tmp_path)


def test_tone_thd_to_h9(tmp_path):
    case_tone_thd_to_h9(tmp_path)


def test_tone_sinad_at_half_the_clock(tmp_path):
    case_tone_sinad_at_half_the_clock(tmp_path)


def test_tone_window_opens_40us_after_ready(tmp_path):
    case_tone_window_opens_40us_after_ready(tmp_path)


def test_tone_latest_ready(tmp_path):
    case_tone_latest_ready(tmp_path)


def test_tone_inverted_gives_no_value(tmp_path):
    case_tone_inverted(tmp_path)


def test_tone_swapped_outputs_give_no_value(tmp_path):
    case_tone_swapped(tmp_path)


def test_tone_kick_area(tmp_path):
    case_tone_kick(tmp_path)


def test_tone_held_samples_miss_a_kick_at_the_clock_edge(tmp_path):
    case_tone_held_samples_miss_a_kick_at_the_clock_edge(tmp_path)


def test_run_time_figures(tmp_path):
    case_run_time(tmp_path)


def test_non_finite_figure_gives_no_value(tmp_path):
    case_non_finite_figure(tmp_path)


def test_ready_restart_gives_no_value(tmp_path):
    case_ready_restart(tmp_path)


def test_ready_restart_inside_the_window_gives_no_value(tmp_path):
    case_ready_restart_inside_the_window(tmp_path)


def case_ready_runt_at_the_threshold(folder, m=None):
    print("planting a READY runt that touches half DVDD at 10 us")
    def ready_of_t(t):
        return np.where(t > T_READY, DVDD, np.interp(t, [0, 9.9e-6, 10e-6, 10.1e-6, 1], [0, 0, DVDD / 2, 0, 0]))
    tone_run(folder, sine(0.79), ready_of_t=ready_of_t, marks_s=[9.9e-6, 10e-6, 10.1e-6])
    refuses(run("tone", folder, m), "restarted")


def test_ready_runt_at_the_threshold_gives_no_value(tmp_path):
    case_ready_runt_at_the_threshold(tmp_path)


def test_tone_without_ready_gives_no_value(tmp_path):
    tone_run(tmp_path, sine(0.8), t_ready=None)
    refuses(run("tone", tmp_path), "READY never rose")


def test_tone_too_short_gives_no_value(tmp_path):
    # the latest READY, in a run two periods shorter than the bench's
    tone_run(tmp_path, sine(0.8), t_end=TONE_END - 2 * TS, t_ready=LATEST_READY)
    refuses(run("tone", tmp_path), "run ends")


def test_tone_run_time_of_another_run_gives_no_value(tmp_path):
    tone_run(tmp_path, sine(0.79))
    write_cpu(tmp_path, "tone", 145)   # the run before this change was 145 us
    refuses(run("tone", tmp_path), "sim_us")


def test_tone_nan_waveform_gives_no_value(tmp_path):
    vectors = clock_run(180e-6, sine(0.79))
    vectors["v(adcp)"][vectors["time"].size // 2] = np.nan
    write_raw(tmp_path / "tone.raw", vectors)
    write_cpu(tmp_path, "tone", 180)
    refuses(run("tone", tmp_path), "non-finite")


def test_tone_as_a_command(tmp_path):
    tone_run(tmp_path, sine(0.79))
    done = subprocess.run([sys.executable, MEASURE, "tone", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(20 * np.log10(0.79 / FS), abs=1e-4)
    tone_run(tmp_path, sine(-0.79))
    done = subprocess.run([sys.executable, MEASURE, "tone", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""


# ---- dcgain -----------------------------------------------------------------------------

T_STEP = T_EN + READY_MAX + 10e-6 + 15 * TS
DC_END = T_STEP + 10e-6 + 15 * TS


def dc_held(gain_db=0.0, offset=1e-3, t_ready=T_READY):
    """+1/2 FS until T_STEP, then -1/2 FS, through a gain; 10% off until a sample before
    each window opens (READY + 10 us, T_STEP + 10 us)."""
    gain = 10 ** (gain_db / 20)

    def held_of_t(t):
        x = np.where(t < T_STEP, FS / 2, -FS / 2)
        early = (t < t_ready + 10e-6 - 2 * TS) | ((t >= T_STEP) & (t < T_STEP + 10e-6 - 2 * TS))
        return gain * x * np.where(early, 1.1, 1.0) + offset
    return held_of_t


def dc_run(folder, held_of_t, t_ready=T_READY, **kw):
    write_raw(folder / "dcgain.raw", clock_run(DC_END, held_of_t, t_ready=t_ready, **kw))
    (folder / "dcgain.tstep").write_text(f"tstep = {T_STEP}\n")
    write_cpu(folder, "dcgain", DC_END * 1e6)


def case_dcgain_known(folder, m=None):
    print("planting a gain of -0.05 dB and a 1 mV offset")
    dc_run(folder, dc_held(-0.05))
    got = passes(run("dcgain", folder, m))
    assert got["gain_db"] == pytest.approx(-0.05, abs=0.001)
    assert got["offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert got["t_ready_us"] == pytest.approx(T_READY * 1e6, abs=1e-3)


def case_dcgain_thirteen_samples(folder, m=None):
    # +13 mV on the 13th sample of both windows moves the offset by 1 mV and not the gain;
    # +40 mV on the 14th sample of the +1/2 FS window moves nothing
    print("planting +13 mV on each window's 13th held sample and +40 mV on the first's 14th")
    windows = [window_edges(DC_END, start, 14) for start in (T_READY + 10e-6, T_STEP + 10e-6)]
    plants = [(windows[0][12], 13e-3), (windows[1][12], 13e-3), (windows[0][13], 40e-3)]

    def held_of_t(t):
        y = dc_held(-0.05)(t)
        for edge, extra in plants:
            y = y + np.where(np.abs(t + 2 * TS - edge) < TS / 2, extra, 0.0)
        return y
    dc_run(folder, held_of_t)
    got = passes(run("dcgain", folder, m))
    assert got["gain_db"] == pytest.approx(-0.05, abs=0.001)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-3)


def case_dcgain_held_samples_miss_a_disturbance_before_the_clock_edge(folder, m=None):
    # 0.4 mV on the ADC's capacitors until 0.25 ns before CLK rises, tracked away before the hold
    print("planting 0.4 mV on the ADC's capacitors up to 0.25 ns before each CLK edge")
    dc_run(folder, dc_held(-0.05), adc_before_edge_v=4e-4)
    got = passes(run("dcgain", folder, m))
    assert got["offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert got["gain_db"] == pytest.approx(-0.05, abs=0.001)


def case_dcgain_reversed(folder, m=None):
    dc_run(folder, dc_held(-0.05), swap=True)
    refuses(run("dcgain", folder, m), "swapped")


def case_dcgain_kick(folder, m=None):
    # yt 80 uV above y while CLK is high: 40 uV of kick area, 50 ppm of FS, at both levels
    dc_run(folder, dc_held(), yt_high_of_y=lambda y: 80e-6)
    got = passes(run("dcgain", folder, m))
    assert got["kick_pos_ppm"] == pytest.approx(50, abs=0.1)
    assert got["kick_neg_ppm"] == pytest.approx(50, abs=0.1)


def case_dcgain_ready_too_late(folder, m=None):
    # READY + 10 us + 13 samples passes the step
    t_ready = LATEST_READY + 1e-6
    dc_run(folder, dc_held(t_ready=t_ready), t_ready=t_ready)
    refuses(run("dcgain", folder, m), "no 13-sample")


def case_dcgain_latest_ready(folder, m=None):
    # the window's 14th edge (its kick period's end) still falls before the step
    print(f"planting READY at {LATEST_READY*1e6:.1f} us")
    dc_run(folder, dc_held(-0.05, t_ready=LATEST_READY), t_ready=LATEST_READY)
    got = passes(run("dcgain", folder, m))
    assert got["gain_db"] == pytest.approx(-0.05, abs=0.001)
    assert got["offset_mv"] == pytest.approx(1.0, abs=1e-3)


def test_dcgain_known_gain(tmp_path):
    case_dcgain_known(tmp_path)


def test_dcgain_mean_of_thirteen_samples(tmp_path):
    case_dcgain_thirteen_samples(tmp_path)


def test_dcgain_held_samples_miss_a_disturbance_before_the_clock_edge(tmp_path):
    case_dcgain_held_samples_miss_a_disturbance_before_the_clock_edge(tmp_path)


def test_dcgain_reversed_sign_gives_no_value(tmp_path):
    case_dcgain_reversed(tmp_path)


def test_dcgain_kick_area(tmp_path):
    case_dcgain_kick(tmp_path)


def test_dcgain_ready_too_late_gives_no_value(tmp_path):
    case_dcgain_ready_too_late(tmp_path)


def test_dcgain_latest_ready(tmp_path):
    case_dcgain_latest_ready(tmp_path)


# ---- wakeup -----------------------------------------------------------------------------

WAKE_END = 130e-6


def wake_run(folder, held_of_t, t_end=WAKE_END):
    write_raw(folder / "wakeup.raw", clock_run(t_end, held_of_t))
    write_cpu(folder, "wakeup", t_end * 1e6)


def review_case_1(t):
    """Second review, case 1: a 1% error decaying with 100 us reaches 0.1% only after 230 us."""
    return 0.6 * (1 + 0.01 * np.exp(-np.maximum(t - T_EN, 0) / 100e-6))


def case_wakeup_review_case_1(folder, m=None):
    # The 130 us run's last 25 us still drift by about 0.04% (limit 0.02%).
    wake_run(folder, review_case_1)
    refuses(run("wakeup", folder, m), "drift")


def planted_wakeup(t_settle, high=1.05):
    """Held samples read at edges before t_settle are high by a factor, exact from it on."""
    return lambda t: 0.6 * np.where(t + 2 * TS < t_settle, high, 1.0)


def case_wakeup_planted(folder, shift_s, m=None):
    edge = 100e-9 + 100 * TS
    t_settle = edge + shift_s
    print(f"planting wake-up at {t_settle*1e6:.3f} us ({shift_s*1e6:+.1f} us from a CLK edge)")
    wake_run(folder, planted_wakeup(t_settle))
    got = passes(run("wakeup", folder, m))
    t_read = got["t_us"] * 1e-6 + T_EN
    assert 0 <= t_read - t_settle < TS, f"read {t_read*1e6:.3f} us for {t_settle*1e6:.3f} us"
    assert got["final_v"] == pytest.approx(0.6, abs=1e-9)


def case_wakeup_late(folder, m=None):
    # settled 35 us before the run ends: outside the final 25 us, so it is read
    wake_run(folder, planted_wakeup(95e-6))
    got = passes(run("wakeup", folder, m))
    assert got["t_us"] == pytest.approx(95 - T_EN * 1e6, abs=0.4)


def drifting_wakeup(drift):
    """Settled from 40 us on, but for a ramp whose two halves of the final 25 us (32 samples
    each) differ by drift of the final value."""
    slope = drift / (32 * TS)
    return lambda t: 0.6 * np.where(t + 2 * TS < 40e-6, 1.05, 1 + slope * (t + 2 * TS - (WAKE_END - 12.5e-6)))


def case_wakeup_drift_just_over_the_limit(folder, m=None):
    # 0.021% of 0.6 V is 126 uV: under a limit of 0.02% taken as 200 uV
    print("planting a final drift of 0.021%")
    wake_run(folder, drifting_wakeup(2.1e-4))
    refuses(run("wakeup", folder, m), "drift")


def case_wakeup_drift_just_under_the_limit(folder, m=None):
    print("planting a final drift of 0.019%")
    wake_run(folder, drifting_wakeup(1.9e-4))
    got = passes(run("wakeup", folder, m))
    assert got["drift_pct"] == pytest.approx(0.019, abs=1e-4)
    assert got["final_v"] == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("t_end", [100e-6, WAKE_END])
def test_wakeup_refuses_a_drifting_final_value(tmp_path, t_end):
    if t_end == WAKE_END:
        case_wakeup_review_case_1(tmp_path)
    else:
        wake_run(tmp_path, review_case_1, t_end)
        refuses(run("wakeup", tmp_path), "drift")


def test_wakeup_long_run_finds_the_true_time(tmp_path):
    wake_run(tmp_path, review_case_1, 1000e-6)
    assert passes(run("wakeup", tmp_path))["t_us"] == pytest.approx(230, abs=3)


@pytest.mark.parametrize("shift_s", [0.2e-6, -0.2e-6])
def test_wakeup_planted_time(tmp_path, shift_s):
    case_wakeup_planted(tmp_path, shift_s)


def test_wakeup_late(tmp_path):
    case_wakeup_late(tmp_path)


def test_wakeup_drift_just_over_the_limit_gives_no_value(tmp_path):
    case_wakeup_drift_just_over_the_limit(tmp_path)


def test_wakeup_drift_just_under_the_limit(tmp_path):
    case_wakeup_drift_just_under_the_limit(tmp_path)


def test_wakeup_swapped_gives_no_value(tmp_path):
    write_raw(tmp_path / "wakeup.raw", clock_run(WAKE_END, planted_wakeup(40e-6), swap=True))
    write_cpu(tmp_path, "wakeup", 130)
    refuses(run("wakeup", tmp_path), "swapped")


def test_wakeup_settling_inside_the_final_window_gives_no_value(tmp_path):
    # 0.15% high for the first two samples of the final 25 us: outside the band, inside the drift limit
    wake_run(tmp_path, planted_wakeup(WAKE_END - 25e-6 + 0.5e-6, high=1.0015))
    refuses(run("wakeup", tmp_path), "final window")


# ---- supply -----------------------------------------------------------------------------

SUPPLY_EN = 38e-6
SUPPLY_READY = SUPPLY_EN + 20e-6
SUPPLY_LATEST_READY = SUPPLY_EN + READY_MAX
SUPPLY_END = SUPPLY_EN + READY_MAX + 10e-6 + 34 * TS
VIN = 0.4


def supply_run(folder, off_en_a, off_dvdd_a, active_a=0.45e-3, t_ready=SUPPLY_READY, follow=1.0, off_bump_a=0.0,
               settling=1.1):
    """AVDD current: off_en_a with EN low (5-20 us), off_dvdd_a with DVDD absent (21.5-35 us),
    10 uA elsewhere before READY; 0.3 mA more from READY to READY + 10 us; then active_a +- 0.1 mA,
    high while CLK is high. A 10 uA spike just before each 8-period off window, and off_bump_a
    more from 7 to 2 periods before its end. Held samples: 0 until READY, settling times the
    0.4 V input until READY + 10 us, then follow times it."""
    ends = (20e-6, 35e-6)
    bumps = [(end - 7 * TS, end - 2 * TS) for end in ends]
    marks = [x for a, b in bumps for x in (a - 1e-13, a, b, b + 1e-13)]

    def held_of_t(t):
        read = t + 2 * TS
        return VIN * np.where(read < t_ready, 0.0, np.where(read < t_ready + 10e-6, settling, follow))
    vectors = clock_run(SUPPLY_END, held_of_t, t_ready=t_ready, t_en=SUPPLY_EN, grid_s=50e-9, marks_s=marks)
    t = vectors["time"]
    clk_high = vectors["v(clk)"] >= DVDD / 2
    current = np.full_like(t, 10e-6)
    current[(t >= 5e-6) & (t <= 20.2e-6)] = off_en_a
    current[(t >= 21.5e-6) & (t <= 35.2e-6)] = off_dvdd_a
    for end, (a, b) in zip(ends, bumps):
        start = end - 8 * TS
        current[(t > start - 1e-6) & (t < start - 0.1e-6)] = 10e-6
        current[(t >= a) & (t <= b)] += off_bump_a
    after = t > t_ready
    current[after] = active_a + np.where(clk_high[after], 1e-4, -1e-4)
    current[after & (t < t_ready + 10e-6)] += 0.3e-3
    dvdd = np.interp(t, [0, 20e-6, 21e-6, 35e-6, 36e-6, 1], [DVDD, DVDD, 0, 0, DVDD, DVDD])
    vectors.update({"i(vavdd)": -current, "v(dvdd)": dvdd})
    write_raw(folder / "supply.raw", vectors)
    (folder / "supply.times").write_text(f"off_en_end=20e-6 off_dvdd_end=35e-6 en_rise={SUPPLY_EN} vin={VIN}\n")
    write_cpu(folder, "supply", SUPPLY_END * 1e6)


def case_supply_en_low_worse(folder, m=None):
    supply_run(folder, 0.30e-6, 0.10e-6)
    got = passes(run("supply", folder, m))
    assert got["off_en_ua"] == pytest.approx(0.30, abs=1e-4)
    assert got["off_nodvdd_ua"] == pytest.approx(0.10, abs=1e-4)
    assert got["off_ua"] == pytest.approx(0.30, abs=1e-4)
    assert got["active_ma"] == pytest.approx(0.45, abs=1e-4)
    assert got["follow_pct"] == pytest.approx(100, abs=1e-3)
    assert got["t_ready_us"] == pytest.approx((SUPPLY_READY - SUPPLY_EN) * 1e6, abs=1e-3)


def case_supply_dvdd_absent_worse(folder, m=None):
    supply_run(folder, 0.10e-6, 0.30e-6)
    got = passes(run("supply", folder, m))
    assert got["off_en_ua"] == pytest.approx(0.10, abs=1e-4)
    assert got["off_nodvdd_ua"] == pytest.approx(0.30, abs=1e-4)
    assert got["off_ua"] == pytest.approx(0.30, abs=1e-4)


def case_supply_off_windows_of_eight_periods(folder, m=None):
    print("planting 0.4 uA more from 7 to 2 periods before each off window's end")
    supply_run(folder, 0.30e-6, 0.10e-6, off_bump_a=0.4e-6)
    got = passes(run("supply", folder, m))
    assert got["off_en_ua"] == pytest.approx(0.30 + 0.4 * 5 / 8, abs=1e-4)
    assert got["off_nodvdd_ua"] == pytest.approx(0.10 + 0.4 * 5 / 8, abs=1e-4)


def case_supply_active_window_opens_10us_after_ready(folder, m=None):
    # held samples follow from READY on: only the current tells the window
    print("planting 0.3 mA more from READY to READY + 10 us, held samples following from READY")
    supply_run(folder, 0.30e-6, 0.10e-6, settling=1.0)
    got = passes(run("supply", folder, m))
    assert got["active_ma"] == pytest.approx(0.45, abs=1e-4)


def case_supply_latest_ready(folder, m=None):
    print(f"planting READY {(SUPPLY_LATEST_READY - SUPPLY_EN)*1e6:.0f} us after EN")
    supply_run(folder, 0.30e-6, 0.10e-6, t_ready=SUPPLY_LATEST_READY)
    got = passes(run("supply", folder, m))
    assert got["active_ma"] == pytest.approx(0.45, abs=1e-4)
    assert got["follow_pct"] == pytest.approx(100, abs=1e-3)


def case_supply_half_a_loop(folder, m=None):
    print("planting held samples at half the input")
    supply_run(folder, 0.30e-6, 0.10e-6, follow=0.5)
    refuses(run("supply", folder, m), "not working")


def case_supply_follow_just_out(folder, m=None):
    print("planting held samples 3.2% under the input")
    supply_run(folder, 0.30e-6, 0.10e-6, follow=0.968)
    refuses(run("supply", folder, m), "not working")


def case_supply_follow_just_in(folder, m=None):
    print("planting held samples 2.8% over the input")
    supply_run(folder, 0.30e-6, 0.10e-6, follow=1.028)
    got = passes(run("supply", folder, m))
    assert got["follow_pct"] == pytest.approx(102.8, abs=1e-3)
    assert got["active_ma"] == pytest.approx(0.45, abs=1e-4)


def test_supply_en_low_worse(tmp_path):
    case_supply_en_low_worse(tmp_path)


def test_supply_dvdd_absent_worse(tmp_path):
    case_supply_dvdd_absent_worse(tmp_path)


def test_supply_off_windows_of_eight_periods(tmp_path):
    case_supply_off_windows_of_eight_periods(tmp_path)


def test_supply_active_window_opens_10us_after_ready(tmp_path):
    case_supply_active_window_opens_10us_after_ready(tmp_path)


def test_supply_latest_ready(tmp_path):
    case_supply_latest_ready(tmp_path)


def test_supply_half_a_loop_gives_no_value(tmp_path):
    case_supply_half_a_loop(tmp_path)


def test_supply_dead_loop_gives_no_value(tmp_path):
    supply_run(tmp_path, 0.30e-6, 0.10e-6, follow=0.0)
    refuses(run("supply", tmp_path), "not working")


def test_supply_follow_just_out_gives_no_value(tmp_path):
    case_supply_follow_just_out(tmp_path)


def test_supply_follow_just_in(tmp_path):
    case_supply_follow_just_in(tmp_path)


def test_supply_too_short_gives_no_value(tmp_path):
    supply_run(tmp_path, 0.1e-6, 0.1e-6, t_ready=SUPPLY_LATEST_READY + 1e-6)
    refuses(run("supply", tmp_path), "32 whole periods")


def test_supply_without_ready_gives_no_value(tmp_path):
    supply_run(tmp_path, 0.1e-6, 0.1e-6, t_ready=100e-6)
    refuses(run("supply", tmp_path), "READY")


# ---- alias: the tone's 20 kHz alias and the 1 kHz reference in one run -------------------

T_ZERO = 78e-6
SOURCE = 0.25
ALIAS_END = T_EN + READY_MAX + 40e-6 + 130 * TS


def alias_run(folder, alias_v, ref_v=0.99 * SOURCE, ref_delay_s=0.0, tone_v=SOURCE, side_tone=SOURCE,
              tone_hz=2.54e6, side_hz=None, extra_of_t=None, t_ready=T_READY, grid_s=20e-9):
    """Held samples: the reference, a 20 kHz alias, 2 mV offset and extra_of_t; pins: the tone
    at tone_hz and the reference. The side file says side_tone and side_hz (default tone_hz)."""
    def held_of_t(t):
        y = (ref_v * np.sin(2 * np.pi * 1e3 * (t - T_ZERO - ref_delay_s))
             + alias_v * np.sin(2 * np.pi * 20e3 * t + 0.7) + 2e-3)
        return y if extra_of_t is None else y + extra_of_t(t)

    def pins_of_t(t):
        return tone_v * np.sin(2 * np.pi * tone_hz * t) + SOURCE * np.sin(2 * np.pi * 1e3 * (t - T_ZERO))

    vectors = clock_run(ALIAS_END, held_of_t, t_ready=t_ready, pins_of_t=pins_of_t, grid_s=grid_s)
    write_raw(folder / "alias.raw", vectors)
    (folder / "alias.side").write_text(f"tzero = {T_ZERO}\ntone_v = {side_tone}\n"
                                       f"tone_hz = {side_hz or tone_hz}\ntcap_s = 5e-09\n")
    write_cpu(folder, "alias", ALIAS_END * 1e6)


def alias_of(rejection_db):
    return 0.99 * SOURCE * 10 ** (-rejection_db / 20)


def case_alias(folder, rejection_db, m=None):
    print(f"planting an alias {rejection_db} dB below a 1 kHz reference delayed by 1 us")
    alias_run(folder, alias_of(rejection_db), ref_delay_s=1e-6)
    got = passes(run("alias", folder, m))
    assert got["rejection_db"] == pytest.approx(rejection_db, abs=0.05)
    assert got["ref_mv"] == pytest.approx(247.5, rel=1e-3)
    # the pins' 2.54 MHz on a 20 ns grid, linearly interpolated: about 1% low
    assert got["tone_at_pins_mv"] == pytest.approx(250, rel=2e-2)
    assert got["tone_mhz"] == pytest.approx(2.54, abs=1e-5)


def alias_dirty_until(t_settle_s):
    """1 mV more at 20 kHz in the held samples read before t_settle_s."""
    return lambda t: np.where(t + 2 * TS < t_settle_s, 1e-3 * np.sin(2 * np.pi * 20e3 * t + 2.0), 0.0)


def case_alias_window_opens_40us_after_ready(folder, m=None):
    print("planting 1 mV more at 20 kHz until READY + 40 us, an alias 84 dB down")
    alias_run(folder, alias_of(84.0), extra_of_t=alias_dirty_until(T_READY + 40e-6))
    got = passes(run("alias", folder, m))
    assert got["rejection_db"] == pytest.approx(84.0, abs=0.05)


def case_alias_latest_ready(folder, m=None):
    print(f"planting READY at {LATEST_READY*1e6:.1f} us, 1 mV more at 20 kHz until 40 us after it")
    alias_run(folder, alias_of(84.0), extra_of_t=alias_dirty_until(LATEST_READY + 40e-6), t_ready=LATEST_READY)
    got = passes(run("alias", folder, m))
    assert got["rejection_db"] == pytest.approx(84.0, abs=0.05)


def case_alias_fit_over_128_samples(folder, m=None):
    # 1 mV at 60 kHz (the alias's H3) less what offset, 1 kHz and 20 kHz take of it over the
    # window's 128 samples: the 128-sample fit cannot see it, a 64-sample fit can
    print("planting 1 mV at 60 kHz, orthogonal to the fit over 128 samples, and an alias 84 dB down")
    edges = window_edges(ALIAS_END, T_READY + 40e-6, 128)

    def basis(t):
        waves = [f(2 * np.pi * hz * t) for hz in (1e3, 20e3) for f in (np.sin, np.cos)]
        return np.column_stack([np.ones_like(t)] + waves)

    projection, *_ = np.linalg.lstsq(basis(edges), 1e-3 * np.sin(2 * np.pi * 60e3 * edges), rcond=None)

    def extra_of_t(t):
        edge = np.atleast_1d(t + 2 * TS)
        return 1e-3 * np.sin(2 * np.pi * 60e3 * edge) - basis(edge) @ projection
    alias_run(folder, alias_of(84.0), extra_of_t=extra_of_t)
    got = passes(run("alias", folder, m))
    assert got["rejection_db"] == pytest.approx(84.0, abs=0.05)


def case_alias_tone_above_twice_the_clock(folder, m=None):
    # 2 fs + 20 kHz folds to 20 kHz as well
    print("planting the tone at 5.14 MHz")
    alias_run(folder, alias_of(84.0), tone_hz=5.14e6, grid_s=5e-9)
    got = passes(run("alias", folder, m))
    assert got["tone_mhz"] == pytest.approx(5.14, abs=1e-5)
    assert got["tone_at_pins_mv"] == pytest.approx(250, rel=2e-2)
    assert got["rejection_db"] == pytest.approx(84.0, abs=0.05)


def case_alias_tone_that_does_not_fold_to_20khz(folder, m=None):
    print("planting the tone at 2.55 MHz (folds to 10 kHz)")
    alias_run(folder, alias_of(84.0), tone_hz=2.55e6)
    refuses(run("alias", folder, m), "folds to 10.000 kHz")


def case_alias_pins_tone_2db_low(folder, m=None):
    print("planting the tone at the pins 2 dB low")
    alias_run(folder, alias_of(84.0), tone_v=SOURCE * 10 ** (-2 / 20))
    refuses(run("alias", folder, m), "at the pins")


@pytest.mark.parametrize("rejection_db", [66.0, 84.0, 100.0])
def test_alias_reads_a_planted_alias(tmp_path, rejection_db):
    case_alias(tmp_path, rejection_db)


def test_alias_window_opens_40us_after_ready(tmp_path):
    case_alias_window_opens_40us_after_ready(tmp_path)


def test_alias_latest_ready(tmp_path):
    case_alias_latest_ready(tmp_path)


def test_alias_too_short_gives_no_value(tmp_path):
    alias_run(tmp_path, alias_of(84.0), t_ready=LATEST_READY + 1e-6)
    refuses(run("alias", tmp_path), "run ends")


def test_alias_fit_over_128_samples(tmp_path):
    case_alias_fit_over_128_samples(tmp_path)


def test_alias_tone_above_twice_the_clock(tmp_path):
    case_alias_tone_above_twice_the_clock(tmp_path)


def test_alias_tone_that_does_not_fold_to_20khz_gives_no_value(tmp_path):
    case_alias_tone_that_does_not_fold_to_20khz(tmp_path)


def test_alias_pins_tone_2db_low_gives_no_value(tmp_path):
    case_alias_pins_tone_2db_low(tmp_path)


def test_alias_refuses_a_dead_run(tmp_path):
    alias_run(tmp_path, 0.0, ref_v=0.0)
    refuses(run("alias", tmp_path), "reference")


def test_alias_refuses_an_inverted_reference(tmp_path):
    alias_run(tmp_path, 1e-5, ref_v=-0.99 * SOURCE)
    refuses(run("alias", tmp_path), "reference")


def test_alias_refuses_a_run_without_its_tone(tmp_path):
    alias_run(tmp_path, 1e-9, tone_v=0.0)
    refuses(run("alias", tmp_path), "2.540 MHz")


def test_alias_refuses_a_flat_run(tmp_path):
    # DR-12: a run with no alias at all printed rejection inf
    alias_run(tmp_path, 0.0)
    refuses(run("alias", tmp_path))


def test_alias_floor_refuses_a_run_with_the_tone(tmp_path):
    alias_run(tmp_path, 1e-5)
    refuses(run("alias_floor", tmp_path), "floor")


def test_alias_floor_reads_without_the_tone(tmp_path):
    alias_run(tmp_path, alias_of(110), tone_v=0.0, side_tone=0.0)
    assert passes(run("alias_floor", tmp_path))["rejection_db"] == pytest.approx(110, abs=0.1)


# ---- brownout ---------------------------------------------------------------------------

BROWN_SAG = 40e-6
BROWN_END = BROWN_SAG + 25e-6 + READY_MAX + 25e-6
BROWN_IN = 0.6


def brownout_run(folder, ready_falls=True, restarts=True, ready_first=False, recovered=1.0):
    """AVDD 3.0 V, down from 40 us to 2.78 V at 50 us, back up from 55 to 65 us. bias_ok falls
    at 2.80 V on the way down and rises at 2.88 V on the way back; int_rst rises 0.8 us after
    bias_ok falls (held until 16 us after bias_ok returns), READY falls with it (or 0.2 us before
    bias_ok with ready_first) and rises 16 us after int_rst falls. Held samples: BROWN_IN, then
    BROWN_IN * recovered from READY's return."""
    t_ok_down = BROWN_SAG + 10e-6 * (3.0 - 2.80) / (3.0 - 2.78)
    t_ok_up = BROWN_SAG + 15e-6 + 10e-6 * (2.88 - 2.78) / (3.0 - 2.78)
    t_rst_up = t_ok_down + 0.8e-6
    t_rst_down = t_ok_up + 9.4e-6
    t_ready_down = (t_ok_down - 0.2e-6) if ready_first else t_rst_up
    t_ready_up = t_rst_down + 6.25e-6

    def ready_of_t(t):
        on = t > T_READY
        if ready_falls:
            on &= (t < t_ready_down) | (t > t_ready_up)
        return np.where(on, DVDD, 0.0)

    def held_of_t(t):
        return BROWN_IN * np.where(t + 2 * TS > t_ready_up, recovered, 1.0)
    marks = [t_ok_down, t_ok_up, t_rst_up, t_rst_down, t_ready_down, t_ready_up]
    marks += [m + d for m in marks for d in (-1e-13, 1e-13)]
    vectors = clock_run(BROWN_END, held_of_t, ready_of_t=ready_of_t, grid_s=100e-9, marks_s=marks)
    t = vectors["time"]
    avdd = np.interp(t, [0, 2e-6, BROWN_SAG, BROWN_SAG + 10e-6, BROWN_SAG + 15e-6, BROWN_SAG + 25e-6, 1],
                     [0, 3.0, 3.0, 2.78, 2.78, 3.0, 3.0])
    ok = np.where((t > T_EN + 2e-6) & ((t < t_ok_down) | (t > t_ok_up)), DVDD, 0.0)
    rst = np.where((t < T_READY - 6.25e-6) | (restarts & (t > t_rst_up) & (t < t_rst_down)), DVDD, 0.0)
    vectors.update({"v(avdd)": avdd, "v(seq_bias_ok)": ok, "v(seq_int_rst)": rst})
    write_raw(folder / "brownout.raw", vectors)
    (folder / "brownout.times").write_text(f"t_sag = {BROWN_SAG}\nt_back = {BROWN_SAG + 25e-6}\n")
    write_cpu(folder, "brownout", BROWN_END * 1e6)


def test_brownout_planted(tmp_path):
    brownout_run(tmp_path)
    got = passes(run("brownout", tmp_path))
    assert got["trip_dn_v"] == pytest.approx(2.80, abs=1e-3)
    assert got["trip_up_v"] == pytest.approx(2.88, abs=1e-3)
    assert got["avdd_min_v"] == pytest.approx(2.78, abs=1e-4)
    assert got["ready_fall_us"] == pytest.approx(0.8, abs=1e-3)
    assert got["restart_us"] == pytest.approx(0.8, abs=1e-3)
    assert got["ready_again_us"] == pytest.approx(9.4 + 6.25, abs=1e-3)
    assert got["recovered_pct"] == pytest.approx(0.0, abs=1e-6)


def test_brownout_recovery_off_reads_its_error(tmp_path):
    brownout_run(tmp_path, recovered=1.002)
    assert passes(run("brownout", tmp_path))["recovered_pct"] == pytest.approx(0.2, abs=1e-6)


def test_brownout_ready_staying_high_gives_no_value(tmp_path):
    brownout_run(tmp_path, ready_falls=False)
    refuses(run("brownout", tmp_path), "READY falling")


def test_brownout_no_restart_gives_no_value(tmp_path):
    brownout_run(tmp_path, restarts=False)
    refuses(run("brownout", tmp_path), "int_rst rising")


def test_brownout_ready_before_bias_ok_gives_no_value(tmp_path):
    brownout_run(tmp_path, ready_first=True)
    refuses(run("brownout", tmp_path), "before bias_ok")


# ---- missing, truncated and garbled inputs, for each bench -------------------------------

def clean_folder(folder, bench):
    if bench == "tone":
        tone_run(folder, sine(0.79))
    elif bench in ("alias", "alias_floor"):
        alias_run(folder, 1e-5, tone_v=0.0 if bench == "alias_floor" else SOURCE,
                  side_tone=0.0 if bench == "alias_floor" else SOURCE)
    elif bench == "dcgain":
        dc_run(folder, dc_held())
    elif bench == "wakeup":
        wake_run(folder, planted_wakeup(40e-6))
    elif bench == "supply":
        supply_run(folder, 0.1e-6, 0.2e-6)
    elif bench == "brownout":
        brownout_run(folder)


STEM = {"alias_floor": "alias"}
SIDES = {"tone": [], "alias": ["alias.side"], "alias_floor": ["alias.side"], "dcgain": ["dcgain.tstep"],
         "wakeup": [], "supply": ["supply.times"], "brownout": ["brownout.times"]}
DAMAGES = [(bench, kind, name)
           for bench in measure.BENCHES
           for name in [f"{STEM.get(bench, bench)}.raw", f"{STEM.get(bench, bench)}.cpu"] + SIDES[bench]
           for kind in ("missing", "truncated", "garbled")]


def damage(path, kind):
    data = path.read_bytes()
    if kind == "missing":
        path.unlink()
    elif kind == "truncated":
        path.write_bytes(data[:len(data) // 2] if path.suffix == ".raw" else b"")
    elif path.suffix == ".raw":
        head = data.index(b"Binary:\n")
        path.write_bytes(data[:head].replace(b"No. Points:", b"No. Pints:") + data[head:])
    else:
        path.write_bytes(data.replace(b"=", b":", 1))


@pytest.mark.parametrize("bench", list(measure.BENCHES))
def test_clean_folder_passes(tmp_path, bench):
    clean_folder(tmp_path, bench)
    passes(run(bench, tmp_path))


@pytest.mark.parametrize("bench, kind, name", DAMAGES)
def test_damaged_input_gives_no_value(tmp_path, bench, kind, name):
    clean_folder(tmp_path, bench)
    damage(tmp_path / name, kind)
    refuses(run(bench, tmp_path))

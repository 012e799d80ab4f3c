#!/usr/bin/env python3
"""Figures of selaaf's whole-circuit benches."""
import os
import re
import sys

import numpy as np

USAGE = """usage: python3 design/measure.py BENCH [FOLDER]
  BENCH is tone, alias, alias_floor, dcgain, wakeup, supply or brownout; FOLDER holds what the deck wrote
  (default: $SIGNOFF_DIR). Prints each figure once as 'name = value', or nothing and exits 1."""

FS_HZ = 2.56e6
TS_S = 1.0 / FS_HZ
FS_V = 0.8                  # full scale, V peak differential
SETTLE_S = 40e-6            # tone and alias windows open this long after READY, as the locked rows say
DCGAIN_SETTLE_S = 10e-6     # dcgain windows open this long after READY and after the step
DCGAIN_COUNT = 13           # held samples in each dcgain window (5 us)
FINAL_S = 25e-6             # wakeup's final value is the mean over the run's last 25 us
DRIFT_MAX = 2e-4            # ... refused if its two halves differ by more than 0.02% of it
TONE_HZ = 10e3              # tone bench source: FS_V * sin(2 pi TONE_HZ t), from t = 0
PHASE_MAX_DEG = 30.0
ALIAS_FLOOR = 1e-8          # an alias 160 dB below its reference is no reading
FOLLOW_MAX = 0.03           # supply: held samples within 3% of the DC input (dc_gain allows 2.3%), or the loop is not working
READ_AFTER_S = 0.5e-9       # held sample read this long after CLK's 50% crossing, in the ADC's hold
ALIAS_HZ = 20e3             # the alias bench's tone folds here: 2.54 MHz, or k fs +- 20 kHz by hand


class NoValue(Exception):
    """The run cannot give this figure."""


# ---- reading --------------------------------------------------------------------------

def read_raw(path):
    """ngspice binary rawfile (one real plot) -> {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        if data.find(b"Values:\n") >= 0:
            raise NoValue(f"{path}: ascii rawfiles are not read; set filetype=binary in the deck")
        raise NoValue(f"{path}: not an ngspice rawfile")
    header = data[:head_end].decode("latin-1").split("\n")
    nvars = npoints = None
    names = []
    for i, line in enumerate(header):
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise NoValue(f"{path}: complex data, expected a transient")
        elif line.startswith("Variables:"):
            if nvars is None or i + nvars >= len(header):
                raise NoValue(f"{path}: garbled header")
            names = [header[i + 1 + k].split()[1].lower() for k in range(nvars)]
    if not names or not npoints or names[0] != "time":
        raise NoValue(f"{path}: no time, no variables or no points")
    body = data[head_end + len(b"Binary:\n"):]
    if len(body) < 8 * nvars * npoints:
        raise NoValue(f"{path}: truncated ({len(body) // 8} of {nvars * npoints} values)")
    values = np.frombuffer(body, dtype="<f8", count=nvars * npoints).reshape(npoints, nvars)
    if not np.all(np.isfinite(values)):
        raise NoValue(f"{path}: non-finite values in the waveforms")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise NoValue(f"{path}: time does not increase")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def side_values(folder, name):
    """The 'name = number' lines that a deck wrote beside its rawfile; any other line is an error."""
    values = {}
    with open(os.path.join(folder, name)) as f:
        for item in re.sub(r"\s*=\s*", "=", f.read()).split():
            key, sep, value = item.partition("=")
            if not sep or not key:
                raise NoValue(f"{name}: '{item}' is not 'name = number'")
            values[key] = float(value)
    if not values:
        raise NoValue(f"{name} is empty")
    return values


def signal(wave, *names):
    for name in names:
        if name.lower() in wave:
            return wave[name.lower()]
    raise NoValue(f"the rawfile lacks {names[0]} (it has {', '.join(sorted(wave))})")


def rising_crossings(t, v, level):
    """Times at which v rises through level, linearly interpolated."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def half_dvdd(wave):
    """The logic threshold: half the highest DVDD of the run (DVDD may be absent for a while)."""
    top = float(np.max(signal(wave, "v(dvdd)")))
    if top < 0.5:
        raise NoValue(f"DVDD never above 0.5 V (highest {top:.3f} V)")
    return 0.5 * top


def ready_time(wave):
    """READY's first rise; a run in which READY falls again after it gives no value."""
    t = wave["time"]
    ready = signal(wave, "v(ready)")
    level = half_dvdd(wave)
    rises = rising_crossings(t, ready, level)
    if rises.size == 0:
        raise NoValue("READY never rose: the run gives no value (DR-4)")
    falls = rising_crossings(t, -ready, -level)
    falls = falls[falls > rises[0]]
    if rises.size > 1 or falls.size:
        again = falls[0] if falls.size else rises[1]
        raise NoValue(f"READY rose at {rises[0]*1e6:.2f} us and fell or rose again at {again*1e6:.2f} us: "
                      "the sequencer restarted during the run")
    return rises[0]


def clock_edges(wave, share=0.5):
    """CLK rising instants: CLK through share of DVDD."""
    return rising_crossings(wave["time"], signal(wave, "v(clk)"), 2 * share * half_dvdd(wave))


def held(wave):
    """(t_n, y_n): CLK rising instants and the ADC's capacitors' differential voltage in the
    middle of their hold, after the track switch has opened and before the reset switch
    closes (benches/frame.inc; DR-23)."""
    t = wave["time"]
    clk_edges = clock_edges(wave)
    y = signal(wave, "v(adcp)") - signal(wave, "v(adcn)")
    return clk_edges, np.interp(clk_edges + READ_AFTER_S, t, y)


def window(t_n, y_n, start_s, count, what):
    """count held samples from the first CLK edge at or after start_s."""
    first = np.searchsorted(t_n, start_s)
    if first + count > t_n.size:
        have = t_n.size - first
        raise NoValue(f"{what}: the run ends {max(have, 0)} samples into a {count}-sample window "
                      f"(window opens at {start_s*1e6:.2f} us, run ends at {t_n[-1]*1e6:.2f} us)")
    return t_n[first:first + count], y_n[first:first + count]


def period_means(t, v, edges):
    """Mean of v(t) over each interval [edges[k], edges[k+1])."""
    out = np.empty(edges.size - 1)
    for k in range(edges.size - 1):
        a, b = edges[k], edges[k + 1]
        inside = (t > a) & (t < b)
        tt = np.concatenate([[a], t[inside], [b]])
        vv = np.concatenate([[np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]])
        out[k] = np.trapezoid(vv, tt) / (b - a)
    return out


def kick_areas(wave, t_n, y_n):
    """Per period: mean of yt over the period minus the value the ADC reads at its end (DR-1)."""
    t = wave["time"]
    yt = signal(wave, "v(xdut.ytp)") - signal(wave, "v(xdut.ytn)")
    return period_means(t, yt, t_n) - y_n[1:]


def run_time(folder, stem, wave):
    """CPU seconds and simulated microseconds from the side file STEM.cpu, and their rate."""
    side = side_values(folder, f"{stem}.cpu")
    cpu_s, sim_us = side["cpu_s"], side["sim_us"]
    if not (cpu_s > 0 and sim_us > 0):
        raise NoValue(f"{stem}.cpu: cpu_s = {cpu_s}, sim_us = {sim_us} is not a run")
    if abs(sim_us - 1e6 * wave["time"][-1]) > 0.01 * sim_us:
        raise NoValue(f"{stem}.cpu: sim_us = {sim_us} but the rawfile ends at {wave['time'][-1]*1e6:.3f} us")
    return [("cpu_s", cpu_s, ".1f"), ("sim_us", sim_us, ".3f"),
            ("rate_min_per_100us", (cpu_s / 60) / (sim_us / 100), ".3f")]


# ---- benches --------------------------------------------------------------------------

def source_phase_deg(bin_1, t_first):
    """Phase of the fundamental against the source's sin(2 pi f t), from its DFT bin over
    samples taken from t_first on, wrapped to (-180, 180]."""
    theta = np.angle(bin_1) + np.pi / 2 - 2 * np.pi * TONE_HZ * t_first
    return float(np.degrees(np.angle(np.exp(1j * theta))))


def tone(folder):
    """10 kHz at FS: gain (signed by its phase against the source), THD over H2 to H9, H2 and H3, SINAD
    over one signal period (256 samples), and the kick area."""
    wave = read_raw(os.path.join(folder, "tone.raw"))
    figures = run_time(folder, "tone", wave)
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    n = 256                                   # one 10 kHz period at 2.56 MHz
    tw, yw = window(t_n, y_n, t_ready + SETTLE_S, n + 1, "tone")
    spectrum = np.fft.rfft(yw[:n]) / (n / 2)
    fund = abs(spectrum[1])
    phase_deg = source_phase_deg(spectrum[1], tw[0])
    if not abs(phase_deg) <= PHASE_MAX_DEG:
        raise NoValue(f"the 10 kHz tone is {phase_deg:.1f} deg from its source (limit {PHASE_MAX_DEG:.0f}): "
                      "OUTP and OUTN swapped, or the output inverted")
    power = np.abs(spectrum) ** 2
    rest = np.sum(power[2:n // 2]) + 0.5 * power[n // 2]
    kick = kick_areas(wave, tw, yw)
    kick_spec = np.fft.rfft(kick[:n]) / (n / 2)
    return figures + [
        ("t_ready_us", t_ready * 1e6, ".3f"),
        ("gain_db", 20 * np.log10(fund / FS_V), ".4f"),
        ("phase_deg", phase_deg, ".3f"),
        ("hd2_db", 10 * np.log10(power[2] / fund ** 2), ".2f"),
        ("hd3_db", 10 * np.log10(power[3] / fund ** 2), ".2f"),
        ("thd_db", 10 * np.log10(np.sum(power[2:10]) / fund ** 2), ".2f"),
        ("sinad_db", 10 * np.log10(fund ** 2 / rest), ".2f"),
        ("kick_mean_uv", np.mean(kick) * 1e6, ".2f"),
        ("kick_lin_pct", 100 * np.real(kick_spec[1] / spectrum[1]), ".4f"),
        ("kick_hd3_db", 20 * np.log10(abs(kick_spec[3]) / fund + 1e-30), ".2f"),
    ]


def tone_amplitude(t, v, f_hz, start_s, stop_s):
    """Amplitude of a sine of known frequency in a continuous waveform, by least squares
    over [start_s, stop_s] on a uniform grid, beside a slow offset, slope and bow."""
    grid = np.linspace(start_s, stop_s, 20000)
    vv = np.interp(grid, t, v)
    w = 2 * np.pi * f_hz * grid
    x = (grid - grid.mean()) / (stop_s - start_s)
    basis = np.column_stack([np.ones_like(grid), x, x ** 2, np.sin(w), np.cos(w)])
    coef, *_ = np.linalg.lstsq(basis, vv, rcond=None)
    return float(np.hypot(coef[3], coef[4]))


def alias_hz(tone_hz):
    """Where a tone folds to in the held samples' band."""
    return abs(tone_hz - round(tone_hz / FS_HZ) * FS_HZ)


def alias_fit(t, y, t_zero, f_alias_hz=ALIAS_HZ):
    """One least-squares fit of the held samples: offset, the 1 kHz reference at its known
    phase (zero crossing at t_zero, DR-11) and in quadrature, and the 20 kHz alias in sine and
    cosine. Returns (reference in phase, reference in quadrature, alias amplitude, rms residual)."""
    w_ref = 2 * np.pi * 1e3 * (t - t_zero)
    w_alias = 2 * np.pi * f_alias_hz * (t - t[0])
    basis = np.column_stack([np.ones_like(t), np.sin(w_ref), np.cos(w_ref),
                             np.sin(w_alias), np.cos(w_alias)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coef
    return coef[1], coef[2], float(np.hypot(coef[3], coef[4])), float(np.sqrt(np.mean(residual ** 2)))


def alias(folder, floor=False):
    """The tone above the clock (2.54 MHz; alias at 20 kHz) against the 1 kHz reference, both
    in one run."""
    n = 128                                   # one 20 kHz alias period
    wave = read_raw(os.path.join(folder, "alias.raw"))
    figures = run_time(folder, "alias", wave)
    side = side_values(folder, "alias.side")
    tone_hz = side["tone_hz"]
    if not abs(alias_hz(tone_hz) - ALIAS_HZ) < 1.0:
        raise NoValue(f"a tone at {tone_hz/1e6:.6f} MHz folds to {alias_hz(tone_hz)/1e3:.3f} kHz, "
                      f"not to the {ALIAS_HZ/1e3:.0f} kHz that one window holds a period of")
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    tw, yw = window(t_n, y_n, t_ready + SETTLE_S, n, "alias")
    ref, ref_quad, a_alias, resid = alias_fit(tw, yw, side["tzero"])
    t = wave["time"]
    pins = signal(wave, "v(inp)") - signal(wave, "v(inn)")
    tone_at_pins = tone_amplitude(t, pins, tone_hz, tw[0], tw[-1])
    source = 2 * 0.125                        # differential peak of either tone
    if not abs(20 * np.log10(max(ref, 1e-30) / source)) <= 1:
        raise NoValue(f"the 1 kHz reference reads {ref*1e3:.3f} mV in phase, not within 1 dB of {source*1e3:.0f} mV")
    if floor:
        if side["tone_v"] != 0 or tone_at_pins > 1e-3 * source:
            raise NoValue(f"the floor run has a tone at {tone_hz/1e6:.3f} MHz ({tone_at_pins*1e3:.3f} mV at the pins)")
    else:
        if side["tone_v"] != source or not abs(20 * np.log10(max(tone_at_pins, 1e-30) / source)) <= 1:
            raise NoValue(f"the {tone_hz/1e6:.3f} MHz tone reads {tone_at_pins*1e3:.3f} mV at the pins, "
                          f"not within 1 dB of {source*1e3:.0f} mV")
    if not a_alias > ALIAS_FLOOR * ref:
        raise NoValue(f"the alias reads {a_alias*1e6:.6f} uV, below any transient's numerical floor: "
                      "a dead alias path or a wrong window")
    return figures + [
        ("t_ready_us", t_ready * 1e6, ".3f"),
        ("tone_mhz", tone_hz / 1e6, ".5f"),
        ("ref_mv", ref * 1e3, ".4f"),
        ("ref_quad_mv", ref_quad * 1e3, ".4f"),
        ("tone_at_pins_mv", tone_at_pins * 1e3, ".3f"),
        ("alias_uv", a_alias * 1e6, ".3f"),
        ("fit_residual_uv", resid * 1e6, ".3f"),
        ("rejection_db", 20 * np.log10(ref / a_alias), ".2f"),
    ]


def alias_floor(folder):
    return alias(folder, floor=True)


def dcgain(folder):
    """+1/2 FS then -1/2 FS: signed gain against the open-circuit source, and the kick area at each."""
    wave = read_raw(os.path.join(folder, "dcgain.raw"))
    figures = run_time(folder, "dcgain", wave)
    t_step = side_values(folder, "dcgain.tstep")["tstep"]
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    count = DCGAIN_COUNT
    ta, ya = window(t_n, y_n, t_ready + DCGAIN_SETTLE_S, count + 1, "dcgain +1/2 FS")
    if ta[-1] > t_step:
        raise NoValue(f"READY at {t_ready*1e6:.2f} us leaves no {count}-sample +1/2 FS window "
                      f"between READY + 10 us and the step at {t_step*1e6:.2f} us")
    tb, yb = window(t_n, y_n, t_step + DCGAIN_SETTLE_S, count + 1, "dcgain -1/2 FS")
    mean_a, mean_b = np.mean(ya[:count]), np.mean(yb[:count])
    gain = (mean_a - mean_b) / FS_V
    if not gain > 0:
        raise NoValue(f"the held samples go from {mean_a*1e3:.2f} to {mean_b*1e3:.2f} mV as the source "
                      "steps down: OUTP and OUTN swapped, or the output inverted")
    figures += [
        ("t_ready_us", t_ready * 1e6, ".3f"),
        ("gain_db", 20 * np.log10(gain), ".4f"),
        ("offset_mv", 1e3 * (mean_a + mean_b) / 2, ".4f"),
    ]
    for label, tw, yw in (("pos", ta, ya), ("neg", tb, yb)):
        kick = kick_areas(wave, tw, yw)
        figures.append((f"kick_{label}_ppm", 1e6 * np.mean(kick) / FS_V, ".2f"))
    return figures


def wakeup(folder):
    """EN rising to held samples within 0.1% of final; final from the last 25 us of the run,
    refused if its two halves differ by more than 0.02% of it (a run too short to settle)."""
    wave = read_raw(os.path.join(folder, "wakeup.raw"))
    figures = run_time(folder, "wakeup", wave)
    t = wave["time"]
    t_en = rising_crossings(t, signal(wave, "v(en)"), half_dvdd(wave))
    if t_en.size == 0:
        raise NoValue("EN never rose")
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    final_from = t[-1] - FINAL_S
    tail = t_n >= final_from
    if np.count_nonzero(tail) < int(FINAL_S / TS_S) - 1:
        raise NoValue(f"only {np.count_nonzero(tail)} held samples in the final {FINAL_S*1e6:.0f} us")
    final = np.mean(y_n[tail])
    if not final > 0:
        raise NoValue(f"the held samples settle at {final:.4f} V for a positive input: OUTP and OUTN swapped")
    halves = np.array_split(y_n[tail], 2)
    drift = abs(np.mean(halves[1]) - np.mean(halves[0])) / final
    if drift > DRIFT_MAX:
        raise NoValue(f"held samples still drift by {drift*100:.4f}% over the last "
                      f"{FINAL_S*1e6:.0f} us (limit {DRIFT_MAX*100:.2f}%)")
    outside = np.nonzero(np.abs(y_n - final) > 1e-3 * final)[0]
    if outside.size == 0:
        raise NoValue("no sample is ever outside 0.1%: the output was never reset")
    if outside[-1] + 1 >= t_n.size or t_n[outside[-1] + 1] >= final_from:
        raise NoValue("the held samples enter the 0.1% band only inside the final window")
    t_settled = t_n[outside[-1] + 1]
    return figures + [
        ("t_ready_us", (t_ready - t_en[0]) * 1e6, ".3f"),
        ("final_v", final, ".6f"),
        ("drift_pct", drift * 100, ".5f"),
        ("t_us", (t_settled - t_en[0]) * 1e6, ".3f"),
    ]


def supply(folder):
    """AVDD current: off (EN low, CLK running; then DVDD absent) and the worse of the two, and
    active over 32 periods from READY + 10 us, while the held samples follow the DC input."""
    wave = read_raw(os.path.join(folder, "supply.raw"))
    figures = run_time(folder, "supply", wave)
    t = wave["time"]
    i_avdd = -signal(wave, "i(vavdd)")
    marks = side_values(folder, "supply.times")

    def mean_over(a, b):
        inside = (t >= a) & (t <= b)
        if a < t[0] or b > t[-1] or np.count_nonzero(inside) < 3:
            raise NoValue(f"no run between {a*1e6:.2f} and {b*1e6:.2f} us")
        return period_means(t, i_avdd, np.array([a, b]))[0]

    periods = 8 * TS_S
    off_en = mean_over(marks["off_en_end"] - periods, marks["off_en_end"])
    off_dvdd = mean_over(marks["off_dvdd_end"] - periods, marks["off_dvdd_end"])
    t_ready = ready_time(wave)
    t_n = clock_edges(wave)
    edges = t_n[t_n >= t_ready + 10e-6][:33]
    if edges.size < 33:
        raise NoValue("the run ends before 32 whole periods after READY + 10 us")
    active = mean_over(edges[0], edges[-1])
    if not active > 0:
        raise NoValue(f"the active AVDD current reads {active*1e3:.4f} mA")
    t_held, y_held = held(wave)
    inside = (t_held > edges[0]) & (t_held <= edges[-1])
    follows = np.mean(y_held[inside]) / marks["vin"]
    if not abs(follows - 1) <= FOLLOW_MAX:
        raise NoValue(f"the held samples read {follows*100:.2f}% of the {marks['vin']*1e3:.0f} mV DC input "
                      f"(limit {FOLLOW_MAX*100:.0f}% off): the loop is not working, so its current is no figure")
    return figures + [
        ("t_ready_us", (t_ready - marks["en_rise"]) * 1e6, ".3f"),
        ("follow_pct", follows * 100, ".3f"),
        ("off_en_ua", off_en * 1e6, ".4f"),
        ("off_nodvdd_ua", off_dvdd * 1e6, ".4f"),
        ("off_ua", max(off_en, off_dvdd) * 1e6, ".4f"),
        ("active_ma", active * 1e3, ".4f"),
    ]


def brownout(folder):
    """AVDD sags under the AVDD-good falling trip and returns: bias_ok and READY fall, int_rst
    rises again, READY returns after the full count, and the held samples come back to their
    value before the sag within 0.1%."""
    wave = read_raw(os.path.join(folder, "brownout.raw"))
    figures = run_time(folder, "brownout", wave)
    t = wave["time"]
    marks = side_values(folder, "brownout.times")
    level = half_dvdd(wave)
    avdd = signal(wave, "v(avdd)")
    ready = signal(wave, "v(ready)")
    ok = signal(wave, "v(seq_bias_ok)")
    rst = signal(wave, "v(seq_int_rst)")

    def after(times, t0, what):
        later = times[times > t0]
        if later.size == 0:
            raise NoValue(f"{what} after {t0*1e6:.2f} us never happened")
        return later[0]

    ready_up = rising_crossings(t, ready, level)
    if ready_up.size == 0 or ready_up[0] > marks["t_sag"]:
        raise NoValue("READY did not rise before the sag")
    ok_down = after(rising_crossings(t, -ok, -level), marks["t_sag"], "bias_ok falling")
    ready_down = after(rising_crossings(t, -ready, -level), marks["t_sag"], "READY falling")
    rst_up = after(rising_crossings(t, rst, level), marks["t_sag"], "int_rst rising")
    ok_up = after(rising_crossings(t, ok, level), ok_down, "bias_ok rising")
    ready_again = after(ready_up, ready_down, "READY rising again")
    if ready_down < ok_down:
        raise NoValue("READY fell before bias_ok did")
    t_n, y_n = held(wave)
    _, before = window(t_n, y_n, marks["t_sag"] - 13 * TS_S, 13, "held samples before the sag")
    _, end = window(t_n, y_n, t[-1] - 14 * TS_S, 13, "held samples at the run's end")
    recovered = abs(np.mean(end) - np.mean(before)) / abs(np.mean(before))
    return figures + [
        ("trip_dn_v", float(np.interp(ok_down, t, avdd)), ".4f"),
        ("trip_up_v", float(np.interp(ok_up, t, avdd)), ".4f"),
        ("avdd_min_v", float(np.min(avdd[t > marks["t_sag"]])), ".4f"),
        ("ready_fall_us", (ready_down - ok_down) * 1e6, ".3f"),
        ("restart_us", (rst_up - ok_down) * 1e6, ".3f"),
        ("ready_again_us", (ready_again - ok_up) * 1e6, ".3f"),
        ("recovered_pct", recovered * 100, ".4f"),
    ]


BENCHES = {"tone": tone, "alias": alias, "alias_floor": alias_floor, "dcgain": dcgain,
           "wakeup": wakeup, "supply": supply, "brownout": brownout}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"measure.py: no run folder (give one, or set SIGNOFF_DIR); got {folder!r}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
        bad = [name for name, value, _ in figures if not np.isfinite(value)]
        if bad:
            raise NoValue(f"non-finite {', '.join(bad)}")
    except (NoValue, OSError, KeyError, ValueError, IndexError) as error:
        print(f"measure.py {argv[1]}: no value: {error}", file=sys.stderr)
        return 1
    for name, value, fmt in figures:
        print(f"{name} = {value:{fmt}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

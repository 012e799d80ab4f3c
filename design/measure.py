#!/usr/bin/env python3
"""Figures of selaaf's whole-circuit benches, from the waveforms a deck wrote.

Held samples are what the ADC takes: the differential voltage on its sampling capacitors as
CLK starts to rise, 0.3 ns before CLK's 50% crossing, where the capacitors have tracked
OUTP/OUTN through the whole low phase and nothing that the CLK edge disturbs has reached them.
The bench's ADC holds for only about 0.15 ns between its track switch opening and its reset
switch closing (benches/frame.inc), less than the solver's steps there, so a read inside that
hold falls on a step between the held and the reset value. Every window opens 40 us after READY rises; a run in
which READY never rises, or that ends before its window does, gives no figure: this script
then says why on stderr and exits non-zero (never a zero figure).

Usage: python3 design/measure.py BENCH [FOLDER]
  BENCH is tone, alias, alias_floor, dcgain, wakeup or supply; FOLDER holds the deck's files
  (default: $SIGNOFF_DIR, where signoff runs the deck).
Prints each figure once as 'name = value'.
"""
import os
import sys

import numpy as np

FS_HZ = 2.56e6
TS_S = 1.0 / FS_HZ
FS_V = 0.8                  # full scale, V peak differential
SETTLE_S = 40e-6            # window opens this long after READY
READ_BEFORE_S = 0.3e-9      # held sample read this long before CLK's 50% crossing


class NoValue(Exception):
    """The run cannot give this figure."""


# ---- reading --------------------------------------------------------------------------

def read_raw(path):
    """ngspice binary or ascii rawfile (one real plot) -> {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
    if head_end < 0:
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
            names = [header[i + 1 + k].split()[1].lower() for k in range(nvars)]
    if not names or not npoints:
        raise NoValue(f"{path}: no variables or no points")
    if binary:
        body = data[head_end + len(b"Binary:\n"):]
        values = np.frombuffer(body, dtype="<f8", count=nvars * npoints)
        if values.size != nvars * npoints:
            raise NoValue(f"{path}: truncated ({values.size} of {nvars * npoints} values)")
        values = values.reshape(npoints, nvars)
    else:
        raise NoValue(f"{path}: ascii rawfiles are not read; set filetype=binary in the deck")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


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
    t = wave["time"]
    rises = rising_crossings(t, signal(wave, "v(ready)"), half_dvdd(wave))
    if rises.size == 0:
        raise NoValue("READY never rose: the run gives no value (DR-4)")
    return rises[0]


def clock_edges(wave, share=0.5):
    """CLK rising instants: CLK through share of DVDD."""
    return rising_crossings(wave["time"], signal(wave, "v(clk)"), 2 * share * half_dvdd(wave))


def held(wave):
    """(t_n, y_n): CLK rising instants and the ADC's sampling capacitors' differential voltage
    as CLK starts to rise (DR-23)."""
    t = wave["time"]
    clk_edges = clock_edges(wave)
    y = signal(wave, "v(adcp)") - signal(wave, "v(adcn)")
    return clk_edges, np.interp(clk_edges - READ_BEFORE_S, t, y)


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


# ---- benches --------------------------------------------------------------------------

def tone(folder):
    """10 kHz at FS: gain, THD, SINAD over one signal period (256 samples), and the kick area."""
    wave = read_raw(os.path.join(folder, "tone.raw"))
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    n = 256                                   # one 10 kHz period at 2.56 MHz
    tw, yw = window(t_n, y_n, t_ready + SETTLE_S, n + 1, "tone")
    spectrum = np.fft.rfft(yw[:n]) / (n / 2)
    fund = abs(spectrum[1])
    harmonics = np.abs(spectrum[2:n // 2]) ** 2
    rest = np.sum(np.abs(spectrum[2:n // 2]) ** 2) + 0.5 * abs(spectrum[n // 2]) ** 2
    kick = kick_areas(wave, tw, yw)
    kick_spec = np.fft.rfft(kick[:n]) / (n / 2)
    print(f"t_ready_us = {t_ready*1e6:.3f}")
    print(f"gain_db = {20*np.log10(fund / FS_V):.4f}")
    print(f"thd_db = {10*np.log10(np.sum(harmonics[:8]) / fund**2):.2f}")
    print(f"sinad_db = {10*np.log10(fund**2 / rest):.2f}")
    print(f"kick_mean_uv = {np.mean(kick)*1e6:.2f}")
    print(f"kick_lin_pct = {100*np.real(kick_spec[1] / spectrum[1]):.4f}")
    print(f"kick_hd3_db = {20*np.log10(abs(kick_spec[3]) / fund + 1e-30):.2f}")


def side_values(folder, name):
    """name = value lines that a deck wrote beside its rawfile."""
    values = {}
    with open(os.path.join(folder, name)) as f:
        for line in f:
            if "=" in line:
                key, value = line.split("=", 1)
                values[key.strip()] = float(value)
    return values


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


def alias_fit(t, y, t_zero):
    """One least-squares fit of the held samples: offset, the 1 kHz reference at its known
    phase (zero crossing at t_zero, DR-11) and in quadrature, and the 20 kHz alias in sine and
    cosine. Returns (reference in phase, reference in quadrature, alias amplitude, rms residual)."""
    w_ref = 2 * np.pi * 1e3 * (t - t_zero)
    w_alias = 2 * np.pi * (FS_HZ - 2.54e6) * (t - t[0])
    basis = np.column_stack([np.ones_like(t), np.sin(w_ref), np.cos(w_ref),
                             np.sin(w_alias), np.cos(w_alias)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coef
    return coef[1], coef[2], float(np.hypot(coef[3], coef[4])), float(np.sqrt(np.mean(residual ** 2)))


def alias(folder, floor=False):
    """The 2.54 MHz tone (alias at 20 kHz) against the 1 kHz reference, both in one run."""
    n = 128                                   # one 20 kHz alias period
    wave = read_raw(os.path.join(folder, "alias.raw"))
    side = side_values(folder, "alias.side")
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    tw, yw = window(t_n, y_n, t_ready + SETTLE_S, n, "alias")
    ref, ref_quad, a_alias, resid = alias_fit(tw, yw, side["tzero"])
    t = wave["time"]
    pins = signal(wave, "v(inp)") - signal(wave, "v(inn)")
    tone_at_pins = tone_amplitude(t, pins, 2.54e6, tw[0], tw[-1])
    print(f"t_ready_us = {t_ready*1e6:.3f}")
    print(f"ref_mv = {ref*1e3:.4f}")
    print(f"ref_quad_mv = {ref_quad*1e3:.4f}")
    print(f"tone_at_pins_mv = {tone_at_pins*1e3:.3f}")
    print(f"alias_uv = {a_alias*1e6:.3f}")
    print(f"fit_residual_uv = {resid*1e6:.3f}")
    source = 2 * 0.125                        # differential peak of either tone
    if not abs(20 * np.log10(max(ref, 1e-30) / source)) <= 1:
        raise NoValue(f"the 1 kHz reference reads {ref*1e3:.3f} mV in phase, not within 1 dB of {source*1e3:.0f} mV")
    if floor:
        if side["tone_v"] != 0 or tone_at_pins > 1e-3 * source:
            raise NoValue(f"the floor run has a 2.54 MHz tone ({tone_at_pins*1e3:.3f} mV at the pins)")
    else:
        if side["tone_v"] != source or not abs(20 * np.log10(max(tone_at_pins, 1e-30) / source)) <= 1:
            raise NoValue(f"the 2.54 MHz tone reads {tone_at_pins*1e3:.3f} mV at the pins, not within 1 dB of {source*1e3:.0f} mV")
    if not (np.isfinite(a_alias) and a_alias > 0):
        raise NoValue(f"alias amplitude {a_alias!r} is not a figure")
    print(f"rejection_db = {20*np.log10(ref / a_alias):.2f}")


def alias_floor(folder):
    alias(folder, floor=True)


def dcgain(folder):
    """+1/2 FS then -1/2 FS: gain against the open-circuit source, and the kick area at each."""
    wave = read_raw(os.path.join(folder, "dcgain.raw"))
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    with open(os.path.join(folder, "dcgain.tstep")) as f:
        t_step = float(f.read().split()[-1])
    count = 13                                # 5 us of samples
    start_a = t_ready + SETTLE_S
    if start_a + count * TS_S > t_step:
        raise NoValue(f"READY at {t_ready*1e6:.2f} us leaves no settled +1/2 FS window before the step at {t_step*1e6:.1f} us")
    ta, ya = window(t_n, y_n, start_a, count + 1, "dcgain +1/2 FS")
    tb, yb = window(t_n, y_n, t_step + 15e-6, count + 1, "dcgain -1/2 FS")
    gain = (np.mean(ya[:count]) - np.mean(yb[:count])) / FS_V
    print(f"t_ready_us = {t_ready*1e6:.3f}")
    print(f"gain_db = {20*np.log10(abs(gain)):.4f}")
    print(f"offset_mv = {1e3*(np.mean(ya[:count]) + np.mean(yb[:count]))/2:.4f}")
    for label, tw, yw in (("pos", ta, ya), ("neg", tb, yb)):
        kick = kick_areas(wave, tw, yw)
        print(f"kick_{label}_ppm = {1e6*np.mean(kick)/FS_V:.2f}")


def wakeup(folder):
    """EN rising to held samples within 0.1% of final; final from the last 50 us of the run,
    which must not drift by more than 0.02% there (a run too short to settle gives no value)."""
    wave = read_raw(os.path.join(folder, "wakeup.raw"))
    t = wave["time"]
    t_en = rising_crossings(t, signal(wave, "v(en)"), half_dvdd(wave))
    if t_en.size == 0:
        raise NoValue("EN never rose")
    t_ready = ready_time(wave)
    t_n, y_n = held(wave)
    tail = t_n >= t[-1] - 50e-6
    if np.count_nonzero(tail) < 100:
        raise NoValue("the run is too short for a 50 us final window")
    final = np.mean(y_n[tail])
    halves = np.array_split(y_n[tail], 2)
    drift = abs(np.mean(halves[1]) - np.mean(halves[0])) / abs(final)
    if drift > 2e-4:
        raise NoValue(f"held samples still drift by {drift*100:.4f}% over the last 50 us (limit 0.02%)")
    outside = np.nonzero(np.abs(y_n - final) > 1e-3 * abs(final))[0]
    if outside.size == 0:
        raise NoValue("no sample is ever outside 0.1%: the output was never reset")
    if outside[-1] + 1 >= t_n.size or t_n[outside[-1] + 1] > t[-1] - 50e-6:
        raise NoValue("the held samples enter the 0.1% band only inside the final window")
    t_settled = t_n[outside[-1] + 1]
    print(f"t_ready_us = {(t_ready - t_en[0])*1e6:.3f}")
    print(f"final_v = {final:.6f}")
    print(f"drift_pct = {drift*100:.5f}")
    print(f"t_us = {(t_settled - t_en[0])*1e6:.3f}")


def supply(folder):
    """AVDD current: off (EN low, CLK running; then DVDD absent), and active after READY."""
    wave = read_raw(os.path.join(folder, "supply.raw"))
    t = wave["time"]
    i_avdd = -signal(wave, "i(vavdd)")
    with open(os.path.join(folder, "supply.times")) as f:
        marks = dict(line.split("=") for line in f.read().split() if "=" in line)
    marks = {k.strip(): float(v) for k, v in marks.items()}

    def mean_over(a, b):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 3:
            raise NoValue(f"no points between {a*1e6:.2f} and {b*1e6:.2f} us")
        return period_means(t, i_avdd, np.array([a, b]))[0]

    periods = 8 * TS_S
    off_en = mean_over(marks["off_en_end"] - periods, marks["off_en_end"])
    off_dvdd = mean_over(marks["off_dvdd_end"] - periods, marks["off_dvdd_end"])
    t_ready = ready_time(wave)
    start = t_ready + 10e-6
    t_n = clock_edges(wave)
    edges = t_n[t_n >= start][:33]
    if edges.size < 33:
        raise NoValue("the run ends before 32 whole periods after READY + 10 us")
    active = mean_over(edges[0], edges[-1])
    print(f"t_ready_us = {(t_ready - marks['en_rise'])*1e6:.3f}")
    print(f"off_en_ua = {off_en*1e6:.4f}")
    print(f"off_nodvdd_ua = {off_dvdd*1e6:.4f}")
    print(f"off_ua = {max(off_en, off_dvdd)*1e6:.4f}")
    print(f"active_ma = {active*1e3:.4f}")


BENCHES = {"tone": tone, "alias": alias, "alias_floor": alias_floor, "dcgain": dcgain, "wakeup": wakeup, "supply": supply}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"measure.py: no run folder (give one, or set SIGNOFF_DIR); got {folder!r}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except (NoValue, OSError, KeyError, ValueError) as error:
        print(f"measure.py {argv[1]}: no value: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

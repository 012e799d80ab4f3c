"""Slips planted in design/measure.py, each caught by a planted-value case."""
import types
import warnings
from functools import partial

import pytest

import test_measure as cases

MEASURE = cases.MEASURE
ALIAS_84 = partial(cases.case_alias, rejection_db=84.0)

# name, text in measure.py, the slip, the cases that must catch it
SLIPS = [
    ("falling edge", 'rising_crossings(wave["time"], signal(wave, "v(clk)"), 2 * share',
     'rising_crossings(wave["time"], -signal(wave, "v(clk)"), -2 * share',
     [cases.case_tone_clean]),
    ("read 10 ns late", "READ_AFTER_S = 0.5e-9", "READ_AFTER_S = 10e-9",
     [cases.case_tone_clean]),
    ("read 0.5 ns before the edge", "READ_AFTER_S = 0.5e-9", "READ_AFTER_S = -0.5e-9",
     [cases.case_dcgain_held_samples_miss_a_disturbance_before_the_clock_edge]),
    ("alias x0.5", "float(np.hypot(coef[3], coef[4])), float(",
     "0.5 * float(np.hypot(coef[3], coef[4])), float(",
     [ALIAS_84]),
    ("bin 2 as the fundamental", "fund = abs(spectrum[1])", "fund = abs(spectrum[2])",
     [cases.case_tone_thd]),
    ("THD without H2", "np.sum(power[2:10])", "np.sum(power[3:10])",
     [cases.case_tone_thd]),
    ("THD over H2 and H3 only", "np.sum(power[2:10])", "np.sum(power[2:4])",
     [cases.case_tone_thd_to_h9]),
    ("THD to H8", "np.sum(power[2:10])", "np.sum(power[2:9])",
     [cases.case_tone_thd_to_h9]),
    ("THD to H10", "np.sum(power[2:10])", "np.sum(power[2:11])",
     [cases.case_tone_thd_to_h9]),
    ("SINAD without its last bin", "rest = np.sum(power[2:n // 2]) + 0.5 * power[n // 2]",
     "rest = np.sum(power[2:n // 2])",
     [cases.case_tone_sinad_at_half_the_clock]),
    ("SINAD with all its last bin", "0.5 * power[n // 2]", "power[n // 2]",
     [cases.case_tone_sinad_at_half_the_clock]),
    ("tone and alias windows 15 us after READY", "SETTLE_S = 40e-6", "SETTLE_S = 15e-6",
     [cases.case_tone_window_opens_40us_after_ready, cases.case_alias_window_opens_40us_after_ready]),
    ("tone and alias windows a sample early", "SETTLE_S = 40e-6", "SETTLE_S = 39.6e-6",
     [cases.case_tone_window_opens_40us_after_ready, cases.case_alias_window_opens_40us_after_ready]),
    ("tone and alias windows 41 us after READY", "SETTLE_S = 40e-6", "SETTLE_S = 41e-6",
     [cases.case_tone_latest_ready, cases.case_alias_latest_ready]),
    ("tone window at READY", 't_ready + SETTLE_S, n + 1, "tone"', 't_ready, n + 1, "tone"',
     [cases.case_tone_window_opens_40us_after_ready]),
    ("alias window at READY", 't_ready + SETTLE_S, n, "alias"', 't_ready, n, "alias"',
     [cases.case_alias_window_opens_40us_after_ready]),
    ("alias window 15 us after READY", 't_ready + SETTLE_S, n, "alias"', 't_ready + 15e-6, n, "alias"',
     [cases.case_alias_window_opens_40us_after_ready]),
    ("alias fit over 64 samples", "n = 128 ", "n = 64 ",
     [cases.case_alias_fit_over_128_samples]),
    ("dcgain windows 5 us after READY and step", "DCGAIN_SETTLE_S = 10e-6", "DCGAIN_SETTLE_S = 5e-6",
     [cases.case_dcgain_known]),
    ("dcgain windows 11 us after READY and step", "DCGAIN_SETTLE_S = 10e-6", "DCGAIN_SETTLE_S = 11e-6",
     [cases.case_dcgain_latest_ready]),
    ("dcgain mean of 14 samples", "DCGAIN_COUNT = 13", "DCGAIN_COUNT = 14",
     [cases.case_dcgain_thirteen_samples]),
    ("dcgain mean of 12 samples", "DCGAIN_COUNT = 13", "DCGAIN_COUNT = 12",
     [cases.case_dcgain_thirteen_samples]),
    ("READY check on the window's first sample", "if ta[-1] > t_step:", "if ta[0] > t_step:",
     [cases.case_dcgain_ready_too_late]),
    ("READY second rise unchecked", "    if rises.size > 1 or falls.size:\n", "    if falls.size:\n",
     [cases.case_ready_runt_at_the_threshold]),
    ("READY restart unchecked", "    if rises.size > 1 or falls.size:\n", "    if False:\n",
     [cases.case_ready_restart, cases.case_ready_restart_inside_the_window]),
    ("non-finite figures unchecked", "bad = [name for name, value, _ in figures if not np.isfinite(value)]",
     "bad = []",
     [cases.case_non_finite_figure]),
    ("wake-up one sample early", "t_settled = t_n[outside[-1] + 1]", "t_settled = t_n[outside[-1]]",
     [partial(cases.case_wakeup_planted, shift_s=0.2e-6), partial(cases.case_wakeup_planted, shift_s=-0.2e-6)]),
    ("wake-up final window 50 us", "FINAL_S = 25e-6", "FINAL_S = 50e-6",
     [cases.case_wakeup_late]),
    ("drift limit x2", "DRIFT_MAX = 2e-4", "DRIFT_MAX = 4e-4",
     [cases.case_wakeup_review_case_1]),
    ("drift limit absolute", "drift = abs(np.mean(halves[1]) - np.mean(halves[0])) / final",
     "drift = abs(np.mean(halves[1]) - np.mean(halves[0]))",
     [cases.case_wakeup_drift_just_over_the_limit, cases.case_wakeup_drift_just_under_the_limit]),
    ("drift limit 0.018%", "DRIFT_MAX = 2e-4", "DRIFT_MAX = 1.8e-4",
     [cases.case_wakeup_drift_just_under_the_limit]),
    ("min for max", "max(off_en, off_dvdd)", "min(off_en, off_dvdd)",
     [cases.case_supply_en_low_worse, cases.case_supply_dvdd_absent_worse]),
    ("supply off windows of one period", "periods = 8 * TS_S", "periods = 1 * TS_S",
     [cases.case_supply_off_windows_of_eight_periods]),
    ("supply active window at READY", "t_n[t_n >= t_ready + 10e-6]", "t_n[t_n >= t_ready]",
     [cases.case_supply_active_window_opens_10us_after_ready, cases.case_supply_en_low_worse]),
    ("supply active window 5 us after READY", "t_n[t_n >= t_ready + 10e-6]", "t_n[t_n >= t_ready + 5e-6]",
     [cases.case_supply_active_window_opens_10us_after_ready, cases.case_supply_en_low_worse]),
    ("supply active window 11 us after READY", "t_n[t_n >= t_ready + 10e-6]", "t_n[t_n >= t_ready + 11e-6]",
     [cases.case_supply_latest_ready]),
    ("supply follow unchecked", "if not abs(follows - 1) <= FOLLOW_MAX:", "if False:",
     [cases.case_supply_half_a_loop]),
    ("supply follow limit 4%", "FOLLOW_MAX = 0.03", "FOLLOW_MAX = 0.04",
     [cases.case_supply_follow_just_out]),
    ("supply follow over every held sample", "inside = (t_held > edges[0]) & (t_held <= edges[-1])",
     "inside = t_held > 0",
     [cases.case_supply_en_low_worse]),
    ("reversed sign", "gain = (mean_a - mean_b) / FS_V", "gain = (mean_b - mean_a) / FS_V",
     [cases.case_dcgain_known]),
    ("abs() on the dc gain", "gain = (mean_a - mean_b) / FS_V", "gain = abs(mean_a - mean_b) / FS_V",
     [cases.case_dcgain_reversed]),
    ("tone phase unchecked", "if not abs(phase_deg) <= PHASE_MAX_DEG:", "if not abs(phase_deg) <= 360:",
     [cases.case_tone_inverted, cases.case_tone_swapped]),
    ("reference x2", "20 * np.log10(ref / a_alias)", "20 * np.log10(2 * ref / a_alias)",
     [ALIAS_84]),
    ("alias source x2", "source = 2 * 0.125", "source = 4 * 0.125",
     [ALIAS_84]),
    ("pins check widened to 6 dB", "not abs(20 * np.log10(max(tone_at_pins, 1e-30) / source)) <= 1",
     "not abs(20 * np.log10(max(tone_at_pins, 1e-30) / source)) <= 6",
     [cases.case_alias_pins_tone_2db_low]),
    ("tone_hz ignored", 'tone_hz = side["tone_hz"]', "tone_hz = 2.54e6",
     [cases.case_alias_tone_above_twice_the_clock]),
    ("fold to 20 kHz unchecked", "if not abs(alias_hz(tone_hz) - ALIAS_HZ) < 1.0:", "if False:",
     [cases.case_alias_tone_that_does_not_fold_to_20khz]),
    ("FS x2", "FS_V = 0.8 ", "FS_V = 1.6 ",
     [cases.case_tone_clean, cases.case_dcgain_known]),
    ("tone amplitude x2", "spectrum = np.fft.rfft(yw[:n]) / (n / 2)", "spectrum = np.fft.rfft(yw[:n]) / n",
     [cases.case_tone_clean]),
    ("current scale x2", 'i_avdd = -signal(wave, "i(vavdd)")', 'i_avdd = -2 * signal(wave, "i(vavdd)")',
     [cases.case_supply_en_low_worse]),
    ("kick area x2", "return period_means(t, yt, t_n) - y_n[1:]", "return 2 * (period_means(t, yt, t_n) - y_n[1:])",
     [cases.case_dcgain_kick, cases.case_tone_kick]),
    ("rate x2", "(cpu_s / 60) / (sim_us / 100)", "(cpu_s / 60) / (sim_us / 50)",
     [cases.case_run_time]),
]

# Slips that no case catches yet: name, text, slip, the cases tried, why they pass
MISSES = [
    ("last READY rise returned", "return rises[0]", "return rises[-1]",
     [cases.case_ready_restart, cases.case_tone_clean],
     "measure.py refuses any run with a second READY rise, so where it returns at all the first "
     "and the last rise are the same: the slip changes no figure"),
    ("falls looked for after the last READY rise", "falls = falls[falls > rises[0]]",
     "falls = falls[falls > rises[-1]]",
     [cases.case_ready_restart],
     "a second rise is refused on its own, so with one rise the two filters are the same"),
]


def with_slip(old, new):
    with open(MEASURE) as f:
        source = f.read()
    assert source.count(old) == 1, f"the slip's text occurs {source.count(old)} times in measure.py"
    module = types.ModuleType("measure_with_slip")
    module.__file__ = MEASURE
    exec(compile(source.replace(old, new), MEASURE, "exec"), module.__dict__)
    return module


def case_name(case):
    return getattr(case, "func", case).__name__


def catchers_of(name, module, cases_tried, folder):
    """The cases that fail with the slip in."""
    caught = []
    for k, case in enumerate(cases_tried):
        where = folder / str(k)
        where.mkdir()
        print(f"planting '{name}', running {case_name(case)}")
        try:
            case(where, m=module)
        except Exception:
            caught.append(case_name(case))
    return caught


@pytest.mark.parametrize("name, old, new, catchers", SLIPS, ids=[slip[0] for slip in SLIPS])
def test_slip_is_caught(tmp_path, name, old, new, catchers):
    module = with_slip(old, new)
    caught = catchers_of(name, module, catchers, tmp_path)
    missed = [case_name(case) for case in catchers if case_name(case) not in caught]
    assert not missed, f"'{name}' passes {', '.join(missed)}"


def test_listed_misses(tmp_path):
    # reports; never fails on a miss
    print(f"{len(MISSES)} listed misses")
    for k, (name, old, new, tried, why) in enumerate(MISSES):
        folder = tmp_path / str(k)
        folder.mkdir()
        caught = catchers_of(name, with_slip(old, new), tried, folder)
        if caught:
            print(f"MISS NOW CAUGHT: '{name}' by {', '.join(caught)}; move it to SLIPS")
        else:
            print(f"MISS STILL PASSING: '{name}': {why}")
            warnings.warn(f"listed miss still passing: '{name}'")


def test_clean_copy_passes_every_case(tmp_path):
    module = with_slip(SLIPS[0][1], SLIPS[0][1])
    every = {id(case): case for slip in SLIPS + MISSES for case in slip[3]}
    for k, case in enumerate(every.values()):
        folder = tmp_path / str(k)
        folder.mkdir()
        print(f"running {case_name(case)} on the clean copy")
        case(folder, m=module)

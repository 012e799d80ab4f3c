"""Slips planted in design/measure.py, each caught by a planted-value case."""
import types
from functools import partial

import pytest

import test_measure as cases

MEASURE = cases.MEASURE

# name, text in measure.py, the slip, the cases that must catch it
SLIPS = [
    ("falling edge", 'rising_crossings(wave["time"], signal(wave, "v(clk)"), 2 * share',
     'rising_crossings(wave["time"], -signal(wave, "v(clk)"), -2 * share',
     [cases.case_tone_clean]),
    ("read 10 ns late", "READ_AFTER_S = 0.5e-9", "READ_AFTER_S = 10e-9",
     [cases.case_tone_clean]),
    ("alias x0.5", "float(np.hypot(coef[3], coef[4])), float(",
     "0.5 * float(np.hypot(coef[3], coef[4])), float(",
     [partial(cases.case_alias, rejection_db=84.0)]),
    ("bin 2 as the fundamental", "fund = abs(spectrum[1])", "fund = abs(spectrum[2])",
     [cases.case_tone_thd]),
    ("THD without H2", "np.sum(power[2:10])", "np.sum(power[3:10])",
     [cases.case_tone_thd]),
    ("tone window 7 us after READY", "SETTLE_S = 15e-6", "SETTLE_S = 7e-6",
     [cases.case_tone_window_opens_15us_after_ready]),
    ("dcgain windows 5 us after READY and step", "DCGAIN_SETTLE_S = 10e-6", "DCGAIN_SETTLE_S = 5e-6",
     [cases.case_dcgain_known]),
    ("READY check on the window's first sample", "if ta[-1] > t_step:", "if ta[0] > t_step:",
     [cases.case_dcgain_ready_too_late]),
    ("wake-up one sample early", "t_settled = t_n[outside[-1] + 1]", "t_settled = t_n[outside[-1]]",
     [partial(cases.case_wakeup_planted, shift_s=0.2e-6), partial(cases.case_wakeup_planted, shift_s=-0.2e-6)]),
    ("wake-up final window 50 us", "FINAL_S = 25e-6", "FINAL_S = 50e-6",
     [cases.case_wakeup_late]),
    ("drift limit x2", "DRIFT_MAX = 2e-4", "DRIFT_MAX = 4e-4",
     [cases.case_wakeup_review_case_1]),
    ("min for max", "max(off_en, off_dvdd)", "min(off_en, off_dvdd)",
     [cases.case_supply_en_low_worse, cases.case_supply_dvdd_absent_worse]),
    ("reversed sign", "gain = (mean_a - mean_b) / FS_V", "gain = (mean_b - mean_a) / FS_V",
     [cases.case_dcgain_known]),
    ("abs() on the dc gain", "gain = (mean_a - mean_b) / FS_V", "gain = abs(mean_a - mean_b) / FS_V",
     [cases.case_dcgain_reversed]),
    ("tone phase unchecked", "if not abs(phase_deg) <= PHASE_MAX_DEG:", "if not abs(phase_deg) <= 360:",
     [cases.case_tone_inverted, cases.case_tone_swapped]),
    ("reference x2", "20 * np.log10(ref / a_alias)", "20 * np.log10(2 * ref / a_alias)",
     [partial(cases.case_alias, rejection_db=84.0)]),
    ("alias source x2", "source = 2 * 0.125", "source = 4 * 0.125",
     [partial(cases.case_alias, rejection_db=84.0)]),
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


def with_slip(old, new):
    with open(MEASURE) as f:
        source = f.read()
    assert source.count(old) == 1, f"the slip's text occurs {source.count(old)} times in measure.py"
    module = types.ModuleType("measure_with_slip")
    module.__file__ = MEASURE
    exec(compile(source.replace(old, new), MEASURE, "exec"), module.__dict__)
    return module


@pytest.mark.parametrize("name, old, new, catchers", SLIPS, ids=[slip[0] for slip in SLIPS])
def test_slip_is_caught(tmp_path, name, old, new, catchers):
    module = with_slip(old, new)
    for k, case in enumerate(catchers):
        folder = tmp_path / str(k)
        folder.mkdir()
        print(f"planting '{name}', running {getattr(case, 'func', case).__name__}")
        try:
            case(folder, m=module)
        except Exception:
            continue
        pytest.fail(f"'{name}' passes {getattr(case, 'func', case).__name__}")


def test_clean_copy_passes_every_case(tmp_path):
    module = with_slip(SLIPS[0][1], SLIPS[0][1])
    every = {id(case): case for slip in SLIPS for case in slip[3]}
    for k, case in enumerate(every.values()):
        folder = tmp_path / str(k)
        folder.mkdir()
        case(folder, m=module)

"""Tests of design/noise.py on planted integrated-noise plots."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE = os.path.join(ROOT, "design", "noise.py")
OSR = 64


def write_plot(path, kind_total, sources, in_total=None):
    """An ascii rawfile of one integrated-noise plot: onoise sources as ngspice names them, each
    OSDI device with its (wrong) per-device sum beside its sources, and the totals."""
    entries = [("onoise_total", kind_total)]
    if in_total is not None:
        entries.append(("inoise_total", in_total))
    for device, values in sources.items():
        if device.startswith("n."):
            entries.append((f"onoise_total_{device}", 3 * sum(values)))
            entries += [(f"onoise_total_{device}_{name}", v) for name, v in zip(["flicker", "flicker", "idid", "body thermal noise"], values)]
        else:
            entries += [(f"onoise_total_{device}", values[0]), (f"onoise_total_{device}_thermal", values[0])]
    head = ["Title: noise", "Date: none", "Plotname: Integrated Noise", "Flags: real",
            f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    head += [f"\t{k}\tv({name})\tvoltage" for k, (name, _) in enumerate(entries)]
    values = [f" 0\t{entries[0][1]:.15e}"] + [f"\t{v:.15e}" for _, v in entries[1:]]
    path.write_text("\n".join(head + ["Values:"] + values) + "\n")


LOOP = {"rsp": [0.5e-6], "rsn": [0.5e-6],
        "n.x1.xota.xm1a.nsg13_hv_pmos": [0.0, 6e-6, 5e-6],
        "n.x2.xota.xm1a.nsg13_hv_pmos": [0.0, 0.4e-6, 0.3e-6],
        "n.x1.xrinp1.nrppd": [8e-6], "n.x2.xrfbn4.nrppd": [8e-6],
        "n.x1.xmrp_n.nsg13_hv_nmos": [0.0, 1e-9, 0.0],
        "n.xbias.xmp1.nsg13_hv_pmos": [0.0, 1e-12, 0.0]}
HOLD = {"n.xs.xota.xm1a.nsg13_hv_nmos": [0.0, 30e-6, 40e-6],
        "n.xs.xrop.nrppd": [45.5e-6], "n.xs.xron.nrppd": [45.5e-6],
        "n.xs.xmhtap_n.nsg13_hv_nmos": [0.0, 0.0, 24e-6]}


def rss(values):
    return float(np.sqrt(sum(v ** 2 for v in values)))


def plant(folder, loop=LOOP, hold=HOLD, gain=1.002, loop_total=None):
    out = loop_total if loop_total is not None else rss([v for vs in loop.values() for v in vs])
    write_plot(folder / "noise_loop.raw", out, loop, in_total=out / gain)
    write_plot(folder / "noise_hold.raw", rss([v for vs in hold.values() for v in vs]), hold)


def run(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_TEMP=temp) if temp is not None else {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    return subprocess.run([sys.executable, NOISE, str(folder)], capture_output=True, text=True, env=env)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


def cs_ktc_closed_form(temp_c):
    """Low-frequency NTF ~ (w Ts)^2 / (1 - 0.55)^2 over the band."""
    variance = 2 * 1.380649e-23 * (temp_c + 273.15) / 1e-12
    share = 2 / 2.56e6 * (2 * np.pi / 2.56e6) ** 4 * 20e3 ** 5 / 5 / 0.45 ** 4
    return np.sqrt(variance * share)


def test_parts(tmp_path):
    plant(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    gain = 1.002
    assert got["source_uvrms"] == pytest.approx(rss([0.5, 0.5]) / gain, abs=1e-3)
    assert got["ota_int1_uvrms"] == pytest.approx(rss([6, 5]) / gain, abs=1e-3)
    assert got["ota_int2_uvrms"] == pytest.approx(0.5 / gain, abs=1e-3)
    assert got["resistors_uvrms"] == pytest.approx(rss([8, 8]) / gain, abs=1e-3)
    assert got["switches_uvrms"] == pytest.approx(0.001, abs=1e-3)
    assert got["ota_sh_uvrms"] == pytest.approx(50 / np.sqrt(OSR), abs=1e-3)
    assert got["adc_ktc_uvrms"] == pytest.approx(rss([45.5, 45.5]) / np.sqrt(OSR), abs=1e-3)
    assert got["hold_switches_uvrms"] == pytest.approx(24 / np.sqrt(OSR), abs=1e-3)
    assert got["cs_ktc_uvrms"] == pytest.approx(cs_ktc_closed_form(27) * 1e6, rel=0.05)
    assert got["other_uvrms"] == 0
    parts = [got[k] for k in got if k.endswith("_uvrms") and k not in ("in_uvrms", "source_uvrms")]
    assert got["in_uvrms"] == pytest.approx(rss(parts), abs=2e-3)
    assert "estimate" in done.stdout


def test_hot_corner_has_more_cs_ktc(tmp_path):
    plant(tmp_path)
    got = figures(run(tmp_path, temp="85").stdout)
    assert got["cs_ktc_uvrms"] == pytest.approx(cs_ktc_closed_form(85) * 1e6, rel=0.05)


def test_sources_that_miss_the_total_give_no_value(tmp_path):
    plant(tmp_path, loop_total=30e-6)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "add up" in done.stderr
    assert "in_uvrms" not in done.stdout


@pytest.mark.parametrize("bad", [-1e-6, float("nan")])
def test_negative_or_broken_noise_gives_no_value(tmp_path, bad):
    loop = dict(LOOP, **{"n.x1.xmrp_n.nsg13_hv_nmos": [0.0, bad, 0.0]})
    plant(tmp_path, loop=loop, loop_total=rss([v for vs in LOOP.values() for v in vs]))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "in_uvrms" not in done.stdout


def test_silent_resistors_give_no_value(tmp_path):
    loop = {k: v for k, v in LOOP.items() if "xr" not in k}
    plant(tmp_path, loop=loop)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "resistors make no noise" in done.stderr


@pytest.mark.parametrize("name", ["noise_loop.raw", "noise_hold.raw"])
@pytest.mark.parametrize("kind", ["missing", "truncated"])
def test_damaged_plot_gives_no_value(tmp_path, name, kind):
    plant(tmp_path)
    path = tmp_path / name
    if kind == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:-200])
    done = run(tmp_path)
    assert done.returncode != 0
    assert "in_uvrms" not in done.stdout


def test_without_a_temperature_gives_no_value(tmp_path):
    plant(tmp_path)
    assert run(tmp_path, temp=None).returncode != 0

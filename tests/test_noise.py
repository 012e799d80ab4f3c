"""Tests of design/noise.py on planted noise runs: plots, run log and netlist."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE = os.path.join(ROOT, "design", "noise.py")
sys.path.insert(0, os.path.join(ROOT, "design"))
import noise  # noqa: E402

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


SAH_PORTS = """.subckt sah AVDD VSS inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb en_hv"""

# sah as its schematic: ota_sh an instance, the other devices by their own names
SCHEMATIC = f"""* The cells of bench noise
* sah
{SAH_PORTS}
Xota AVDD VSS vgp vgn ytp ytn vcm ibn p1 p1b p2 p2b en_hv ota_sh
XMoff_vgp vgp en_b vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRop ytp outp VSS rppd w=1u l=30.9u b=0
XRon ytn outn VSS rppd w=1u l=30.9u b=0
XCsAp1 tAp bAp cap_cmim w=12.9u l=12.9u
XMhtAp_n tAp hldA vgn VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends sah
* ota_sh
.subckt ota_sh AVDD VSS inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv
XM1a x1p inp tail VSS sg13_hv_nmos w=16u l=1u ng=2
.ends ota_sh
"""

# sah as drawn (build/layout/sah_merged.spice): devices renumbered, ota_sh's nets flattened
EXTRACTED = f"""* The cells of bench noise
* sah, extracted by the project
* sah
{SAH_PORTS}
XM2 VSS ibn ibn VSS sg13_hv_nmos w=4u l=2u m=1 ad=1.36e-12 as=1.36e-12 pre_layout=0
XM4 VSS ibn xota_x1n VSS sg13_hv_nmos w=4u l=2u m=1 ad=1.36e-12 as=1.36e-12 pre_layout=0
XM7 VSS ibn ytp VSS sg13_hv_nmos w=8u l=2u m=13 ad=1.612e-12 as=1.612e-12 pre_layout=0
XM15 bap hldA_l ytp VSS sg13_hv_nmos w=3u l=0.45u m=1 ad=1.02e-12 as=1.02e-12 pre_layout=0
XM28 tap hldA vgn VSS sg13_hv_nmos w=1u l=0.45u m=1 ad=3.4e-13 as=3.4e-13 pre_layout=0
XM35 vcm en_b vgp VSS sg13_hv_nmos w=1u l=0.45u m=1 ad=3.4e-13 as=3.4e-13 pre_layout=0
XM43 xota_tail vgp xota_x1p VSS sg13_hv_nmos w=8u l=1u m=4 ad=1.52e-12 as=2.72e-12 pre_layout=0
XM53 AVDD xota_x1p ytp AVDD sg13_hv_pmos w=10u l=0.5u m=13 ad=2.015e-12 pre_layout=0
X17 tap bap cap_cmim l=12.9u w=12.9u
X64 ytn outn VSS rppd l=30.9u w=1u
X113 xota_zp xota_x1p VSS rppd l=9.4u w=1u
X167 ytp outp VSS rppd l=30.9u w=1u
Cw0 AVDD VSS 6.00871e-14
Cw35 AVDD xota_cmfb 8.018e-16
Rfloat0 net_1_37_n344_84 0 1e15
.ends sah
* bias
.subckt bias AVDD DVDD VSS en_hv ibn_i1 ibn_i2 ibn_sh vcm bias_ok
XMO3 ibn_sh pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
.ends bias
"""

LOOP = {"rsp": [0.5e-6], "rsn": [0.5e-6],
        "n.x1.xota.xm1a.nsg13_hv_pmos": [0.0, 6e-6, 5e-6],
        "n.x2.xota.xm1a.nsg13_hv_pmos": [0.0, 0.4e-6, 0.3e-6],
        "n.x1.xrinp1.nrppd": [8e-6], "n.x2.xrfbn4.nrppd": [8e-6],
        "n.x1.xmrp_n.nsg13_hv_nmos": [0.0, 1e-9, 0.0],
        "n.xbias.xmp1.nsg13_hv_pmos": [0.0, 1e-12, 0.0]}
HOLD = {"n.xs.xota.xm1a.nsg13_hv_nmos": [0.0, 30e-6, 40e-6],
        "n.xs.xrop.nrppd": [45.5e-6], "n.xs.xron.nrppd": [45.5e-6],
        "n.xs.xmhtap_n.nsg13_hv_nmos": [0.0, 0.0, 24e-6]}
# the extracted sah's devices, as .noise names them
HOLD_EXTRACTED = {"n.xs.xm43.nsg13_hv_nmos": [0.0, 30e-6, 20e-6],
                  "n.xs.xm4.nsg13_hv_nmos": [0.0, 10e-6, 0.0],
                  "n.xs.xm7.nsg13_hv_nmos": [0.0, 5e-6, 10e-6],
                  "n.xs.xm2.nsg13_hv_nmos": [0.0, 1e-6, 2e-6],
                  "n.xs.xm53.nsg13_hv_pmos": [0.0, 3e-6, 4e-6],
                  "n.xs.x113.nr1": [14e-6],
                  "n.xs.x167.nr1": [45.5e-6], "n.xs.x64.nr1": [45.5e-6],
                  "n.xs.xm28.nsg13_hv_nmos": [0.0, 0.0, 20e-6],
                  "n.xs.xm15.nsg13_hv_nmos": [0.0, 0.0, 10e-6],
                  "r.xs.x17.r1": [1e-9], "r.xs.rfloat0": [1e-12]}
# operating point at typ (AVDD 3.3 V), as benches/noise.sp prints it
POINT = {"vcm_v": 1.64913, "u1_cm_v": 1.67173, "u2_cm_v": 1.67178, "yt_cm_v": 1.65048}


def rss(values):
    return float(np.sqrt(sum(v ** 2 for v in values)))


def write_log(folder, point=POINT, extra=""):
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "bias currents: int1 5.0786 uA, int2 5.0786 uA, ota_sh 5.07891 uA"]
    lines += [f"{name} = {value}" for name, value in point.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def plant(folder, loop=LOOP, hold=HOLD, gain=1.002, loop_total=None, netlist=SCHEMATIC, point=POINT):
    out = loop_total if loop_total is not None else rss([v for vs in loop.values() for v in vs])
    write_plot(folder / "noise_loop.raw", out, loop, in_total=out / gain)
    write_plot(folder / "noise_hold.raw", rss([v for vs in hold.values() for v in vs]), hold)
    (folder / "cells.spice").write_text(netlist)
    write_log(folder, point)


def run(folder, temp="27", vdd="3.3"):
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_TEMP", "SIGNOFF_VDD")}
    env |= {name: value for name, value in (("SIGNOFF_TEMP", temp), ("SIGNOFF_VDD", vdd)) if value is not None}
    return subprocess.run([sys.executable, NOISE, str(folder)], capture_output=True, text=True, env=env)


def figures(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if " = " in line}


def refused(done, words):
    """noise.py gave no value and said why."""
    assert done.returncode == 1, done.stdout + done.stderr
    assert "in_uvrms" not in done.stdout
    assert "no value" in done.stderr and words in done.stderr, done.stderr
    return True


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
    # the operating point is the deck's figure, not printed again
    assert "vcm_v" not in got


def test_extracted_sah_is_mapped_by_its_nets(tmp_path):
    plant(tmp_path, hold=HOLD_EXTRACTED, netlist=EXTRACTED)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    ota = rss([30, 20, 10, 5, 10, 1, 2, 3, 4, 14])
    assert got["ota_sh_uvrms"] == pytest.approx(ota / np.sqrt(OSR), abs=1e-3)
    assert got["adc_ktc_uvrms"] == pytest.approx(rss([45.5, 45.5]) / np.sqrt(OSR), abs=1e-3)
    assert got["hold_switches_uvrms"] == pytest.approx(rss([20, 10]) / np.sqrt(OSR), abs=1e-3)
    assert got["other_uvrms"] == pytest.approx(0, abs=1e-3)
    assert "sah in the netlist: 13 devices, 6 of ota_sh, Ro 1 + 1, 3 switches" in done.stdout


def test_device_map_of_the_extracted_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    parts = noise.sah_parts(str(tmp_path))
    # ibn is ota_sh's bias input: its diode and its output sinks have no net inside ota_sh
    assert {name: parts[name] for name in ("xm2", "xm4", "xm7", "xm43", "xm53", "x113")} == dict.fromkeys(
        ("xm2", "xm4", "xm7", "xm43", "xm53", "x113"), "xota")
    assert (parts["x167"], parts["x64"]) == ("xrop", "xron")
    assert (parts["xm15"], parts["xm28"], parts["xm35"]) == ("xswitch",) * 3
    assert (parts["x17"], parts["rfloat0"]) == ("xother", "xother")
    assert "cw0" not in parts and "xmo3" not in parts


def test_device_map_of_the_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    parts = noise.sah_parts(str(tmp_path))
    assert parts == {"xota": "xota", "xmoff_vgp": "xswitch", "xrop": "xrop", "xron": "xron",
                     "xcsap1": "xother", "xmhtap_n": "xswitch"}


def test_hold_device_missing_from_the_netlist_gives_no_value(tmp_path):
    plant(tmp_path, hold=HOLD_EXTRACTED, netlist=EXTRACTED.replace("XM28 ", "XM29 "))
    assert refused(run(tmp_path), "xs.xm28")


def test_schematic_names_against_the_extracted_netlist_give_no_value(tmp_path):
    plant(tmp_path, hold=HOLD, netlist=EXTRACTED)
    assert refused(run(tmp_path), "of no device of sah")


@pytest.mark.parametrize("netlist", [None, "* The cells of bench noise\n.subckt bias AVDD\n.ends bias\n"])
def test_without_sah_in_the_netlist_gives_no_value(tmp_path, netlist):
    plant(tmp_path)
    if netlist is None:
        (tmp_path / "cells.spice").unlink()
    else:
        (tmp_path / "cells.spice").write_text(netlist)
    assert refused(run(tmp_path), "cells.spice")


def test_silent_ota_sh_gives_no_value(tmp_path):
    hold = {k: v for k, v in HOLD_EXTRACTED.items() if k.split(".")[2] not in ("xm43", "xm4", "xm7", "xm2", "xm53", "x113")}
    plant(tmp_path, hold=hold, netlist=EXTRACTED)
    assert refused(run(tmp_path), "ota_sh reads zero")


def test_silent_adc_ktc_gives_no_value(tmp_path):
    plant(tmp_path, hold={k: v for k, v in HOLD.items() if "xro" not in k})
    assert refused(run(tmp_path), "adc_ktc reads zero")


def test_silent_resistors_give_no_value(tmp_path):
    loop = {k: v for k, v in LOOP.items() if "xr" not in k}
    plant(tmp_path, loop=loop)
    assert refused(run(tmp_path), "resistors reads zero")


@pytest.mark.parametrize("name, value, words", [
    ("vcm_v", 1.0788, "vcm 1.0788 V is -34.62% off AVDD/2"),     # DR-29: the transient fallback's point
    ("vcm_v", 1.668, "vcm 1.6680 V is +1.09% off AVDD/2"),
    ("u1_cm_v", 1.71, "int1's output u1"),
    ("u2_cm_v", 1.59, "int2's output u2"),
    ("yt_cm_v", 0.7243, "ota_sh's output yt sits at 0.7243 V"),  # DR-29: the hold at 0.72 V
])
def test_off_design_operating_point_gives_no_value(tmp_path, name, value, words):
    plant(tmp_path, point=dict(POINT, **{name: value}))
    assert refused(run(tmp_path), words)


def test_operating_point_inside_its_tolerances(tmp_path):
    point = {"vcm_v": 1.6335, "u1_cm_v": 1.6335 + 0.049, "u2_cm_v": 1.6335 - 0.049, "yt_cm_v": 1.6335}
    plant(tmp_path, point=point)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "u1 +49.0 mV, u2 -49.0 mV, yt +0.0 mV" in done.stdout


def test_operating_point_is_judged_at_the_corner_supply(tmp_path):
    plant(tmp_path)
    assert refused(run(tmp_path, vdd="3.0"), "off AVDD/2 = 1.5000 V")


def test_transient_fallback_gives_no_value(tmp_path):
    plant(tmp_path)
    write_log(tmp_path, extra="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert refused(run(tmp_path), "transient fallback")


@pytest.mark.parametrize("damage", ["missing", "twice", "not a number"])
def test_damaged_operating_point_gives_no_value(tmp_path, damage):
    plant(tmp_path)
    log = tmp_path / "run.log"
    if damage == "missing":
        log.write_text(log.read_text().replace("u2_cm_v = ", "u2_cm = "))
        words = "u2_cm_v printed 0 times"
    elif damage == "twice":
        log.write_text(log.read_text() + "yt_cm_v = 1.65\n")
        words = "yt_cm_v printed 2 times"
    else:
        log.write_text(log.read_text().replace("vcm_v = 1.64913", "vcm_v = nan(ind)"))
        words = "is not a number"
    assert refused(run(tmp_path), words)


def test_without_a_run_log_gives_no_value(tmp_path):
    plant(tmp_path)
    (tmp_path / "run.log").unlink()
    assert refused(run(tmp_path), "run.log")


def test_hot_corner_has_more_cs_ktc(tmp_path):
    plant(tmp_path)
    got = figures(run(tmp_path, temp="85").stdout)
    assert got["cs_ktc_uvrms"] == pytest.approx(cs_ktc_closed_form(85) * 1e6, rel=0.05)


def test_sources_that_miss_the_total_give_no_value(tmp_path):
    plant(tmp_path, loop_total=30e-6)
    assert refused(run(tmp_path), "add up")


@pytest.mark.parametrize("bad", [-1e-6, float("nan")])
def test_negative_or_broken_noise_gives_no_value(tmp_path, bad):
    loop = dict(LOOP, **{"n.x1.xmrp_n.nsg13_hv_nmos": [0.0, bad, 0.0]})
    plant(tmp_path, loop=loop, loop_total=rss([v for vs in LOOP.values() for v in vs]))
    assert refused(run(tmp_path), "noise model")


@pytest.mark.parametrize("name", ["noise_loop.raw", "noise_hold.raw"])
@pytest.mark.parametrize("kind", ["missing", "truncated"])
def test_damaged_plot_gives_no_value(tmp_path, name, kind):
    plant(tmp_path)
    path = tmp_path / name
    if kind == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:-200])
    assert refused(run(tmp_path), name)


@pytest.mark.parametrize("missing", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_without_a_corner_setting_gives_no_value(tmp_path, missing):
    plant(tmp_path)
    done = run(tmp_path, **{"temp" if missing == "SIGNOFF_TEMP" else "vdd": None})
    assert refused(done, f"${missing} is not set")

#!/usr/bin/env python3
"""Input-referred noise of selaaf, part by part."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from coeffs import FB_HZ, FS_HZ, OSR, POLES, ntf_denominator  # noqa: E402

USAGE = """usage: python3 design/noise.py [FOLDER]
  FOLDER is a run of benches/noise.sp (default: $SIGNOFF_DIR): its run.log, noise_loop.raw,
  noise_hold.raw and cells.spice, the netlist that signoff handed the deck; the temperature
  comes from $SIGNOFF_TEMP (deg C) and AVDD from $SIGNOFF_VDD (V)."""

K_BOLTZMANN = 1.380649e-23
CS_F = 1e-12                # sah's sampling capacitor per side (four 0.25 pF units)

# operating point: vcm within 1% of AVDD/2, each OTA's output common mode within 50 mV of vcm
VCM_TOLERANCE = 0.01
CM_TOLERANCE_V = 0.05
OUTPUT_CMS = {"u1_cm_v": "int1's output u1", "u2_cm_v": "int2's output u2",
              "yt_cm_v": "ota_sh's output yt"}

# parts: (figure, run, device path pattern); the first pattern that matches takes the device.
# The hold's devices are named by their part in sah (sah_parts).
PARTS = [
    ("source", "loop", r"^rs[pn]_"),
    ("ota_int1", "loop", r"^x1\.xota\."),
    ("ota_int2", "loop", r"^x2\.xota\."),
    ("resistors", "loop", r"^x[12]\.xr(in|fb)[pn]\d*\."),
    ("switches", "loop", r"^x[12]\."),
    ("bias", "loop", r"^xbias\."),
    ("adc_ktc", "hold", r"^xs\.xro[pn]\."),
    ("ota_sh", "hold", r"^xs\.xota\."),
    ("hold_switches", "hold", r"^xs\.xswitch\."),
    ("bias", "hold", r"^xbias\."),
]
ORDER = ["ota_int1", "ota_int2", "resistors", "switches", "bias", "ota_sh", "adc_ktc",
         "hold_switches", "cs_ktc", "other"]
NONZERO = ["ota_int1", "ota_int2", "resistors", "ota_sh", "adc_ktc", "hold_switches"]


class NoValue(Exception):
    """The run cannot give this figure."""


def read_integrated(path):
    """[(name, value)] of one integrated-noise plot in an ascii rawfile (names may hold spaces)."""
    with open(path) as f:
        lines = f.read().split("\n")
    if "Plotname: Integrated Noise" not in lines or "Values:" not in lines:
        raise NoValue(f"{path}: not an integrated-noise plot")
    nvars = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [re.sub(r"^v\((.*)\)$", r"\1", lines[start + k].split("\t")[2]) for k in range(nvars)]
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) < nvars + 1:
        raise NoValue(f"{path}: truncated ({len(tokens) - 1} of {nvars} values)")
    return list(zip(names, (float(token) for token in tokens[1:nvars + 1])))


def leaves(plot):
    """[(device path and source, value)] of the output noise and its total. ngspice's
    per-device sum of an OSDI device is wrong: take the sources (the names that extend
    another name by '_...') and drop the sums."""
    kind = "onoise"
    prefix = f"{kind}_total_"
    items = [(name[len(prefix):], value) for name, value in plot if name.startswith(prefix)]
    names = [name for name, _ in items]
    sources = []
    for name, value in items:
        if any(other.startswith(name + "_") for other in names):
            continue
        if not (np.isfinite(value) and value >= 0):
            raise NoValue(f"{kind} source {name} is {value}: a negative or broken noise model")
        sources.append((re.sub(r"^[a-z]\.", "", name), value))
    total = dict(plot)[f"{kind}_total"]
    found = np.sqrt(sum(value ** 2 for _, value in sources))
    if not abs(found - total) <= 0.01 * total:
        raise NoValue(f"the {kind} sources add up to {found:.4g} V, the total is {total:.4g} V")
    return sources, total


def operating_point(folder, vdd):
    """{figure: volts} of the operating point that the deck printed in run.log, checked against
    the design: vcm at AVDD/2, each OTA's output common mode at vcm."""
    path = os.path.join(folder, "run.log")
    with open(path) as f:
        text = f.read()
    if "Transient op" in text:
        raise NoValue(f"{path}: the operating point came from ngspice's transient fallback")
    found = {}
    for name in ["vcm_v", *OUTPUT_CMS]:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise NoValue(f"{path}: {name} printed {len(lines)} times, not once")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise NoValue(f"{path}: {name} = {lines[0]} is not a number") from None
    vcm, half = found["vcm_v"], vdd / 2
    off = []
    if not abs(vcm - half) <= VCM_TOLERANCE * half:
        off.append(f"vcm {vcm:.4f} V is {100 * (vcm / half - 1):+.2f}% off AVDD/2 = {half:.4f} V "
                   f"(at most {100 * VCM_TOLERANCE:g}%)")
    for name, what in OUTPUT_CMS.items():
        if not abs(found[name] - vcm) <= CM_TOLERANCE_V:
            off.append(f"{what} sits at {found[name]:.4f} V, {1e3 * (found[name] - vcm):+.1f} mV "
                       f"off vcm (at most {1e3 * CM_TOLERANCE_V:g} mV)")
    if off:
        raise NoValue("the operating point is off its design: " + "; ".join(off))
    return found


def sah_parts(folder):
    """{device: part} of sah's devices in the netlist that signoff handed the deck (cells.spice
    in the run folder). Drawn, its devices are renumbered (X0, X1, ...) and ota_sh's nets are
    flattened to xota_*, so each device is named by its nets: ota_sh's when one of them is inside
    ota_sh or is its bias input ibn, which nothing else in sah touches; Ro by its ends, yt to out;
    any other MOS a switch; the rest (MIM capacitors, the extraction's float resistors) other.
    Plain capacitors make no noise and are left out."""
    path = os.path.join(folder, "cells.spice")
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+sah\s", line)), None)
    if start is None:
        raise NoValue(f"{path}: no subcircuit sah")
    parts = {}
    for line in lines[start + 1:]:
        if re.match(r"(?i)\.ends", line):
            break
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.cC":
            continue
        name = words[0].lower()
        model = words[-1].lower() if name.startswith("x") else ""
        nets = [net.lower() for net in (words[1:-1] if name.startswith("x") else words[1:3])]
        if model == "ota_sh" or any(net.startswith("xota_") or net == "ibn" for net in nets):
            parts[name] = "xota"
        elif model == "rppd" and sorted(nets[:2]) in (["outp", "ytp"], ["outn", "ytn"]):
            parts[name] = "xro" + nets[0][-1]
        elif model.startswith("sg13_hv_"):
            parts[name] = "xswitch"
        else:
            parts[name] = "xother"
    if not parts:
        raise NoValue(f"{path}: sah holds no devices")
    return parts


def rename_hold(sources, renamed):
    """The hold's sources with each of sah's devices named by its part: xs.x42.n... becomes
    xs.xota.n...; a device of sah that the netlist does not hold gives no value."""
    named = []
    for name, value in sources:
        if not name.startswith("xs."):
            named.append((name, value))
            continue
        rest = name[3:]
        device = next((key for key in sorted(renamed, key=len, reverse=True)
                       if rest == key or rest.startswith(key + ".") or rest.startswith(key + "_")), None)
        if device is None:
            raise NoValue(f"the hold's noise source {name} is of no device of sah in the netlist")
        named.append((f"xs.{renamed[device]}{rest[len(device):]}", value))
    return named


def parts(loop_sources, hold_sources):
    """Input-referred variance of each part in band: the loop's as given, the hold's folded
    white into 0..fs/2 by the ADC's sampling (1/OSR of it in band)."""
    variance = {}
    for run, sources, share in (("loop", loop_sources, 1.0), ("hold", hold_sources, 1.0 / OSR)):
        for name, value in sources:
            figure = next((part for part, where, pattern in PARTS
                           if where == run and re.search(pattern, name)), "other")
            variance[figure] = variance.get(figure, 0.0) + share * value ** 2
    return variance


def setting(name):
    """A number from signoff's environment."""
    if name not in os.environ:
        raise NoValue(f"${name} is not set")
    try:
        return float(os.environ[name])
    except ValueError:
        raise NoValue(f"${name} = {os.environ[name]!r} is not a number") from None


def cs_ktc_variance(temp_c):
    """kT/C of both Cs sides, added to each held sample and shaped by the NTF: its in-band share
    (2/fs) * integral of |NTF|^2 from 0 to fB."""
    b1, b0 = ntf_denominator(POLES)
    f_hz = np.linspace(0.0, FB_HZ, 20001)
    z = np.exp(2j * np.pi * f_hz / FS_HZ)
    ntf2 = np.abs((z - 1) ** 2 / (z ** 2 + b1 * z + b0)) ** 2
    return 2 * K_BOLTZMANN * (temp_c + 273.15) / CS_F * 2 / FS_HZ * np.trapezoid(ntf2, f_hz)


def main(argv):
    sys.stdout.reconfigure(line_buffering=True)
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        temp_c = setting("SIGNOFF_TEMP")
        vdd = setting("SIGNOFF_VDD")
        print(f"checking the operating point in {folder}/run.log at AVDD {vdd:g} V")
        point = operating_point(folder, vdd)
        print(f"operating point: vcm {point['vcm_v']:.4f} V (AVDD/2 {vdd / 2:.4f} V); output common "
              "modes from vcm: " + ", ".join(f"{name[:-5]} {1e3 * (point[name] - point['vcm_v']):+.1f} mV"
                                             for name in OUTPUT_CMS))
        renamed = sah_parts(folder)
        counts = {part: list(renamed.values()).count(part) for part in ("xota", "xrop", "xron", "xswitch")}
        print(f"sah in the netlist: {len(renamed)} devices, {counts['xota']} of ota_sh, Ro "
              f"{counts['xrop']} + {counts['xron']}, {counts['xswitch']} switches")
        print(f"reading the loop's and the hold's integrated noise in {folder} at {temp_c:g} C")
        loop_plot = read_integrated(os.path.join(folder, "noise_loop.raw"))
        loop_sources, loop_out = leaves(loop_plot)
        hold_sources, hold_total = leaves(read_integrated(os.path.join(folder, "noise_hold.raw")))
        # Refer the loop's sources to the input by its in-band gain (flat within 0.06 dB):
        # ngspice's per-source inoise of OSDI devices does not add up to inoise_total.
        loop_total = dict(loop_plot)["inoise_total"]
        gain = loop_out / loop_total
        if not 0.9 < gain < 1.1:
            raise NoValue(f"the loop's in-band gain reads {gain:.4f}, not about 1")
        variance = parts([(name, value / gain) for name, value in loop_sources],
                         rename_hold(hold_sources, renamed))
        variance["cs_ktc"] = cs_ktc_variance(temp_c)
        silent = [part for part in NONZERO if not variance.get(part, 0) > 0]
        if silent:
            raise NoValue(f"{', '.join(silent)} {'reads' if len(silent) == 1 else 'read'} zero: "
                          "devices are missing from the noise analysis or from sah's device map")
        source = np.sqrt(variance.pop("source", 0.0))
        total = np.sqrt(sum(variance.values()))
        if not (np.isfinite(total) and source > 0):
            raise NoValue(f"total {total}, source {source}")
    except (NoValue, OSError, KeyError, ValueError, IndexError, StopIteration) as error:
        print(f"noise.py: no value: {error}", file=sys.stderr)
        return 1

    print(f"loop 20 Hz-20 kHz, input-referred: {loop_total*1e6:.2f} uVrms with the source; "
          f"hold at the pins 20 kHz-10 GHz: {hold_total*1e6:.2f} uVrms, 1/{OSR} of it in band")
    print(f"source_uvrms = {source*1e6:.3f}")
    for name in ORDER:
        print(f"{name}_uvrms = {np.sqrt(variance.get(name, 0.0))*1e6:.3f}")
    print(f"in_uvrms = {total*1e6:.3f}")
    print("in_uvrms is an estimate from .noise (ngspice has no periodic noise analysis): the loop's "
          "parts at its continuous-time operating point, with a unity zero-order hold for the "
          "sample-and-hold and continuous CMFB equivalents, the hold's folded by the ADC's sampling, "
          "Cs kT/C shaped by the NTF; the 1 kohm source is shown apart and left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

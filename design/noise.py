#!/usr/bin/env python3
"""Input-referred noise of selaaf, part by part."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from coeffs import FB_HZ, FS_HZ, OSR, POLES, ntf_denominator  # noqa: E402

USAGE = """usage: python3 design/noise.py [FOLDER]
  FOLDER holds noise_loop.raw and noise_hold.raw from benches/noise.sp (default: $SIGNOFF_DIR);
  the temperature comes from $SIGNOFF_TEMP (deg C)."""

K_BOLTZMANN = 1.380649e-23
CS_F = 1e-12                # sah's sampling capacitor per side (four 0.25 pF units)

# parts: (figure, run, device path pattern); the first pattern that matches takes the device
PARTS = [
    ("source", "loop", r"^rs[pn]_"),
    ("ota_int1", "loop", r"^x1\.xota\."),
    ("ota_int2", "loop", r"^x2\.xota\."),
    ("resistors", "loop", r"^x[12]\.xr(in|fb)[pn]\d*\."),
    ("switches", "loop", r"^x[12]\."),
    ("bias", "loop", r"^xbias\."),
    ("adc_ktc", "hold", r"^xs\.xro[pn]\."),
    ("ota_sh", "hold", r"^xs\.xota\."),
    ("hold_switches", "hold", r"^xs\."),
    ("bias", "hold", r"^xbias\."),
]
ORDER = ["ota_int1", "ota_int2", "resistors", "switches", "bias", "ota_sh", "adc_ktc",
         "hold_switches", "cs_ktc", "other"]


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


def extracted_names(folder):
    """{device: schematic-like path} for the extracted sah in the run's cells.spice, whose
    devices are renumbered (X0, X1, ...): Ro by its nets (yt to out), ota_sh's devices by
    their xota_ nets, the rest the switches. Empty when sah is the schematic."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return {}
    with open(path) as f:
        lines = f.read().split("\n")
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt sah ")), None)
    if start is None or "extracted" not in lines[start - 1]:
        return {}
    names = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        ends = sorted(net[:2] for net in nets[:2])
        if "rppd" in nets and ends == ["ou", "yt"]:
            names[words[0].lower()] = "xrop"
        elif any(net.startswith("xota_") for net in nets):
            names[words[0].lower()] = "xota"
        else:
            names[words[0].lower()] = "xswitch"
    return names


def parts(loop_sources, hold_sources, renamed=None):
    """Input-referred variance of each part in band: the loop's as given, the hold's folded
    white into 0..fs/2 by the ADC's sampling (1/OSR of it in band)."""
    variance = {}
    renamed = renamed or {}
    for run, sources, share in (("loop", loop_sources, 1.0), ("hold", hold_sources, 1.0 / OSR)):
        for name, value in sources:
            device = re.match(r"^xs\.(x\d+)\.", name)
            if run == "hold" and device and device.group(1) in renamed:
                name = f"xs.{renamed[device.group(1)]}.{name[device.end():]}"
            figure = next((part for part, where, pattern in PARTS
                           if where == run and re.search(pattern, name)), "other")
            variance[figure] = variance.get(figure, 0.0) + share * value ** 2
    return variance


def cs_ktc_variance(temp_c):
    """kT/C of both Cs sides, added to each held sample and shaped by the NTF: its in-band share
    (2/fs) * integral of |NTF|^2 from 0 to fB."""
    b1, b0 = ntf_denominator(POLES)
    f_hz = np.linspace(0.0, FB_HZ, 20001)
    z = np.exp(2j * np.pi * f_hz / FS_HZ)
    ntf2 = np.abs((z - 1) ** 2 / (z ** 2 + b1 * z + b0)) ** 2
    return 2 * K_BOLTZMANN * (temp_c + 273.15) / CS_F * 2 / FS_HZ * np.trapezoid(ntf2, f_hz)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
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
        renamed = extracted_names(folder)
        if renamed:
            print(f"sah is extracted: its {len(renamed)} devices are named by their nets")
        variance = parts([(name, value / gain) for name, value in loop_sources], hold_sources, renamed)
        variance["cs_ktc"] = cs_ktc_variance(temp_c)
        if not variance.get("resistors", 0) > 0:
            raise NoValue("the loop resistors make no noise")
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
          "parts at its continuous-time operating point, the hold's folded by the ADC's sampling, "
          "Cs kT/C shaped by the NTF; the 1 kohm source is shown apart and left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

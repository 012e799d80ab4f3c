#!/usr/bin/env python3
"""Held samples of the tone bench."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the held samples of a tone run and their spectrum.")
    parser.add_argument("folder", help="the run folder that holds tone.raw")
    parser.add_argument("png", help="the plot to write")
    parser.add_argument("--label", default="", help="run named in the plot's title")
    parser.add_argument("--view", required=True, choices=["extracted", "schematic"],
                        help="whether the run simulated the drawn sample-and-hold extracted or its schematic")
    args = parser.parse_args()

    # read the run and its window
    print(f"reading {os.path.join(args.folder, 'tone.raw')}")
    wave = measure.read_raw(os.path.join(args.folder, "tone.raw"))
    t_ready = measure.ready_time(wave)
    t_n, y_n = measure.held(wave)
    n = 256
    tw, yw = measure.window(t_n, y_n, t_ready + measure.SETTLE_S, n, "tone")
    spectrum_db = 20 * np.log10(np.abs(np.fft.rfft(yw)) / (n / 2) / measure.FS_V + 1e-12)
    f_khz = np.arange(spectrum_db.size) * measure.FS_HZ / n / 1e3

    # draw the held samples over the whole run and the window's spectrum
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100)
    top.plot(t_n * 1e6, y_n, ".", ms=1.5, label="held samples")
    top.axvline(t_ready * 1e6, color="g", lw=0.8, label="READY")
    top.axvspan(tw[0] * 1e6, tw[-1] * 1e6, color="orange", alpha=0.2, lw=0, label="window")
    top.set_xlabel("time (us)")
    top.set_ylabel("OUTP - OUTN held (V)")
    top.legend(fontsize=7, loc="lower left")
    top.grid(True, lw=0.3)
    bottom.plot(f_khz, spectrum_db, "-o", ms=2, lw=0.6)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("dB of full scale")
    bottom.set_ylim(-140, 5)
    bottom.grid(True, lw=0.3)
    view = {"extracted": "sample-and-hold extracted, other blocks schematic",
            "schematic": "every block schematic"}[args.view]
    fig.suptitle(f"selaaf tone bench, 10 kHz at full scale, {view} {args.label}".strip(), fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

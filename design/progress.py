#!/usr/bin/env python3
"""Progress of a running whole-circuit bench."""
import os
import re
import sys
import time

USAGE = "usage: python3 design/progress.py RUN_LOG PID RUN_US"


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    log, pid, run_us = argv[1], int(argv[2]), float(argv[3])
    shown = -1.0
    while True:
        alive = os.path.exists(f"/proc/{pid}")

        # print the newest simulated time the sequencer reported
        if os.path.exists(log):
            with open(log, errors="replace") as f:
                times = [float(x) for x in re.findall(r"^progress: ([0-9.]+) us simulated", f.read(), re.M)]
            if times and times[-1] > shown:
                shown = times[-1]
                print(f"simulated {shown:.0f} of {run_us:.0f} us ({100 * shown / run_us:.0f}%)", flush=True)
        if not alive:
            return 0
        time.sleep(15)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Step-cap ladder of the alias bench."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def rung(folder):
    """(cap in ns, tone in MHz, rejection in dB) of one alias run folder, measured afresh."""
    side = measure.side_values(folder, "alias.side")
    figures = {name: value for name, value, _ in measure.alias(folder)}
    return side["tcap_s"] * 1e9, side["tone_hz"] / 1e6, figures["rejection_db"], figures["cpu_s"]


def main(argv):
    parser = argparse.ArgumentParser(description="Alias figure against the transient's step cap.")
    parser.add_argument("folders", nargs="+", help="run folders of the alias bench, one a cap")
    parser.add_argument("--tolerance", type=float, required=True,
                        help="dB within which the two finest rungs must agree")
    parser.add_argument("--ci-cap", type=float, default=5.0, help="CI's step cap in ns (default 5)")
    args = parser.parse_args(argv[1:])

    rungs = []
    for folder in args.folders:
        print(f"ladder.py: measuring {folder}", file=sys.stderr)
        try:
            rungs.append(rung(folder))
        except (measure.NoValue, OSError, KeyError, ValueError, IndexError) as error:
            print(f"ladder.py: {folder}: no value: {error}", file=sys.stderr)
            return 1
    tones = {round(tone, 6) for _, tone, _, _ in rungs}
    if len(tones) != 1:
        print(f"ladder.py: the runs have different tones: {sorted(tones)} MHz", file=sys.stderr)
        return 1
    if len(rungs) < 2:
        print("ladder.py: a ladder needs at least two caps", file=sys.stderr)
        return 1
    rungs.sort(key=lambda item: -item[0])

    # table of rungs
    print(f"tone {rungs[0][1]:.5f} MHz")
    print("| cap (ns) | rejection (dB) | change from the cap above (dB) | CPU (s) |")
    print("|---|---|---|---|")
    previous = None
    for cap, _, rejection, cpu in rungs:
        change = "" if previous is None else f"{rejection - previous:+.2f}"
        print(f"| {cap:g} | {rejection:.2f} | {change} | {cpu:.0f} |")
        previous = rejection

    # verdict on the two finest rungs
    finest, next_finest = rungs[-1], rungs[-2]
    step = abs(finest[2] - next_finest[2])
    converged = step <= args.tolerance
    print(f"finest_cap_ns = {finest[0]:g}")
    print(f"finest_db = {finest[2]:.2f}")
    print(f"last_step_db = {step:.2f}")
    ci = [r for r in rungs if abs(r[0] - args.ci_cap) < 1e-6]
    if ci:
        print(f"ci_db = {ci[0][2]:.2f}")
        print(f"uncertainty_db = {abs(ci[0][2] - finest[2]):.2f}")
    if not converged:
        print(f"ladder.py: not converged: the two finest caps differ by {step:.2f} dB "
              f"(tolerance {args.tolerance} dB); run the next rung at {finest[0] / 2:g} ns",
              file=sys.stderr)
        return 1
    print(f"ladder.py: converged within {args.tolerance} dB at {finest[0]:g} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Lowest working AVDD of the loop from tone, alias and dcgain runs below the AVDD-good trip."""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "selaaf.limits.toml")

# bench of a run folder by its rawfile, and the locked rows it answers
BENCHES = {"tone.raw": ("tone", measure.tone, ["function", "thd"]),
           "alias.raw": ("alias", measure.alias, ["alias_rejection"]),
           "dcgain.raw": ("dcgain", measure.dcgain, ["dc_gain"])}


def locked_rows():
    """{row: (figure name, min, max)} of the locked limits."""
    with open(LIMITS, "rb") as f:
        spec = tomllib.load(f)["spec"]
    return {row["name"]: (row["figure"].split(".", 1)[1], row.get("min"), row.get("max")) for row in spec}


def where(folder):
    """(corner, AVDD) from signoff's run folder name CORNER_vdd_V."""
    match = re.fullmatch(r"(.+)_vdd_([0-9.]+)", os.path.basename(os.path.normpath(folder)))
    if not match:
        raise ValueError(f"{folder}: not a run folder named CORNER_vdd_V")
    return match.group(1), float(match.group(2))


def verdicts(folder, rows):
    """(bench, {row: (value, holds)}) of one run folder; a run that gives no value holds no row."""
    raws = [name for name in BENCHES if os.path.exists(os.path.join(folder, name))]
    if len(raws) != 1:
        raise ValueError(f"{folder}: expected one rawfile of {', '.join(BENCHES)}, found {raws or 'none'}")
    bench, measure_of, names = BENCHES[raws[0]]
    try:
        figures = {name: value for name, value, _ in measure_of(folder)}
    except measure.NoValue as error:
        print(f"lowest.py: {folder}: no value ({error}): counted as not working", file=sys.stderr)
        return bench, {name: (None, False) for name in names}
    result = {}
    for name in names:
        figure, low, high = rows[name]
        value = figures[figure]
        result[name] = (value, (low is None or value >= low) and (high is None or value <= high))
    return bench, result


def main(argv):
    if len(argv) < 2:
        print("usage: python3 design/lowest.py RUN_FOLDER...", file=sys.stderr)
        return 2
    rows = locked_rows()
    table = {}
    for folder in argv[1:]:
        print(f"lowest.py: measuring {folder}", file=sys.stderr)
        try:
            corner, vdd = where(folder)
            bench, result = verdicts(folder, rows)
        except (OSError, KeyError, ValueError, IndexError) as error:
            print(f"lowest.py: {folder}: {error}", file=sys.stderr)
            return 1
        table.setdefault(corner, {}).setdefault(vdd, {}).update(result)

    print("| corner | AVDD (V) | row | value | holds |")
    print("|---|---|---|---|---|")
    for corner in sorted(table):
        for vdd in sorted(table[corner], reverse=True):
            for name, (value, holds) in sorted(table[corner][vdd].items()):
                shown = "no value" if value is None else f"{value:.4g}"
                print(f"| {corner} | {vdd:.3f} | {name} | {shown} | {'yes' if holds else 'no'} |")
    for corner in sorted(table):
        lowest = None
        for vdd in sorted(table[corner], reverse=True):
            if not all(holds for _, holds in table[corner][vdd].values()):
                break
            lowest = vdd
        ran = sorted({name for results in table[corner].values() for name in results})
        if lowest is None:
            print(f"lowest_working_v {corner}: none (fails at the highest AVDD run)")
            continue
        note = "no AVDD run failed, so the loop may work lower" if lowest == min(table[corner]) else \
            f"fails at {max(v for v in table[corner] if v < lowest):.3f} V"
        print(f"lowest_working_v {corner} = {lowest:.3f} (rows {', '.join(ran)}; {note})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Run time of selaaf's whole-circuit benches."""
import glob
import json
import os
import re
import sys

USAGE = """usage: python3 design/runtime.py [REPORT]
         sums cpu_s and sim_us over the whole-circuit runs of a sign-off report
         (default build/signoff/selaaf/report.json) and prints the rate
       python3 design/runtime.py cpu FILE
         from a deck's 'shell' line: appends 'cpu_s = N', the CPU seconds of the ngspice
         process that runs the deck, to FILE"""

REPORT = "build/signoff/selaaf/report.json"
# bench -> the stem of the files its deck writes (alias_floor shares alias_run.inc)
WHOLE = {"tone": "tone", "alias": "alias", "alias_floor": "alias", "dcgain": "dcgain",
         "wakeup": "wakeup", "supply": "supply"}


class Missing(Exception):
    """The report or a figure is not there."""


# ---- deck side: CPU seconds of the ngspice process ----------------------------------------

def proc_stat(pid):
    """(command name, parent pid, user + system CPU seconds) of a process, from /proc."""
    with open(f"/proc/{pid}/stat") as f:
        stat = f.read()
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def ngspice_cpu_s():
    """CPU seconds of the nearest ngspice among this process's ancestors (ngspice's 'shell'
    runs sh, which runs this script)."""
    pid = os.getppid()
    for _ in range(8):
        if pid <= 1:
            break
        name, parent, cpu_s = proc_stat(pid)
        if name.startswith("ngspice"):
            return cpu_s
        pid = parent
    raise Missing("no ngspice process above this one: run it from a deck's 'shell' line")


def write_cpu(path):
    cpu_s = ngspice_cpu_s()
    with open(path, "a") as f:
        f.write(f"cpu_s = {cpu_s:.2f}\n")
    print(f"runtime.py: ngspice has used {cpu_s:.2f} s of CPU; written to {path}")


# ---- sign-off side: the sum over the report's runs ---------------------------------------

def side_values(path):
    values = {}
    with open(path) as f:
        for item in re.sub(r"\s*=\s*", "=", f.read()).split():
            key, sep, value = item.partition("=")
            if not sep or not key:
                raise Missing(f"{path}: '{item}' is not 'name = number'")
            values[key] = float(value)
    return values


def runs_of(report_path):
    """[(bench, run folder name, cpu_s, sim_us)] of the whole-circuit runs under a report."""
    try:
        with open(report_path) as f:
            report = json.load(f)
    except (OSError, ValueError) as error:
        raise Missing(f"no readable report: {error}")
    if "spec" not in report.get("checks", {}):
        raise Missing(f"{report_path} has no spec check (verdict {report.get('verdict')!r}): "
                      "the benches did not run")
    spec_folder = os.path.join(os.path.dirname(report_path), "spec")
    inputs = report.get("inputs", {})
    runs, missing = [], []
    for bench, stem in WHOLE.items():
        folders = sorted(p for p in glob.glob(os.path.join(spec_folder, bench, "*")) if os.path.isdir(p))
        if not folders:
            if f"benches/{bench}.sp" in inputs:
                missing.append(f"{bench}: the report read its deck but no run folder is there")
            continue
        for folder in folders:
            where = os.path.basename(folder)
            side = os.path.join(folder, f"{stem}.cpu")
            try:
                values = side_values(side)
                cpu_s, sim_us = values["cpu_s"], values["sim_us"]
            except (OSError, KeyError, ValueError, Missing) as error:
                missing.append(f"{bench} {where}: no cpu_s and sim_us in {side} ({error})")
                continue
            if not (cpu_s > 0 and sim_us > 0):
                missing.append(f"{bench} {where}: cpu_s = {cpu_s}, sim_us = {sim_us}")
                continue
            runs.append((bench, where, cpu_s, sim_us))
    if missing:
        raise Missing("; ".join(missing))
    if not runs:
        raise Missing(f"no whole-circuit run under {spec_folder}")
    return runs


def rate_min_per_100us(cpu_s, sim_us):
    return (cpu_s / 60) / (sim_us / 100)


def main(argv):
    if len(argv) > 1 and argv[1] in ("-h", "--help"):
        print(USAGE)
        return 0
    try:
        if len(argv) > 1 and argv[1] == "cpu":
            if len(argv) != 3:
                print(USAGE, file=sys.stderr)
                return 2
            write_cpu(argv[2])
            return 0
        report_path = argv[1] if len(argv) > 1 else REPORT
        print(f"reading {report_path}")
        runs = runs_of(report_path)
    except (Missing, OSError, ValueError) as error:
        print(f"runtime.py: {error}", file=sys.stderr)
        return 1

    # each run, then the sums
    for bench, where, cpu_s, sim_us in runs:
        print(f"  {bench:12s} {where:24s} {cpu_s:9.1f} s CPU {sim_us:8.1f} us "
              f"{rate_min_per_100us(cpu_s, sim_us):6.2f} min per 100 us")
    cpu_s = sum(run[2] for run in runs)
    sim_us = sum(run[3] for run in runs)
    print(f"runs = {len(runs)}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"core_minutes = {cpu_s / 60:.1f}")
    print(f"sim_us = {sim_us:.1f}")
    print(f"rate_min_per_100us = {rate_min_per_100us(cpu_s, sim_us):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

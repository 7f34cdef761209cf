# ----------------------------------------------------------------------------
# benchtimes.py  CPU and wall time of every bench run of a sign-off
# ----------------------------------------------------------------------------
"""Reads the run folders that a sign-off leaves (each command bench's
command.log.cmd, written as it starts, and command.log, its standard output,
closed as it ends) and prints each bench's runs, CPU seconds and wall time,
and the CPU-minutes of the whole.

A bench's CPU is the bench_cpu_s that it prints itself: its own process and
every simulator and model run it waited for. The wall time is from the
command file to the end of the log."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^bench_cpu_s = (\S+)$", re.MULTILINE)


class TimesError(Exception):
    """A run folder that gives no time."""


def run_time(folder):
    """(CPU seconds, wall seconds) of the bench run in folder."""
    folder = Path(folder)
    log = folder / "command.log"
    command = folder / "command.log.cmd"
    for path in (log, command):
        if not path.is_file():
            raise TimesError(f"{path}: no such file")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise TimesError(f"{log}: bench_cpu_s appears {len(found)} times")
    try:
        cpu = float(found[0])
    except ValueError:
        raise TimesError(f"{log}: bench_cpu_s is not a number: {found[0]}") from None
    wall = log.stat().st_mtime - command.stat().st_mtime
    if not (cpu >= 0 and wall >= 0):
        raise TimesError(f"{folder}: CPU {cpu} s, wall {wall} s")
    return cpu, wall


def collect(top):
    """Runs by (stage, bench). A spec run sits in spec/BENCH/CONFIG and a
    fault's in faults/FAULT/run/spec/BENCH/CONFIG, whose stage is
    faults/FAULT."""
    top = Path(top)
    runs = {}
    for command in sorted(top.rglob("command.log.cmd")):
        parts = command.parent.relative_to(top).parts
        if len(parts) == 3:
            stage = parts[0]
        elif len(parts) == 6 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
            stage = f"faults/{parts[1]}"
        else:
            raise TimesError(f"{command.parent}: neither a spec nor a fault run folder")
        runs.setdefault((stage, parts[-2]), []).append(run_time(command.parent))
    if not runs:
        raise TimesError(f"{top}: no bench run folders")
    return runs


def table(runs):
    """Lines of a plain table, one a stage and bench, then the total."""
    lines = [f"{'stage':<24} {'bench':<10} {'runs':>4} {'CPU s each':>15} {'CPU min':>8} "
             f"{'wall s each':>15}"]
    total = 0.0
    for (stage, bench), values in sorted(runs.items()):
        cpu = [c for c, _ in values]
        wall = [w for _, w in values]
        total += sum(cpu)
        lines.append(f"{stage:<24} {bench:<10} {len(values):>4} "
                     f"{min(cpu):>7.0f} to {max(cpu):<4.0f} {sum(cpu) / 60:>8.1f} "
                     f"{min(wall):>7.0f} to {max(wall):<4.0f}")
    lines.append(f"total CPU-minutes {total / 60:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench CPU and wall times of a sign-off run")
    parser.add_argument("folder", help="the sign-off's run folder, e.g. build/signoff/cerd2d")
    options = parser.parse_args(argv)
    try:
        lines = table(collect(options.folder))
    except TimesError as error:
        print(f"benchtimes: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

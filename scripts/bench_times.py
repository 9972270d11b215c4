"""Print the CPU minutes that each bench run of the last signoff run printed, with its wall minutes."""

import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_minutes = (\S+)\s*$", re.M)
LOGS = ("command.log", "run.log")


class TimesError(ValueError):
    pass


def cpu_minutes(log):
    """The last cpu_minutes figure in a bench's log."""
    found = CPU_LINE.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise TimesError(f"{log}: no cpu_minutes line")
    try:
        value = float(found[-1])
    except ValueError:
        raise TimesError(f"{log}: cpu_minutes = {found[-1]} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TimesError(f"{log}: cpu_minutes = {found[-1]} is not a time")
    return value


def wall_minutes(log):
    """From the first deck or command file that signoff wrote for the run to the log's last write."""
    log = Path(log)
    written = [path.stat().st_mtime for path in log.parent.iterdir()
               if path.suffix == ".spice" or path.name.endswith(".cmd")]
    if not written:
        raise TimesError(f"{log.parent}: no deck or command file to start the wall time from")
    return (log.stat().st_mtime - min(written)) / 60


def runs(folder):
    """(bench, run, log) of every bench run under folder/spec."""
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        if log.name in LOGS:
            yield log.parent.parent.name, log.parent.name, log


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/signoff/baftune")
    found = list(runs(folder))
    if not found:
        sys.exit(f"bench_times: no bench runs under {folder}")
    print(f"{'bench':<18} {'run':<28} {'CPU min':>8} {'wall min':>9}")
    total, missing = 0.0, []
    for bench, point, log in found:
        wall = wall_minutes(log)
        try:
            cpu = cpu_minutes(log)
        except TimesError as error:
            missing.append(str(error))
            print(f"{bench:<18} {point:<28} {'none':>8} {wall:9.1f}")
            continue
        total += cpu
        print(f"{bench:<18} {point:<28} {cpu:8.1f} {wall:9.1f}")
    print(f"{'total':<47} {total:8.1f}")
    if missing:
        sys.exit("bench_times: " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")

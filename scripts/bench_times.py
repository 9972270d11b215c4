"""Print the wall time of every bench run that the last signoff run left, and the total."""

import sys
from pathlib import Path


def runs(folder):
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        start = min(path.stat().st_mtime for path in log.parent.iterdir() if path.suffix == ".spice" or path.name.endswith(".cmd"))
        yield log.parent.parent.name, log.parent.name, log.stat().st_mtime - start


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/baftune")
    found = list(runs(folder))
    if not found:
        sys.exit(f"no bench runs under {folder}")
    print(f"{'bench':<18} {'run':<28} {'minutes':>8}")
    for bench, point, seconds in found:
        print(f"{bench:<18} {point:<28} {seconds / 60:8.1f}")


if __name__ == "__main__":
    main()

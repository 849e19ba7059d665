"""Print the minutes that each bench's run folders took in one sign-off run, from the folders' file times.

Usage: python3 doc/bench_minutes.py [SPEC_DIR] (default build/signoff/aco/spec)
"""

import sys
from pathlib import Path


def folder_seconds(folder):
    """From the first file written in a run folder to the last, over everything below it."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"{folder}: empty run folder")
    return max(times) - min(times)


def main(args):
    spec = Path(args[0] if args else "build/signoff/aco/spec")
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"{spec}: no run folders")
    total = 0.0
    print(f"{'bench':14s} {'corner':10s} minutes")
    for bench in benches:
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            minutes = folder_seconds(corner) / 60
            total += minutes
            print(f"{bench.name:14s} {corner.name:10s} {minutes:7.1f}")
    print(f"{'all':25s} {total:7.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])

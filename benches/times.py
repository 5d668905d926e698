# ==============================================================================
# times.py    Run time of every bench from a sign-off run folder
# ==============================================================================

import sys
from pathlib import Path


def run_times(folder):
    # Each run writes its command line first and its log last
    times = {}
    for command in sorted(Path(folder).glob("*/*/run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise ValueError(f"{log} is missing: the run did not finish")
        bench = command.parent.parent.name
        seconds = log.stat().st_mtime - command.stat().st_mtime
        times.setdefault(bench, []).append((command.parent.name, seconds))
    if not times:
        raise ValueError(f"no bench runs under {folder}")
    return times


def report(times):
    lines = [f"{'bench':<12}{'runs':>6}{'total s':>10}{'longest s':>11}  longest run"]
    for bench, runs in sorted(times.items()):
        point, longest = max(runs, key=lambda run: run[1])
        total = sum(seconds for _, seconds in runs)
        lines.append(f"{bench:<12}{len(runs):>6}{total:>10.1f}{longest:>11.1f}  {point}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: times.py SIGNOFF_SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(run_times(argv[1])))
    except (OSError, ValueError) as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

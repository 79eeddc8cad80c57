"""CPU time of every simulation run in the last sign-off, read from each run's own log."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# A deck prints `rusage time` at the end of its .control block and before each `reset`, which
# zeroes ngspice's count, so its analysis times add up. A command bench prints its own figure.
ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
OWN = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
DEFAULT_RUNS = ("build/signoff/yermod", "build/signoff/first_integrator", "build/signoff/trim_crossings")
LOGS = ("run.log", "command.log")


class CostError(RuntimeError):
    pass


def number(text, log):
    try:
        value = float(text)
    except ValueError as error:
        raise CostError(f"{log}: CPU time {text!r} is not a number") from error
    if not value >= 0:
        raise CostError(f"{log}: CPU time {text!r} is not a duration")
    return value


def run_log(run):
    """A deck's run.log, or a command bench's command.log."""
    logs = [Path(run) / name for name in LOGS if (Path(run) / name).is_file()]
    if len(logs) != 1:
        raise CostError(f"{run}: {len(logs)} of the logs {', '.join(LOGS)} are here, one is needed")
    return logs[0]


def run_seconds(log):
    """CPU seconds of one run: the command bench's own figure, else the sum of its decks' analyses."""
    log = Path(log)
    if not log.is_file():
        raise CostError(f"{log}: no log")
    text = log.read_text(errors="replace")
    own = OWN.findall(text)
    if len(own) > 1:
        raise CostError(f"{log}: {len(own)} lines print cpu_s")
    if own:
        return number(own[0], log)
    analyses = ANALYSIS.findall(text)
    if not analyses:
        raise CostError(f"{log}: no CPU time printed")
    return sum(number(value, log) for value in analyses)


def runs(folder):
    """(stage, bench, run, log) for every bench run of one sign-off folder, faults included."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise CostError(f"{folder}: no spec check here")
    stages = [("spec", spec)]
    for fault in sorted((folder / "faults").glob("*")):
        if (fault / "run" / "spec").is_dir():
            stages.append((f"fault {fault.name}", fault / "run" / "spec"))
    found = []
    for stage, root in stages:
        for bench in sorted(path for path in root.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                found.append((stage, bench.name, run.name, run_log(run)))
    if not found:
        raise CostError(f"{folder}: no bench runs")
    return found


def listing(folders):
    """Rows (configuration, stage, bench, run, seconds) of every run in the given folders."""
    rows = []
    for folder in folders:
        for stage, bench, run, log in runs(folder):
            rows.append((Path(folder).name, stage, bench, run, run_seconds(log)))
    return rows


def groups(rows):
    """CPU seconds and run count by configuration, stage and bench."""
    totals = defaultdict(lambda: [0.0, 0])
    for configuration, stage, bench, _, seconds in rows:
        group = totals[(configuration, stage, bench)]
        group[0] += seconds
        group[1] += 1
    return dict(totals)


def report(rows):
    lines = ["| configuration | stage | bench | run | CPU (s) |", "|---|---|---|---|---|"]
    lines += [f"| {c} | {s} | {b} | {r} | {seconds:.1f} |" for c, s, b, r, seconds in rows]
    lines += ["", "| configuration | stage | bench | runs | CPU-minutes |", "|---|---|---|---|---|"]
    by_group = sorted(groups(rows).items(), key=lambda item: -item[1][0])
    lines += [f"| {c} | {s} | {b} | {count} | {seconds / 60:.1f} |"
              for (c, s, b), (seconds, count) in by_group]
    total = sum(row[4] for row in rows)
    lines += ["", f"total: {total / 60:.1f} CPU-minutes in {len(rows)} runs"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=list(DEFAULT_RUNS),
                        help="sign-off run folders")
    args = parser.parse_args(argv)
    try:
        rows = listing(args.folders)
    except (CostError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

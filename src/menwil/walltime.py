"""Thread time of each bench of a sign-off run, and the wall time of CI projected onto two cores."""

import argparse
import heapq
import math
import os
import sys
from pathlib import Path

WORKERS = 2
LIMIT = 3600.0  # s, CI on a 2-core machine
STARTS = ("run.sp", "command.log.cmd")
ENDINGS = ("run.log", "command.log")
FINISHED = "values.csv"


class WallTimeError(RuntimeError):
    pass


# RUN FOLDERS

def written(folder):
    """Modification time of every file under a run folder.

    A link is dated by its own time, because signoff links model files into a run folder and the
    target's time would date the run back to when that file was made.
    """
    times = []
    for place, _, names in os.walk(folder):
        times += [os.lstat(os.path.join(place, name)).st_mtime for name in names]
    return times


def runs(bench, finished):
    """(start, end) of each run folder of one bench: the first and last file written.

    signoff opens a run's log when the run starts, so a log alone does not show a finished run.
    A run is taken as finished when nothing in its folder is newer than the spec folder's
    values.csv, which signoff writes once every run has ended.
    """
    found = []
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        if not any((folder / name).is_file() for name in STARTS):
            raise WallTimeError(f"{folder} holds neither {' nor '.join(STARTS)}, so its run never started")
        if not any((folder / name).is_file() for name in ENDINGS):
            raise WallTimeError(f"the run in {folder} never finished")
        times = written(folder)
        if max(times) > finished:
            raise WallTimeError(f"the run in {folder} was still writing after {FINISHED}, so it never finished")
        found.append((min(times), max(times)))
    return found


def benches(folder):
    """{bench: [(start, end) of each run]} of a sign-off folder, in seconds since the epoch."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise WallTimeError(f"no spec folder in {folder}; did the sign-off run its benches?")
    marker = spec / FINISHED
    if not marker.is_file():
        raise WallTimeError(f"no {FINISHED} in {spec}, so the sign-off never finished its benches")
    finished = marker.stat().st_mtime
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        timed = runs(bench, finished)
        if not timed:
            raise WallTimeError(f"bench {bench.name} has no run in {bench}")
        table[bench.name] = timed
    if not table:
        raise WallTimeError(f"no bench ran in {spec}")
    return table


def durations(timed):
    return [end - start for start, end in timed]


# PROJECTION

def makespan(lengths, workers=WORKERS):
    """Wall time of the runs on the given workers, longest run first, each to the least loaded worker."""
    loads = [0.0] * workers
    for length in sorted(lengths, reverse=True):
        heapq.heapreplace(loads, loads[0] + length)
    return max(loads)


def lower_bound(lengths, workers=WORKERS):
    return max(sum(lengths) / workers, max(lengths, default=0.0))


def upper_bound(lengths, workers=WORKERS):
    """Wall time of the runs in any order, each to the first free worker (Graham's bound).

    signoff hands its runs to the workers in the order of its spec rows, not longest first.
    """
    return sum(lengths) / workers + (1 - 1 / workers) * max(lengths, default=0.0)


def phase(table):
    """Wall time of the bench phase as it ran, from the first run start to the last run end."""
    timed = [run for bench in table.values() for run in bench]
    return max(end for _, end in timed) - min(start for start, _ in timed)


def ci_seconds(total, here, projected):
    """make test with its bench phase as it ran here replaced by the projected one."""
    if total < here:
        raise WallTimeError(f"make test took {total:.0f} s, less than the {here:.0f} s of its bench phase; "
                            "the sign-off folder is not from this make test")
    return total - here + projected


# COMMAND

def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of seconds") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of seconds")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menwil.walltime")
    parser.add_argument("folder", help="sign-off folder, build/signoff/NAME")
    parser.add_argument("--total-seconds", type=seconds, help="wall time of make test on this machine")
    try:
        options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        table = benches(options.folder)
    except (OSError, WallTimeError) as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1

    # BENCHES
    width = max(len(name) for name in table) + 2
    print(f"{'bench':<{width}}{'runs':>6}{'thread s':>11}{'longest s':>11}")
    for name, timed in table.items():
        lengths = durations(timed)
        print(f"{name:<{width}}{len(lengths):>6}{sum(lengths):>11.1f}{max(lengths):>11.1f}")
    every = [length for timed in table.values() for length in durations(timed)]
    print(f"{'all':<{width}}{len(every):>6}{sum(every):>11.1f}{max(every):>11.1f}")

    # TWO CORES
    # signoff hands out its runs in the order of its rows, so the gate takes the bound for any order.
    here, projected = phase(table), upper_bound(every)
    print(f"bench phase here: {here:.1f} s from the first run start to the last run end")
    print(f"bench phase on {WORKERS} cores: at most {projected:.1f} s in any order, {makespan(every):.1f} s "
          f"longest run first, at least {lower_bound(every):.1f} s")
    if options.total_seconds is None:
        return 0
    try:
        projection = ci_seconds(options.total_seconds, here, projected)
    except WallTimeError as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1
    print(f"CI on {WORKERS} cores: {projection:.1f} s against {LIMIT:.0f} s, make test {options.total_seconds:.1f} s "
          f"less {here:.1f} s of bench phase here plus {projected:.1f} s")
    if projection > LIMIT:
        print(f"walltime: CI on {WORKERS} cores would take {projection:.1f} s, over the {LIMIT:.0f} s limit",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

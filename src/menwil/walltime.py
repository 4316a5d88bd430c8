"""Wall time of each bench of a sign-off run, from the times its run folders were written.

Usage: python3 -m menwil.walltime build/signoff/NAME
"""

import sys
from pathlib import Path

ENDINGS = ("run.log", "command.log")


class WallTimeError(RuntimeError):
    pass


STARTS = ("run.sp", "command.log.cmd")


def runs(bench):
    """(start, end) of each run folder of one bench: the first and last file written.
    A folder that started a run and holds no log fails."""
    found = []
    for start in sorted(path for name in STARTS for path in bench.rglob(name)):
        folder = start.parent
        if not any((folder / ending).is_file() for ending in ENDINGS):
            raise WallTimeError(f"the run in {folder} never finished")
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        found.append((min(times), max(times)))
    return found


def benches(folder):
    """{bench: (runs, span in s, summed run time in s)} of a sign-off folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise WallTimeError(f"no spec folder in {folder}; did the sign-off run its benches?")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        timed = runs(bench)
        if not timed:
            raise WallTimeError(f"bench {bench.name} has no finished run in {bench}")
        span = max(end for _, end in timed) - min(start for start, _ in timed)
        table[bench.name] = (len(timed), span, sum(end - start for start, end in timed))
    if not table:
        raise WallTimeError(f"no bench ran in {spec}")
    return table


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m menwil.walltime build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        table = benches(arguments[0])
    except (OSError, WallTimeError) as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<16}{'runs':>6}{'wall s':>10}{'run s':>10}")
    for name, (count, span, total) in table.items():
        print(f"{name:<16}{count:>6}{span:>10.1f}{total:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

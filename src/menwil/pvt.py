"""Grid points at which `make pvt` runs the conversion: those that pair the lowest supply with high
passives and the highest supply with low, and the worst point of every short-bench figure."""

import argparse
import csv
import math
import sys
from pathlib import Path

from . import corners as cornerlist


class GridError(ValueError):
    pass


def paired(corners):
    """Names of the corners at the lowest supply with high passives or at the highest with low."""
    if not corners:
        raise GridError("no corners to pair")
    supplies = [corner.vdd for corner in corners.values()]
    low, high = min(supplies), max(supplies)
    found = [name for name, corner in corners.items()
             if (corner.vdd == low and corner.passives == "high") or (corner.vdd == high and corner.passives == "low")]
    if not found:
        raise GridError(f"no corner pairs {low} V with high passives or {high} V with low")
    return found


def rows(path, root, benches):
    """{row: (min, max)} of the [[spec]] rows whose figure a bench of benches prints."""
    found, seen = {}, set()
    for item, source in cornerlist.entries(path, root, "spec"):
        bench = str(item.get("figure", "")).split(".")[0]
        if bench not in benches:
            continue
        limits = (item.get("min"), item.get("max"))
        if limits == (None, None):
            raise GridError(f"{source}: row {item.get('name')} has neither min nor max")
        found[item["name"]] = limits
        seen.add(bench)
    missing = [bench for bench in benches if bench not in seen]
    if missing:
        raise GridError(f"{path} has no rows of {', '.join(missing)}")
    return found


def values(path):
    """{row: [(corner, value)]} of a values.csv that signoff wrote, every line kept, since a
    bench that prints a figure twice gives two lines at one corner; a garbled line fails."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise GridError(f"{path} has no row, where and value columns")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise GridError(f"{path}, line {number}: {line['value']!r} is not a number") from None
                if not math.isfinite(value) or not line["row"] or not line["where"]:
                    raise GridError(f"{path}, line {number}: no row, corner or finite value")
                found.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise GridError(f"{path} cannot be read ({error.strerror or error})") from None
    return found


def worst(found, limits):
    """{row: (corner, value)}: the corner with the least margin to the row's limit."""
    chosen = {}
    for row, (least, most) in limits.items():
        if not found.get(row):
            raise GridError(f"no values of row {row}")

        def margin(item):
            value = item[1]
            return min(value - least if least is not None else math.inf,
                       most - value if most is not None else math.inf)

        chosen[row] = min(found[row], key=margin)
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menwil.pvt",
                                     description="print the grid points for the conversion runs of make pvt")
    parser.add_argument("config", type=Path, help="sign-off configuration of the process grid")
    parser.add_argument("values", type=Path, help="values.csv of the short benches' run")
    parser.add_argument("benches", nargs="+", help="the short benches whose worst points join")
    arguments = parser.parse_args(argv)
    try:
        corners = cornerlist.read(arguments.config)
        chosen = paired(corners)
        for row, (corner, value) in worst(values(arguments.values), rows(arguments.config, Path.cwd(),
                                                                         arguments.benches)).items():
            print(f"pvt: worst {row} = {value:g} at {corner}", file=sys.stderr)
            if corner not in corners:
                raise GridError(f"row {row} is worst at {corner}, which {arguments.config} does not name")
            if corner not in chosen:
                chosen.append(corner)
    except (cornerlist.CornerError, GridError) as error:
        print(f"pvt: {error}", file=sys.stderr)
        return 1
    print(",".join(name for name in corners if name in chosen))
    return 0


if __name__ == "__main__":
    sys.exit(main())

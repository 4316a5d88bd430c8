"""Tables of a `make pvt` run for the generator note: every figure of its rows at each grid point,
with the sizing's trim code and the code's distance from the nearer end."""

import argparse
import json
import sys
from pathlib import Path

from . import config as configuration
from . import corners as cornerlist
from . import pvt


def columns(path, root, benches):
    """(row, heading) of the [[spec]] rows whose figure a bench of benches prints, in file order."""
    found = []
    for item, _ in cornerlist.entries(path, root, "spec"):
        if str(item.get("figure", "")).split(".")[0] in benches:
            limits = []
            if item.get("min") is not None:
                limits.append(f">= {item['min']:g}")
            if item.get("max") is not None:
                limits.append(f"<= {item['max']:g}")
            found.append((item["name"], f"{item['figure']} {' '.join(limits)}"))
    if not found:
        raise pvt.GridError(f"{path} has no rows of {', '.join(benches)}")
    return found


def entry(values, row, corner, limits):
    """The row's figure at a corner, the worst where it was printed more than once."""
    found = [(where, value) for where, value in values.get(row, []) if where == corner]
    if not found:
        return "none"
    return f"{pvt.worst({row: found}, {row: limits[row]})[row][1]:.4g}"


def trim(sized, corner, top):
    code = sized["generator"]["trim_codes"].get(corner)
    if code is None:
        return "none"
    return f"{code} ({min(code, top - code) / top * 100:.1f} %)"


def render(title, points, heads, values, limits, sized=None, top=None):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", ""]
    names = ["Point"] + [head for _, head in heads] + (["Trim code, sized (margin)"] if sized else [])
    lines.append(f"   * - {names[0]}")
    lines += [f"     - {name}" for name in names[1:]]
    for corner in points:
        lines.append(f"   * - {corner}")
        lines += [f"     - {entry(values, row, corner, limits)}" for row, _ in heads]
        if sized:
            lines.append(f"     - {trim(sized, corner, top)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menwil.gridtable",
                                     description="print the tables of a make pvt run")
    parser.add_argument("config", type=Path)
    parser.add_argument("sizing", type=Path)
    parser.add_argument("short", type=Path, help="values.csv of the short benches")
    parser.add_argument("conversion", type=Path, help="values.csv of the conversion")
    parser.add_argument("--short-benches", nargs="+", default=["generator", "bow", "settle", "headroom"])
    parser.add_argument("--conversion-bench", default="schematic_conversion")
    parser.add_argument("--product", type=Path, default=Path("configs/adc10.toml"))
    arguments = parser.parse_args(argv)
    try:
        corners = cornerlist.read(arguments.config)
        sized = json.loads(arguments.sizing.read_text())
        top = 2 ** configuration.load(arguments.product).generator["trim_bits"] - 1
        short_heads = columns(arguments.config, Path.cwd(), arguments.short_benches)
        conversion_heads = columns(arguments.config, Path.cwd(), [arguments.conversion_bench])
        limits = pvt.rows(arguments.config, Path.cwd(), arguments.short_benches + [arguments.conversion_bench])
        short, conversion = pvt.values(arguments.short), pvt.values(arguments.conversion)
        ran = [name for name in corners if any(where == name for found in conversion.values() for where, _ in found)]
        print(render("Short benches", list(corners), short_heads, short, limits, sized, top))
        print(render("Conversion", ran, conversion_heads, conversion, limits))
    except (OSError, KeyError, ValueError, configuration.ConfigError, cornerlist.CornerError, pvt.GridError) as error:
        print(f"gridtable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

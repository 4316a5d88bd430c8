"""Command line: menwil size | netlist | layout CONFIG."""

import argparse
import sys
from pathlib import Path

from . import config as configuration
from . import kit, layout, netlist, sizing
from .sheet import SizingError


def sizing_path(build, config):
    return Path(build) / "sizing" / f"{config.name}.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="menwil", description="Wilkinson ADC compiler for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("size", "size the channel and the generator, print every prediction"),
                       ("netlist", "write the SPICE netlists from the sizing"),
                       ("layout", "draw the leaf layouts with Magic from the sizing")):
        command = commands.add_parser(name, help=text)
        command.add_argument("config")
        command.add_argument("--build", default="build", help="output folder (default: build)")
    arguments = parser.parse_args(argv)

    try:
        config = configuration.load(arguments.config)
        path = sizing_path(arguments.build, config)
        if arguments.command == "size":
            try:
                result = sizing.size(config)
            except SizingError as error:
                print(error.sheet.text(), end="")
                raise
            print(result.sheet.text(), end="")
            print(sizing.write(result, config, path))
            return 0
        sized, front, tail_ua = sizing.load(path)
        if arguments.command == "netlist":
            for written in netlist.write_all(config, f"{arguments.build}/spice", front, tail_ua, sized):
                print(written)
        else:
            print(layout.write(config, f"{config.name}_front", f"{arguments.build}/layout", f"{arguments.build}/gds",
                               front))
    except (configuration.ConfigError, layout.LayoutError, SizingError, kit.KitError) as error:
        print(f"menwil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

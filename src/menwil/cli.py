"""Command line: menwil netlist | layout CONFIG."""

import argparse
import sys

from . import config as configuration
from . import layout, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="menwil", description="Wilkinson ADC compiler for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("netlist", "write the SPICE netlists"), ("layout", "draw the leaf layouts with Magic")):
        command = commands.add_parser(name, help=text)
        command.add_argument("config")
        command.add_argument("--build", default="build", help="output folder (default: build)")
    arguments = parser.parse_args(argv)

    try:
        config = configuration.load(arguments.config)
        if arguments.command == "netlist":
            for path in netlist.write(config, f"{arguments.build}/spice"):
                print(path)
        else:
            print(layout.write(config, f"{config.name}_front", f"{arguments.build}/layout", f"{arguments.build}/gds"))
    except (configuration.ConfigError, layout.LayoutError) as error:
        print(f"menwil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

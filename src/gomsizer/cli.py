import argparse
import re
import sys

from .kit import KitError, open_kit
from .netlist import NetlistError, write_pregain
from .pregain import PregainError, report, size, write_section

DEFAULT_SIZING = "sizing/hrm6p.json"
SI_PREFIXES = {
    "T": 1e12, "G": 1e9, "M": 1e6, "meg": 1e6, "Meg": 1e6, "MEG": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
SI_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(T|G|M|[mM]eg|MEG|k|m|u|µ|n|p|f)?$")


def si_number(text):
    """10M, 2p, 2u, 1.5e-12: SI prefixes are case-sensitive, so M is mega and m is milli."""
    match = SI_NUMBER.match(text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (examples: 10M, 2p, 2u, 1.5e-12)")
    value = float(match.group(1))
    if match.group(2):
        value *= SI_PREFIXES[match.group(2)]
    return value


def parser():
    top = argparse.ArgumentParser(prog="gomsizer", description="Sizing for the hrm6p upconverter.")
    commands = top.add_subparsers(dest="command", required=True)

    pregain = commands.add_parser("pregain", help="size the baseband RC pre-gain dividers")
    pregain.add_argument("--fc", type=si_number, default=10e6, help="cutoff in Hz (default 10M)")
    pregain.add_argument("--c1", type=si_number, default=2e-12, help="divider capacitor in F (default 2p)")
    pregain.add_argument("--width", type=si_number, default=2e-6, help="rppd unit width in m (default 2u)")
    pregain.add_argument("--write", nargs="?", const=DEFAULT_SIZING, metavar="JSON",
                         help=f"update the pregain section of this sizing file (default {DEFAULT_SIZING})")

    netlist = commands.add_parser("netlist", help="render cell netlists from the sizing file")
    netlist.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    netlist.add_argument("--out", default="cells", help="output folder (default cells)")
    return top


def run_pregain(options):
    sizing = size(open_kit(), fc=options.fc, c1=options.c1, width=options.width)
    print(report(sizing))
    if options.write:
        write_section(options.write, sizing)
        print(f"\nwrote the pregain section of {options.write}")


def run_netlist(options):
    target = write_pregain(options.sizing, options.out)
    print(f"wrote {target}")


def main(argv=None):
    try:
        options = parser().parse_args(argv)
    except SystemExit as exit:
        return exit.code

    try:
        if options.command == "pregain":
            run_pregain(options)
        elif options.command == "netlist":
            run_netlist(options)
    except (KitError, PregainError, NetlistError) as error:
        print(f"gomsizer {options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

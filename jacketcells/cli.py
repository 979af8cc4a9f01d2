"""The jc command"""

import argparse
import sys
import time
from pathlib import Path

from . import kit
from .kit import KitError
from .magic import MagicError
from .primitives.caparray import caparray
from .primitives.mirror import DEFAULT_W, mirror
from .primitives.pair import pair


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"jc: {message}\n")


def _whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number") from None


def _length(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a length in um") from None


def _outputs(parser):
    parser.add_argument("--kit", default=kit.KIT, help="process kit (only sky130A)")
    parser.add_argument("--name", help="cell name (default: from the arguments)")
    parser.add_argument("--out", type=Path, default=Path("cells"), help="folder for the netlist, script and pins")
    parser.add_argument("--layout", type=Path, help="also run Magic and leave NAME.mag and NAME.gds in this folder")


def build_parser():
    parser = Parser(prog="jc", description="Matched analog cells on SKY130")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    matched = commands.add_parser("pair", help="a matched differential pair in a guard ring")
    matched.add_argument("--dev", default="nfet_01v8", help="device, for example nfet_01v8 or pfet_01v8_lvt")
    matched.add_argument("--w", type=_length, nargs="+", default=[4.0],
                         help="width of one finger in um, or two widths for A and B")
    matched.add_argument("--l", type=_length, default=0.5, help="gate length in um")
    matched.add_argument("--fingers", type=_whole, default=8, help="fingers of each device")
    matched.add_argument("--pattern", default="ABBA", help="unit order, for example ABBA or ABAB")
    matched.add_argument("--dummies", type=_whole, default=2, help="dummy fingers at each row end")
    matched.add_argument("--rows", type=_whole, default=1, help="1, or 2 for a two-row common centroid")
    matched.add_argument("--ring", default="p", help="p: p+ taps in the substrate, n: n+ taps in an n-well")
    matched.add_argument("--pitch", type=_length, help="ring contact pitch in um (default: the kit's minimum)")
    matched.add_argument("--split", action="store_true", help="give A and B their own source rails, S1 and S2")
    _outputs(matched)

    ratioed = commands.add_parser("mirror", help="a ratioed current mirror in a guard ring")
    ratioed.add_argument("--dev", default="pfet_01v8", help="device, for example pfet_01v8 or nfet_01v8")
    ratioed.add_argument("--ratio", default="1:16", help="reference to output units, M:N with one side a multiple of the other")
    ratioed.add_argument("--w", type=_length, default=float(DEFAULT_W), help="width of one unit in um")
    ratioed.add_argument("--l", type=_length, default=4.0, help="gate length in um")
    ratioed.add_argument("--dummies", type=_whole, default=2, help="dummy units at each row end")
    ratioed.add_argument("--series", type=_whole, help="k units in series against k in parallel, for a ratio of k^2")
    ratioed.add_argument("--ring", default="n", help="p: p+ taps in the substrate, n: n+ taps in an n-well")
    ratioed.add_argument("--pitch", type=_length, help="ring contact pitch in um (default: the kit's minimum)")
    _outputs(ratioed)

    array = commands.add_parser("caparray", help="a binary-weighted unit capacitor array in a ring of dummy units")
    array.add_argument("--dev", default="cap_mim_m3_1", help="capacitor device (only cap_mim_m3_1)")
    array.add_argument("--bits", type=_whole, default=8, help="bits, from 2 to 10")
    array.add_argument("--unit", default="4x4", help="unit capacitor size WxL in um")
    array.add_argument("--centroid", action="store_true", help="common-centroid assignment of the units")
    _outputs(array)
    return parser


def _make(arguments):
    if arguments.command == "caparray":
        return caparray(dev=arguments.dev, bits=arguments.bits, unit=arguments.unit, centroid=arguments.centroid,
                        name=arguments.name, kit_name=arguments.kit)
    if arguments.command == "mirror":
        return mirror(dev=arguments.dev, ratio=arguments.ratio, l=arguments.l, ring=arguments.ring, w=arguments.w,
                      dummies=arguments.dummies, name=arguments.name, kit_name=arguments.kit, pitch=arguments.pitch,
                      series=arguments.series)
    return pair(dev=arguments.dev, w=tuple(arguments.w), l=arguments.l, fingers=arguments.fingers,
                pattern=arguments.pattern, dummies=arguments.dummies, ring=arguments.ring,
                name=arguments.name, kit_name=arguments.kit, pitch=arguments.pitch, rows=arguments.rows,
                split=arguments.split)


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    start = time.monotonic()
    try:
        cell = _make(arguments)
        for path in cell.write(arguments.out):
            print(f"jc: wrote {path}")
        if arguments.layout:
            print(f"jc: running Magic on {cell.name}")
            for path in cell.layout(arguments.layout):
                print(f"jc: wrote {path}")
    except (KitError, MagicError) as error:
        print(f"jc: {error}", file=sys.stderr)
        return 2
    print(f"jc: {cell.name} done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Build every netlist, Tcl script, .mag and GDS under a build folder: python -m amprect.build [--out build]."""

import argparse
import sys
from pathlib import Path

from . import magic, netlist, tech
from .pattern import PatternError
from .blocks import monitor_cells
from .blocks.rect_stage import rect_stage
from .blocks.rectifier import rectifier
from .primitives.cross_coupled import cross_coupled
from .primitives.fingers import mos_fingers
from .primitives.guard_ring import guard_ring
from .primitives.mim_array import mim_array
from .primitives.mirror import current_mirror
from .primitives.mos import mos_row
from .primitives.pair import matched_pair
from .primitives.pnp import pnp_cluster
from .primitives.resistor import res_array


def cells():
    """Top cells that the project builds, each with what it draws below it."""
    return {
        "rect_stage": rect_stage("substrate"),
        "rect_stage_dnw": rect_stage("dnwell"),
        "rectifier": rectifier(),
    }


def monitor():
    """Cells of the supply monitor, built only when named."""
    return {**monitor_cells.cells(), "supply_monitor": monitor_cells.supply_monitor()}


def studies():
    """Variants of the block for studies outside CI, each built into a folder of its own."""
    return {
        "stage2_substrate": rectifier(stage2_body="substrate"),
    }


def labelled_ring(name, hole_width, hole_height, pattern):
    """A ring on its own, with its port labelled on metal 1 as a top cell needs."""
    ring = guard_ring(name, hole_width, hole_height, pattern=pattern)
    x, y = ring.pins["TAP"][0]
    ring.pin("TAP", "metal1", x, y)
    return ring


def samples():
    """One sample of each primitive on its own, for the tests."""
    return {
        "sample_nrow": mos_row("sample_nrow", "nfet_01v8", 1000, 150, 2, "ABBA", 1),
        "sample_prow": mos_row("sample_prow", "pfet_01v8", 2000, 150, 2, "AB", 2),
        "sample_fingers": mos_fingers("sample_fingers", "nfet_01v8", 1000, 150, 2, "ABBA", 1),
        "sample_fingers_dnw": mos_fingers("sample_fingers_dnw", "nfet_01v8", 1000, 150, 2, "AB", 1, "dnwell"),
        "sample_pfingers": mos_fingers("sample_pfingers", "pfet_01v8", 2000, 150, 4, "AB", 1),
        "sample_stepped": mos_fingers("sample_stepped", "pfet_01v8", {"A": 1000, "B": 2000}, 150, 2, "ABBA", 1),
        "sample_xc": cross_coupled("sample_xc", 1000, 2000, 150, 2, "ABBA", 1),
        "sample_xc4_dnw": cross_coupled("sample_xc4", 700, 1500, 180, 4, "BAAB", 2, "dnwell"),
        "sample_single": mos_fingers("sample_single", "nfet_01v8", 1000, 150, 1, "ABBA", 1),
        "sample_mim": mim_array("sample_mim", 4810, 4810, 4, "AA/AA"),
        "sample_ring": labelled_ring("sample_ring", 3000, 2000, pattern="P"),
        # the ring's sign-off sample holds one nfet, because LVS needs a device to compare
        "sample_ring_nfet": mos_fingers("sample_ring_nfet", "nfet_01v8", 1000, 150, 2, "A", 1),
        "sample_res": res_array("sample_res", 350, 5000, 2, "AB/BA", 1),
        "sample_pnp": pnp_cluster("sample_pnp", 3400),
        "sample_pair": matched_pair("sample_pair", "nfet_01v8", 2000, 500, 2, "ABBA", 1),
        "sample_mirror": current_mirror("sample_mirror", "pfet_01v8_lvt", 1000, 1000, 4, "ABCBA", 1),
    }


def build(tops, out, kit=tech.KIT):
    tech.check_kit(kit)
    magic.ready()
    out = Path(out)
    written = []
    for top in tops:
        for cell in top.subcells() + [top]:
            netlist.write(cell, out / "spice")
        scripts = magic.write_scripts(top, out)
        magic.run(scripts, out)
        written.append(top.name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amprect.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--samples", action="store_true", help="build the primitive samples instead")
    parser.add_argument("--study", help="build one study variant of the block instead")
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    try:
        if args.study:
            variants = studies()
            if args.study not in variants:
                parser.error(f"unknown study {args.study}; known: {', '.join(variants)}")
            table = {"rectifier": variants[args.study]}
        else:
            table = samples() if args.samples else cells()
        names = args.names or list(table)
        if args.names and not (args.samples or args.study):
            table = {**table, **monitor()}
        unknown = [name for name in names if name not in table]
        if unknown:
            parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(table)}")
        for name in build([table[name] for name in names], args.out, args.kit):
            print(f"built {name}")
    except (tech.TechError, PatternError, magic.MagicError) as error:
        print(f"amprect.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

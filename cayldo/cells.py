"""The reference cells that signoff/prims.toml signs off, and their build."""

import argparse
import os
import sys
from dataclasses import replace

from . import schematic
from .blocks.ldo import follower
from .primitives import cascode_mirror, diff_pair, divider, dummy_row, guard_ring, mim_array, pass_array

CELLS = {
    "pass_array_f7_n36_s6": (pass_array, pass_array.Params(
        name="pass_array_f7_n36_s6", finger_w=7000, fingers=6, segments=6)),
    "pass_array_f7_n24_s4": (pass_array, pass_array.Params(
        name="pass_array_f7_n24_s4", finger_w=7000, fingers=6, segments=4)),
    "pass_array_f5_n8_s2": (pass_array, pass_array.Params(
        name="pass_array_f5_n8_s2", finger_w=5000, fingers=4, segments=2, load_ma=1.0)),
    "pair_n_w8_l1_abba": (diff_pair, diff_pair.Params(
        name="pair_n_w8_l1_abba", device="nfet_01v8", w=8000, l=1000, fingers=4,
        pattern="abba")),
    "pair_p_w16_l1_abba_baab": (diff_pair, diff_pair.Params(
        name="pair_p_w16_l1_abba_baab", device="pfet_01v8", w=16000, l=1000, fingers=8,
        pattern="abba_baab")),
    "pair_nvt_w8_l0p9_abba": (diff_pair, diff_pair.Params(
        name="pair_nvt_w8_l0p9_abba", device="nfet_03v3_nvt", w=8000, l=900, fingers=4,
        pattern="abba")),
    "ring_p_nfet_w2_l0p5": (guard_ring, guard_ring.Params(
        name="ring_p_nfet_w2_l0p5", kind="p", device="nfet_01v8", finger_w=2000, l=500, fingers=2)),
    "ring_n_pfet_w4_l1_wide": (guard_ring, guard_ring.Params(
        name="ring_n_pfet_w4_l1_wide", kind="n", width=1000, clearance=1000, device="pfet_01v8",
        finger_w=4000, l=1000, fingers=4)),
    "dummies_nfet_w2_l0p5": (dummy_row, dummy_row.Params(
        name="dummies_nfet_w2_l0p5", device="nfet_01v8", finger_w=2000, l=500, fingers=4,
        dummy_w=1000)),
    "dummies_pfet_w4_l1": (dummy_row, dummy_row.Params(
        name="dummies_pfet_w4_l1", device="pfet_01v8", finger_w=4000, l=1000, fingers=6,
        dummy_w=2000)),
    "mim_w5_l5_1to1": (mim_array, mim_array.Params(
        name="mim_w5_l5_1to1", w=5000, l=5000, rows=2, columns=4,
        assignment=("1221", "2112"))),
    "mim_w4_l4_1to1to2": (mim_array, mim_array.Params(
        name="mim_w4_l4_1to1to2", w=4000, l=4000, rows=2, columns=4,
        assignment=("3123", "3213"))),
    "mim_w10_l10_x4": (mim_array, mim_array.Params(
        name="mim_w10_l10_x4", w=10000, l=10000, rows=2, columns=2,
        assignment=("11", "11"))),
    "mirror_n_1to4": (cascode_mirror, cascode_mirror.Params(
        name="mirror_n_1to4", device="nfet_01v8", mirror_w=2000, mirror_l=2000,
        cascode_w=4000, cascode_l=2000, ratios=(1, 4))),
    "mirror_p_1to2to2": (cascode_mirror, cascode_mirror.Params(
        name="mirror_p_1to2to2", device="pfet_01v8_lvt", mirror_w=4000, mirror_l=2000,
        cascode_w=8000, cascode_l=2000, ratios=(1, 2, 2))),
    "mirror_p_simple_1to1to1": (cascode_mirror, cascode_mirror.Params(
        name="mirror_p_simple_1to1to1", device="pfet_01v8", mirror_w=4000, mirror_l=2000,
        ratios=(2, 2, 2), cascode=False)),
    "divider_w0p69_1to1": (divider, divider.Params(
        name="divider_w0p69_1to1", w=690, unit_l=23780, upper=8, lower=8)),
    "divider_w0p35_1to2": (divider, divider.Params(
        name="divider_w0p35_1to2", w=350, unit_l=10000, upper=2, lower=4)),
}


# The greatest size that each generator accepts, with every bound of its range
# at once, in each channel type that the generator draws. They are signed off
# outside CI (signoff/greatest.toml).
_PASS = pass_array.Params(name="greatest_pass_array_lvt", device="pfet_01v8_lvt", l=1000,
                          finger_w=20000, fingers=12, segments=12, load_ma=20.0)
_PAIR = diff_pair.Params(name="greatest_pair_n", device="nfet_01v8", w=320000, l=4000, fingers=32,
                         pattern="abba_baab", dummies=4)
_MIRROR = cascode_mirror.Params(name="greatest_mirror_n", device="nfet_01v8_lvt", mirror_w=16000,
                                mirror_l=8000, cascode_w=16000, cascode_l=8000,
                                ratios=(48,) + (2,) * 8, dummies=4)
_RING = guard_ring.Params(name="greatest_ring_p", kind="p", width=2000, clearance=5000,
                          device="nfet_01v8", finger_w=10000, l=4000, fingers=16)
_DUMMIES = dummy_row.Params(name="greatest_dummies_n", device="nfet_01v8", finger_w=10000, l=4000,
                            fingers=16, dummy_w=4000, gap=2000)
GREATEST = {params.name: (generator, params) for generator, params in (
    (pass_array, _PASS),
    (pass_array, replace(_PASS, name="greatest_pass_array", device="pfet_01v8")),
    (diff_pair, _PAIR),
    (diff_pair, replace(_PAIR, name="greatest_pair_p", device="pfet_01v8")),
    (diff_pair, replace(_PAIR, name="greatest_pair_nvt", device="nfet_03v3_nvt", l=905)),
    (cascode_mirror, _MIRROR),
    (cascode_mirror, replace(_MIRROR, name="greatest_mirror_p", device="pfet_01v8_lvt")),
    (guard_ring, _RING),
    (guard_ring, replace(_RING, name="greatest_ring_n", kind="n", device="pfet_01v8")),
    (dummy_row, _DUMMIES),
    (dummy_row, replace(_DUMMIES, name="greatest_dummies_p", device="pfet_01v8")),
    (mim_array, mim_array.Params(name="greatest_mim", w=30000, l=30000, rows=8, columns=8,
                                 assignment=("12211221", "21122112") * 4, dummy_ring=2)),
    (divider, divider.Params(name="greatest_divider", w=5730, unit_l=100000, upper=32, lower=32,
                             dummies=4)),
)}

# greatest cells that hold a matched group, which `make greatest` gives the deck
GREATEST_MATCHED = ("greatest_pair_n", "greatest_pair_p", "greatest_pair_nvt", "greatest_mirror_n",
                    "greatest_mirror_p", "greatest_divider")

# blocks drawn so far as schematics only; signoff/ldo.toml runs the benches on them
BLOCKS = {
    "ldo": (follower, follower.Params(name="ldo")),
}


def write_schematic(generator, params, out):
    spice = os.path.join(out, "spice", f"{params.name}.spice")
    os.makedirs(os.path.dirname(spice), exist_ok=True)
    text = schematic.spice(generator.schematic_module(params))
    with open(spice, "w") as handle:
        handle.write(text)
    return spice


def write(generator, params, out):
    """Both views of one cell; nothing is written unless both are drawn."""
    drawn = generator.layout(params)
    text = schematic.spice(generator.schematic_module(params))
    gds = os.path.join(out, "gds", f"{params.name}.gds")
    spice = os.path.join(out, "spice", f"{params.name}.spice")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    os.makedirs(os.path.dirname(spice), exist_ok=True)
    drawn.layout.write(gds)
    with open(spice, "w") as handle:
        handle.write(text)
    return gds, spice


# cells that hold a matched group on the marker layer, which `make rings` checks
MATCHED = ("pair_n_w8_l1_abba", "pair_p_w16_l1_abba_baab", "pair_nvt_w8_l0p9_abba", "mirror_n_1to4",
           "mirror_p_1to2to2", "mirror_p_simple_1to1to1", "divider_w0p69_1to1", "divider_w0p35_1to2")


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the reference cells")
    parser.add_argument("out", help="build folder, for example build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS) + list(BLOCKS)
    known = {**CELLS, **GREATEST}
    unknown = [name for name in names if name not in known and name not in BLOCKS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    for name in names:
        if name in BLOCKS:
            print(write_schematic(*BLOCKS[name], args.out))
            continue
        generator, params = known[name]
        for path in write(generator, params, args.out):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

from pathlib import Path

import pytest

import nodeset_rule
from nodeset_rule import RuleError

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "spice" / "ldo.spice"
BENCHES = ROOT / "benches" / "ldo"
CASES = ROOT / "tests" / "cases" / "nodeset"
SEEDED = sorted(path.name for path in BENCHES.glob("*.sp")
                if any(word in path.read_text().lower() for word in (".nodeset", ".ic ")))

# (case, words the error must contain)
BROKEN = [
    ("renamed_inner.sp", r"v\(xldo\.xdivider\.a2\): divider_w5p73_1to1 has no net a2"),
    ("renamed_instance.sp", r"v\(xldo\.xdiv\.a1\): ldo has no instance xdiv"),
    ("top_net.sp", r"v\(vsense\) is no net of the bench"),
    ("kit_device.sp", r"the netlist defines no subcircuit sky130_fd_pr__res_xhigh_po_5p73"),
    ("no_instance.sp", r"v\(xldo\.mid\): the bench has no instance xldo"),
    ("garbled_seed.sp", r"line 5: can't read seed"),
    ("unread_element.sp", r"line 5: can't read element 'bload vout 0 i=1m'"),
    ("no_seed.sp", r"the bench seeds no node"),
]


def test_benches_that_seed():
    # shutdown solves with EN low and needs no seed
    assert SEEDED == ["accuracy.sp", "dropout.sp", "enable.sp", "iq.sp", "load.sp", "loop.sp",
                      "psrr.sp", "steps.sp"]


@pytest.mark.parametrize("bench", SEEDED)
def test_every_seed_of_a_bench_lands_on_a_node_of_the_built_cell(bench):
    seeds = dict(nodeset_rule.check_files(BENCHES / bench, BUILT))
    assert "vout" in seeds


def test_the_dc_benches_seed_the_divider():
    for bench in set(SEEDED) - {"enable.sp"}:
        seeds = dict(nodeset_rule.check_files(BENCHES / bench, BUILT))
        assert {"xldo.mid", "xldo.xdivider.a1", "xldo.xdivider.b1"} <= set(seeds), bench


def test_stand_in_resolves_without_case():
    seeds = nodeset_rule.check_files(CASES / "good.sp", BUILT)
    assert seeds == [("vout", "1.2"), ("xldo.mid", "0.6"), ("xldo.xdivider.a1", "0.9"),
                     ("xldo.xdivider.b1", "0.3"), ("vout", "0")]


@pytest.mark.parametrize("case, words", BROKEN)
def test_broken_bench_fails(case, words):
    with pytest.raises(RuleError, match=words):
        nodeset_rule.check_files(CASES / case, BUILT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuleError, match="can't read"):
        nodeset_rule.check_files(CASES / "good.sp", tmp_path / "ldo.spice")


def test_unreadable_netlist_fails():
    with pytest.raises(RuleError, match="unreadable netlist"):
        nodeset_rule.check((CASES / "good.sp").read_text(), "rshunt vout vsns 1k\n")

from pathlib import Path

import pytest

import netlist_rules
from netlist_rules import RuleError

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "spice"
NETLISTS = sorted(BUILT.rglob("*.spice"))
CASES = ROOT / "tests" / "cases" / "netlist"

# (case, words the error must contain)
BROKEN = [
    ("subckt_m.spice", r"xa in subcircuit Outer carries m='2' on the project subcircuit Inner"),
    ("subckt_m_one.spice", r"xa in subcircuit Outer carries m='1' on the project subcircuit Inner"),
    ("subckt_m_case.spice", r"xa in subcircuit Outer carries m='2' on the project subcircuit Inner"),
    ("kit_shadowed.spice", r"m='2' on the project subcircuit sky130_fd_pr__nfet_01v8\b"),
    ("kit_mult.spice", r"xseg0 in subcircuit cell carries mult='2'"),
    ("subckt_mult.spice", r"xa in subcircuit Outer carries mult='2'"),
    ("undefined_subckt.spice", r"xa in subcircuit Outer uses model Inner, which is neither defined"),
    ("nokit_model.spice", r"xx in subcircuit cell uses model nokit__nfet_01v8, which is neither"),
    ("twice_by_case.spice", r"Inner and INNER .* defined twice"),
    ("broken_quote.spice", r"unreadable netlist: line \d+: can't read"),
    ("spaced_m.spice", r"unreadable netlist: line \d+: can't read '='"),
    ("param_line.spice", r"unreadable netlist: line \d+: can't read '.param m=2'"),
    ("title_only.spice", r"unreadable netlist: the netlist holds no subcircuit"),
    ("no_instance.spice", r"no instance to check in cell"),
]

# (case, instances checked)
KEPT = [
    ("kit_m.spice", 2),
    ("repeated.spice", 3),
]


# netlists of the build

def test_build_holds_netlists():
    assert NETLISTS, f"no netlist under {BUILT}"


@pytest.mark.parametrize("path", NETLISTS, ids=[str(path.relative_to(BUILT)) for path in NETLISTS])
def test_built_netlist_keeps_the_m_and_mult_rule(path):
    assert netlist_rules.check_file(path) > 0


# cases

@pytest.mark.parametrize("case,words", BROKEN, ids=[case for case, _ in BROKEN])
def test_broken_case_fails(case, words):
    path = CASES / case
    assert path.is_file()
    with pytest.raises(RuleError, match=words):
        netlist_rules.check_file(path)


@pytest.mark.parametrize("case,count", KEPT, ids=[case for case, _ in KEPT])
def test_kept_case_passes(case, count):
    assert netlist_rules.check_file(CASES / case) == count


def test_missing_file_fails():
    path = CASES / "missing.spice"
    assert not path.exists()
    with pytest.raises(RuleError, match=r"can't read netlist .*missing\.spice"):
        netlist_rules.check_file(path)


def test_empty_text_fails():
    with pytest.raises(RuleError, match="unreadable netlist"):
        netlist_rules.check("")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"* title\n\xff\xfe\x00.SUBCKT cell\n")
    with pytest.raises(RuleError, match=r"can't read netlist .*binary\.spice"):
        netlist_rules.check_file(path)

import re
from dataclasses import replace
from pathlib import Path

import pytest

from cayldo import cells, tech
from cayldo.primitives import cascode_mirror, diff_pair, divider, dummy_row, guard_ring, mim_array, pass_array

PASS = pass_array.Params(name="pass_limit")
PAIR = diff_pair.Params(name="pair_limit", device="nfet_01v8", w=8000, l=1000, fingers=4,
                        pattern="abba", dummies=1)
RING = guard_ring.Params(name="ring_limit")
DUMMIES = dummy_row.Params(name="dummies_limit")
NARROW = guard_ring.RING_WIDTH
CLEAR = guard_ring.CLEARANCE
MIM = mim_array.Params(name="mim_limit", w=5000, l=5000, rows=2, columns=4,
                       assignment=("1221", "2112"), dummy_ring=1)
DIVIDER = divider.Params(name="divider_limit", w=350, unit_l=2000, upper=2, lower=2, dummies=1)
MIRROR = cascode_mirror.Params(name="mirror_limit", device="nfet_01v8", mirror_w=2000, mirror_l=2000,
                               cascode_w=4000, cascode_l=2000, ratios=(1, 4))

# (generator, base, changes, words the error must contain)
PAST = [
    (pass_array, PASS, {"finger_w": 4990}, "finger width"),
    (pass_array, PASS, {"l": 345}, r"\bL\b"),
    (pass_array, PASS, {"fingers": 0}, "finger"),
    (pass_array, PASS, {"fingers": 3}, "finger"),
    (pass_array, PASS, {"segments": 0}, "segment"),
    (pass_array, PASS, {"load_ma": 0.0}, "load"),
    (pass_array, PASS, {"load_ma": -1.0}, "load"),
    (pass_array, PASS, {"load_ma": 15.68}, "fingers times segments.*load_ma"),
    (pass_array, PASS, {"fingers": 2, "segments": 1, "load_ma": 0.88}, "at least 4"),
    (pass_array, PASS, {"device": "nokit"}, "nokit"),
    (diff_pair, PAIR, {"l": 145}, r"\bL\b"),
    (diff_pair, PAIR, {"w": 4 * 415}, "finger width"),
    (diff_pair, PAIR, {"fingers": 0}, "finger"),
    (diff_pair, PAIR, {"fingers": 5, "w": 5 * 2000}, "odd"),
    (diff_pair, PAIR, {"fingers": 6, "w": 6 * 2000}, "multiple"),
    (diff_pair, PAIR, {"fingers": 4, "w": 4 * 2000, "pattern": "abba_baab"}, "multiple"),
    (diff_pair, PAIR, {"fingers": 12, "w": 12 * 2000, "pattern": "abba_baab"}, "multiple"),
    (diff_pair, PAIR, {"pattern": "abab"}, "pattern"),
    (diff_pair, PAIR, {"dummies": 0}, "dumm"),
    (diff_pair, PAIR, {"device": "nokit"}, "nokit"),
    (diff_pair, PAIR, {"l": 20205}, r"\bL\b.*models"),
    (diff_pair, PAIR, {"w": 4 * 1010005}, "finger width.*models"),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "l": 495}, r"\bL\b"),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "l": 910}, r"\bL\b.*models"),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "w": 4 * 101005, "l": 900}, "finger width.*models"),
    (pass_array, PASS, {"l": 20205}, r"\bL\b.*models"),
    (guard_ring, RING, {"kind": "x"}, "kind"),
    (guard_ring, RING, {"width": NARROW - 5}, "width"),
    (guard_ring, RING, {"width": NARROW + 2}, "grid"),
    (guard_ring, RING, {"clearance": CLEAR - 5}, "clearance"),
    (guard_ring, RING, {"kind": "p", "device": "pfet_01v8"}, "n-tap ring"),
    (guard_ring, RING, {"kind": "n", "device": "nfet_01v8"}, "p-tap ring"),
    (guard_ring, RING, {"fingers": 3}, "finger"),
    (guard_ring, RING, {"fingers": 0}, "finger"),
    (guard_ring, RING, {"l": 145}, r"\bL\b"),
    (guard_ring, RING, {"device": "nokit"}, "nokit"),
    (dummy_row, DUMMIES, {"dummy_w": 415}, "finger width"),
    (dummy_row, DUMMIES, {"gap": CLEAR - 5}, "gap"),
    (dummy_row, DUMMIES, {"gap": CLEAR + 2}, "grid"),
    (dummy_row, DUMMIES, {"fingers": 3}, "finger"),
    (dummy_row, DUMMIES, {"l": 145}, r"\bL\b"),
    (dummy_row, DUMMIES, {"device": "nokit"}, "nokit"),
    (divider, DIVIDER, {"w": 345}, "none of the kit's"),
    (divider, DIVIDER, {"w": 355}, "none of the kit's"),
    (divider, DIVIDER, {"w": 5735}, "none of the kit's"),
    (divider, DIVIDER, {"unit_l": 555}, "length.*model covers"),
    (divider, DIVIDER, {"unit_l": 2002}, "grid"),
    (divider, DIVIDER, {"upper": 0}, "upper arm.*at least one"),
    (divider, DIVIDER, {"lower": 0}, "lower arm.*at least one"),
    (divider, DIVIDER, {"upper": 1, "lower": 1}, "both counts odd"),
    (divider, DIVIDER, {"upper": 3, "lower": 5}, "both counts odd"),
    (divider, DIVIDER, {"dummies": 0}, "dummies"),
]

PAST += [
    (mim_array, MIM, {"w": 2490}, r"unit w .*under 2\.500 um"),
    (mim_array, MIM, {"w": 30010}, r"unit w .*over 30\.000 um"),
    (mim_array, MIM, {"l": 1990}, r"unit l .*under 2\.000 um"),
    (mim_array, MIM, {"l": 30010}, r"unit l .*over 30\.000 um"),
    (mim_array, MIM, {"w": 5005}, "multiple of 10 nm"),
    (mim_array, MIM, {"l": 5005}, "multiple of 10 nm"),
    (mim_array, MIM, {"rows": 0, "assignment": ()}, "rows and columns"),
    (mim_array, MIM, {"columns": 0, "assignment": ("", "")}, "rows and columns"),
    (mim_array, MIM, {"dummy_ring": 0}, "dummy_ring"),
    (mim_array, MIM, {"assignment": ("1221",)}, "tuple of 2 row strings"),
    (mim_array, MIM, {"assignment": ["1221", "2112"]}, "tuple of 2 row strings"),
    (mim_array, MIM, {"assignment": ("1221", "211")}, "string of 4 capacitor numbers"),
    (mim_array, MIM, {"assignment": ("1220", "0112")}, "numbered 1 to 9"),
    (mim_array, MIM, {"assignment": ("1331", "3113")}, r"numbered 1 to 2"),
    (mim_array, MIM, {"assignment": ("1122", "1122")}, "common-centroid"),
    (mim_array, MIM, {"assignment": ("1212", "1212")}, "common-centroid"),
    (mim_array, MIM, {"rows": 1, "columns": 3, "assignment": ("112",)}, "common-centroid"),
    (cascode_mirror, MIRROR, {"device": "nokit"}, "nokit"),
    (cascode_mirror, MIRROR, {"mirror_l": 145}, r"mirror device.*\bL\b"),
    (cascode_mirror, MIRROR, {"cascode_l": 145, "mirror_l": 155}, r"cascode device.*\bL\b"),
    (cascode_mirror, MIRROR, {"mirror_l": 20210, "cascode_l": 20200}, r"\bL\b.*models"),
    (cascode_mirror, MIRROR, {"mirror_w": 2 * 415}, "mirror device: finger width"),
    (cascode_mirror, MIRROR, {"cascode_w": 2 * 415}, "cascode device: finger width"),
    (cascode_mirror, MIRROR, {"mirror_w": 2 * 1010005}, "finger width.*models"),
    (cascode_mirror, MIRROR, {"mirror_w": 2005}, "mirror_w.*grid"),
    (cascode_mirror, MIRROR, {"cascode_w": 4010 + 5}, "cascode_w.*grid"),
    (cascode_mirror, MIRROR, {"mirror_w": 0}, "mirror_w must be positive"),
    (cascode_mirror, MIRROR, {"cascode_l": 2005}, "multiple of 10"),
    (cascode_mirror, MIRROR, {"device": "nfet_03v3_nvt", "mirror_l": 910, "cascode_l": 900},
     r"\bL\b.*models"),
    (cascode_mirror, MIRROR, {"ratios": (1,)}, "ratios"),
    (cascode_mirror, MIRROR, {"ratios": [1, 4]}, "ratios"),
    (cascode_mirror, MIRROR, {"ratios": (0, 4)}, "ratios"),
    (cascode_mirror, MIRROR, {"ratios": (1, 3)}, "odd unit count"),
    (cascode_mirror, MIRROR, {"ratios": (1, 2, 1)}, "odd unit count"),
    (cascode_mirror, MIRROR, {"ratios": (1,) + (2,) * 9}, "more than the 9"),
    (cascode_mirror, MIRROR, {"pattern": "BABB"}, "holds units"),
    (cascode_mirror, MIRROR, {"pattern": "BBBAB"}, "centroid of A"),
    (cascode_mirror, MIRROR, {"pattern": "BBCBB"}, "letters AB"),
    (cascode_mirror, MIRROR, {"pattern": ""}, "letters AB"),
    (cascode_mirror, MIRROR, {"dummies": 0}, "dumm"),
]

# every device of the kit, just past each edge of its model bins
for name, device in tech.DEVICES.items():
    PAST += [
        (diff_pair, PAIR, {"device": name, "l": device.min_l - 5}, r"\bL\b.*minimum"),
        (diff_pair, PAIR, {"device": name, "l": device.max_l + 5}, r"\bL\b.*models cover"),
        (diff_pair, PAIR, {"device": name, "l": device.min_l, "w": 4 * (device.min_w - 5)},
         "finger width.*minimum"),
        (diff_pair, PAIR, {"device": name, "l": device.min_l, "w": 4 * (device.max_w + 5)},
         "finger width.*models cover"),
    ]

INSIDE = [
    (pass_array, PASS, {"finger_w": 5000}),
    (pass_array, PASS, {"l": 350}),
    (pass_array, PASS, {"l": 355}),
    (pass_array, PASS, {"fingers": 2, "segments": 6, "load_ma": 2.0}),
    (pass_array, PASS, {"segments": 1, "load_ma": 1.0}),
    (pass_array, PASS, {"load_ma": 15.67}),
    (pass_array, PASS, {"fingers": 2, "segments": 1, "load_ma": 0.87}),
    (pass_array, PASS, {"load_ma": 0.1}),
    (diff_pair, PAIR, {"l": 150}),
    (diff_pair, PAIR, {"w": 4 * 420}),
    (diff_pair, PAIR, {"fingers": 4, "w": 4 * 2000}),
    (diff_pair, PAIR, {"fingers": 8, "w": 8 * 2000, "pattern": "abba_baab"}),
    (diff_pair, PAIR, {"dummies": 1}),
    (diff_pair, PAIR, {"device": "pfet_01v8"}),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "l": 500}),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "l": 905}),
    (diff_pair, PAIR, {"device": "nfet_03v3_nvt", "w": 4 * 10000, "l": 905}),
    (guard_ring, RING, {"width": NARROW}),
    (guard_ring, RING, {"clearance": CLEAR}),
    (guard_ring, RING, {"kind": "n", "device": "pfet_01v8"}),
    (guard_ring, RING, {"fingers": 2, "l": 150}),
    (dummy_row, DUMMIES, {"dummy_w": 420}),
    (dummy_row, DUMMIES, {"gap": CLEAR}),
    (dummy_row, DUMMIES, {"device": "pfet_01v8", "fingers": 2}),
    (dummy_row, DUMMIES, {"device": "nfet_03v3_nvt", "l": 500}),
]

INSIDE += [
    (mim_array, MIM, {"w": 2500}),
    (mim_array, MIM, {"w": 30000}),
    (mim_array, MIM, {"l": 2000}),
    (mim_array, MIM, {"l": 30000}),
    (mim_array, MIM, {"w": 5010, "l": 4990}),
    (mim_array, MIM, {"dummy_ring": 2}),
    (mim_array, MIM, {"rows": 1, "columns": 1, "assignment": ("1",)}),
    (mim_array, MIM, {"rows": 1, "columns": 3, "assignment": ("212",)}),
    (mim_array, MIM, {"assignment": ("1212", "2121")}),
    (mim_array, MIM, {"rows": 3, "columns": 3, "assignment": ("313", "121", "313")}),
    (cascode_mirror, MIRROR, {"mirror_l": 150, "cascode_l": 150}),
    (cascode_mirror, MIRROR, {"mirror_w": 2 * 420, "cascode_w": 2 * 420}),
    (cascode_mirror, MIRROR, {"mirror_w": 2010}),
    (cascode_mirror, MIRROR, {"cascode_l": 2010}),
    (cascode_mirror, MIRROR, {"device": "nfet_03v3_nvt", "mirror_l": 905, "cascode_l": 905}),
    (cascode_mirror, MIRROR, {"device": "pfet_01v8_lvt", "mirror_l": 350, "cascode_l": 350}),
    (cascode_mirror, MIRROR, {"ratios": (1,) + (2,) * 8}),
    (cascode_mirror, MIRROR, {"ratios": (2, 2, 2), "pattern": "ABCCBA"}),
    (cascode_mirror, MIRROR, {"pattern": "BBABB"}),
    (cascode_mirror, MIRROR, {"ratios": (1, 2), "cascode": False}),
    (cascode_mirror, MIRROR, {"cascode": False, "cascode_l": 145, "cascode_w": 0}),
    (cascode_mirror, MIRROR, {"dummies": 2}),
    (divider, DIVIDER, {"w": 690}),
    (divider, DIVIDER, {"w": 5730}),
    (divider, DIVIDER, {"unit_l": 560}),
    (divider, DIVIDER, {"upper": 1, "lower": 2}),
    (divider, DIVIDER, {"upper": 3, "lower": 2}),
    (divider, DIVIDER, {"upper": 1, "lower": 10}),
    (divider, DIVIDER, {"dummies": 2}),
]


# just past and at the greatest of each generator's range
WIDE_PASS = replace(PASS, fingers=12, segments=6)
PAST += [
    (pass_array, PASS, {"l": 1005}, r"\bL 1\.005 um is over 1\.000 um, the greatest"),
    (pass_array, PASS, {"finger_w": 20005}, "finger width 20.005 um is over 20.000 um"),
    (pass_array, PASS, {"fingers": 14}, "fingers per segment 14 is over 12"),
    (pass_array, PASS, {"segments": 13}, "segments 13 is over 12"),
    (pass_array, WIDE_PASS, {"load_ma": 20.01}, "load current 20.01 mA is over 20.0 mA"),
    (diff_pair, PAIR, {"l": 4005}, r"\bL 4\.005 um is over 4\.000 um"),
    (diff_pair, PAIR, {"w": 4 * 10005}, "finger width 10.005 um is over 10.000 um"),
    (diff_pair, PAIR, {"fingers": 36, "w": 36 * 2000}, "fingers per side 36 is over 32"),
    (diff_pair, PAIR, {"fingers": 40, "w": 40 * 2000, "pattern": "abba_baab"}, "over 32"),
    (diff_pair, PAIR, {"dummies": 5}, "dummies at each row end 5 is over 4"),
    (cascode_mirror, MIRROR, {"mirror_w": 16010}, "mirror device: unit width 16.010 um is over 16.000"),
    (cascode_mirror, MIRROR, {"cascode_w": 16010}, "cascode device: unit width 16.010 um"),
    (cascode_mirror, MIRROR, {"mirror_l": 8010, "cascode_l": 8010}, r"mirror device: L 8\.010 um"),
    (cascode_mirror, MIRROR, {"mirror_l": 8000, "cascode_l": 8010}, r"cascode device: L 8\.010 um"),
    (cascode_mirror, MIRROR, {"ratios": (1, 49)}, "units of one branch 49 is over 48"),
    (cascode_mirror, MIRROR, {"ratios": (49, 1)}, "units of one branch 49 is over 48"),
    (cascode_mirror, MIRROR, {"ratios": (1, 48, 16)}, "units of all branches 65 is over 64"),
    (cascode_mirror, MIRROR, {"dummies": 5}, "dummies at each row end 5 is over 4"),
    (divider, DIVIDER, {"unit_l": 100005}, "unit length 100.005 um is over 100.000 um"),
    (divider, DIVIDER, {"upper": 33}, "units of the upper arm 33 is over 32"),
    (divider, DIVIDER, {"lower": 33}, "units of the lower arm 33 is over 32"),
    (divider, DIVIDER, {"dummies": 5}, "dummies at each end 5 is over 4"),
    (guard_ring, RING, {"width": 2005}, "ring width 2.005 um is over 2.000 um"),
    (guard_ring, RING, {"clearance": 5005}, "ring clearance 5.005 um is over 5.000 um"),
    (guard_ring, RING, {"l": 4005}, r"\bL 4\.005 um"),
    (guard_ring, RING, {"finger_w": 10005}, "finger width 10.005 um"),
    (guard_ring, RING, {"fingers": 18}, "fingers 18 is over 16"),
    (dummy_row, DUMMIES, {"finger_w": 10005}, "finger width 10.005 um"),
    (dummy_row, DUMMIES, {"dummy_w": 4005}, "dummy finger width 4.005 um is over 4.000 um"),
    (dummy_row, DUMMIES, {"l": 4005}, r"\bL 4\.005 um"),
    (dummy_row, DUMMIES, {"fingers": 18}, "fingers 18 is over 16"),
    (dummy_row, DUMMIES, {"gap": 2005}, "gap 2.005 um is over 2.000 um"),
    (mim_array, MIM, {"rows": 9, "assignment": ("1221", "2112") * 4 + ("1221",)}, "rows 9 is over 8"),
    (mim_array, MIM, {"columns": 9, "assignment": ("122111221", "211222112")}, "columns 9 is over 8"),
    (mim_array, MIM, {"dummy_ring": 3}, "dummy_ring 3 is over 2"),
    # the two pass arrays of the random draw that no sign-off run could finish
    (pass_array, PASS, {"device": "pfet_01v8", "l": 19235, "finger_w": 986860, "fingers": 4,
                        "segments": 9, "load_ma": 15.269}, r"\bL 19\.235 um is over"),
    (pass_array, PASS, {"device": "pfet_01v8", "l": 5115, "finger_w": 761095, "fingers": 10,
                        "segments": 23, "load_ma": 17.375}, r"\bL 5\.115 um is over"),
    (pass_array, PASS, {"device": "pfet_01v8", "l": 1000, "finger_w": 986860, "fingers": 4,
                        "segments": 9, "load_ma": 15.269}, "finger width 986.860 um is over"),
]

INSIDE += [
    (pass_array, PASS, {"l": 1000}),
    (pass_array, PASS, {"finger_w": 20000}),
    (pass_array, PASS, {"fingers": 12}),
    (pass_array, PASS, {"segments": 12}),
    (pass_array, WIDE_PASS, {"load_ma": 20.0}),
    (diff_pair, PAIR, {"l": 4000}),
    (diff_pair, PAIR, {"w": 4 * 10000}),
    (diff_pair, PAIR, {"fingers": 32, "w": 32 * 2000, "pattern": "abba_baab"}),
    (diff_pair, PAIR, {"dummies": 4}),
    (cascode_mirror, MIRROR, {"mirror_w": 16000}),
    (cascode_mirror, MIRROR, {"cascode_w": 16000}),
    (cascode_mirror, MIRROR, {"mirror_l": 8000, "cascode_l": 8000}),
    (cascode_mirror, MIRROR, {"ratios": (1, 48)}),
    (cascode_mirror, MIRROR, {"ratios": (48, 16)}),
    (cascode_mirror, MIRROR, {"dummies": 4}),
    (divider, DIVIDER, {"unit_l": 100000}),
    (divider, DIVIDER, {"upper": 32}),
    (divider, DIVIDER, {"lower": 32}),
    (divider, DIVIDER, {"dummies": 4}),
    (guard_ring, RING, {"width": 2000}),
    (guard_ring, RING, {"clearance": 5000}),
    (guard_ring, RING, {"l": 4000}),
    (guard_ring, RING, {"finger_w": 10000}),
    (guard_ring, RING, {"fingers": 16}),
    (dummy_row, DUMMIES, {"finger_w": 10000}),
    (dummy_row, DUMMIES, {"dummy_w": 4000}),
    (dummy_row, DUMMIES, {"l": 4000}),
    (dummy_row, DUMMIES, {"fingers": 16}),
    (dummy_row, DUMMIES, {"gap": 2000}),
    (mim_array, MIM, {"rows": 8, "assignment": ("1221", "2112") * 4}),
    (mim_array, MIM, {"columns": 8, "assignment": ("12211221", "21122112")}),
]


def ids(cases):
    names = []
    for case in cases:
        generator, _, changes = case[:3]
        words = [f"{key}={value}" for key, value in changes.items()]
        names.append("-".join([generator.__name__.rsplit(".", 1)[-1], *words]))
    return names


@pytest.mark.parametrize("generator,base,changes,words", PAST, ids=ids(PAST))
def test_past_limit_is_refused_and_writes_nothing(generator, base, changes, words, tmp_path):
    params = replace(base, **changes)
    with pytest.raises(ValueError, match=words):
        cells.write(generator, params, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("generator,base,changes", INSIDE, ids=ids(INSIDE))
def test_inside_limit_draws(generator, base, changes, tmp_path):
    params = replace(base, **changes)
    gds, spice = cells.write(generator, params, tmp_path)
    for path in (gds, spice):
        assert (tmp_path / path).stat().st_size > 0


# the greatest cells: each lies inside its range, and together they reach every bound of it
def reached(generator, params):
    if generator is cascode_mirror:
        return {"unit_w": max(params.mirror_w, params.cascode_w),
                "l": max(params.mirror_l, params.cascode_l),
                "branch_units": max(params.ratios), "units": sum(params.ratios),
                "dummies": params.dummies}
    if generator is divider:
        return {"unit_l": params.unit_l, "arm_units": min(params.upper, params.lower),
                "dummies": params.dummies}
    return {key: getattr(params, key) for key in generator.GREATEST}


@pytest.mark.parametrize("generator", [pass_array, diff_pair, cascode_mirror, divider, guard_ring,
                                       dummy_row, mim_array], ids=lambda module: module.__name__)
def test_greatest_cells_reach_every_bound(generator):
    found = [(name, params) for name, (module, params) in cells.GREATEST.items()
             if module is generator]
    assert found
    for name, params in found:
        assert name == params.name
        params.check()
    for key, greatest in generator.GREATEST.items():
        assert max(reached(generator, params)[key] for _, params in found) == greatest, key
    if generator is mim_array:
        assert max(params.w for _, params in found) == mim_array.MAX_SIDE
        assert max(params.l for _, params in found) == mim_array.MAX_SIDE


def test_greatest_matched_cells_are_those_with_a_marker():
    marker = tech.LAYERS["match_marker"]
    marked = set()
    for name, (generator, params) in cells.GREATEST.items():
        drawn = generator.layout(params)
        index = drawn.layout.find_layer(*marker)
        if index is not None and not drawn.cell.bbox_per_layer(index).empty():
            marked.add(name)
    assert marked == set(cells.GREATEST_MATCHED)


# the range tables of the primitive reference give the same greatest values
DOC = Path(__file__).resolve().parents[2] / "doc" / "primitives.md"
DOC_ROWS = {
    pass_array: {"l": ("l", 0), "finger_w": ("finger_w", 0), "fingers": ("fingers", 0),
                 "segments": ("segments", 0), "load_ma": ("load_ma", 0)},
    diff_pair: {"l": ("l", 0), "finger_w": ("finger width (w / fingers)", 0),
                "fingers": ("fingers", 0), "dummies": ("dummies", 0)},
    cascode_mirror: {"unit_w": ("mirror_w, cascode_w", 0), "l": ("mirror_l, cascode_l", 0),
                     "branch_units": ("ratios", 0), "units": ("ratios", 1),
                     "dummies": ("dummies", 0)},
    guard_ring: {"width": ("width", 0), "clearance": ("clearance", 0), "l": ("l", 0),
                 "finger_w": ("finger_w", 0), "fingers": ("fingers", 0)},
    dummy_row: {"l": ("l", 0), "finger_w": ("finger_w", 0), "dummy_w": ("dummy_w", 0),
                "fingers": ("fingers", 0), "gap": ("gap", 0)},
    mim_array: {"rows": ("rows, columns", 0), "columns": ("rows, columns", 0),
                "dummy_ring": ("dummy_ring", 0)},
    divider: {"unit_l": ("unit_l", 0), "arm_units": ("upper, lower", 0), "dummies": ("dummies", 0)},
}


def range_table(text, section):
    """Parameter and greatest cell of each row of a section's range table."""
    body = text.split(f"\n## {section}\n", 1)[1].split("\n## ", 1)[0]
    header = "| Parameter | Default | Least | Greatest | Reason |"
    assert body.count(header) == 1, section
    rows = {}
    for line in body.split(header, 1)[1].splitlines()[2:]:
        if not line.startswith("|"):
            break
        cells_of_row = [cell.strip() for cell in line.strip("|").split("|")]
        assert len(cells_of_row) == 5, line
        rows[cells_of_row[0]] = cells_of_row[3]
    return rows


def mismatches(text, generator):
    """Keys of the generator's range whose greatest value the text's table does not give."""
    rows = range_table(text, generator.__name__.rsplit(".", 1)[-1])
    assert set(DOC_ROWS[generator]) == set(generator.GREATEST)
    found = []
    for key, (parameter, place) in DOC_ROWS[generator].items():
        numbers = re.findall(r"\d+(?:\.\d+)?", rows[parameter])
        if float(numbers[place]) != generator.GREATEST[key]:
            found.append(key)
    if generator is mim_array and not float(rows["w"]) == float(rows["l"]) == mim_array.MAX_SIDE:
        found.append("w, l")
    return found


@pytest.mark.parametrize("generator", list(DOC_ROWS), ids=lambda module: module.__name__)
def test_range_table_gives_the_greatest_of_the_code(generator):
    assert mismatches(DOC.read_text(), generator) == []


@pytest.mark.parametrize("old,new,generator,keys", [
    ("| segments | 6 | 1 | 12 |", "| segments | 6 | 1 | 13 |", pass_array, ["segments"]),
    ("48 units on one branch, 64 in all", "48 units on one branch, 63 in all", cascode_mirror,
     ["units"]),
    ("| l | 5000 | 2000 | 30000 |", "| l | 5000 | 2000 | 29000 |", mim_array, ["w, l"]),
])
def test_range_table_with_a_changed_value_differs(old, new, generator, keys):
    text = DOC.read_text()
    assert text.count(old) == 1
    assert mismatches(text.replace(old, new), generator) == keys


def test_range_table_missing_fails():
    text = DOC.read_text().replace("| Parameter | Default | Least | Greatest | Reason |", "", 1)
    with pytest.raises(AssertionError):
        range_table(text, "pass_array")

"""Layers, rule values and device names of sky130A.

Every length is an integer number of database units (1 nm). Rule names are
those of the kit's periphery rules, as the KLayout deck and Magic's sky130A
technology file report them.
"""

from dataclasses import dataclass

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "poly_res": (66, 13),    # resistor body marker, to the edge of the head contact
    "urpm": (79, 20),        # 2 kohm/sq poly implant
    "prbndry": (235, 4),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "li_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
    # project marker of a matched group, read by the guard-ring rule deck
    "match_marker": (250, 0),
}

LABEL_OF = {
    "li": ("li_label", "li_pin"),
    "met1": ("met1_label", "met1_pin"),
    "met2": ("met2_label", "met2_pin"),
    "met3": ("met3_label", "met3_pin"),
    "met4": ("met4_label", "met4_pin"),
}

RULES = {
    # diffusion and tap
    "difftap.1": 150,    # diff or tap width
    "difftap.3": 270,    # diff or tap spacing
    "difftap.8": 180,    # nwell enclosure of p-diff
    "difftap.9": 340,    # n-diff spacing to nwell
    "difftap.10": 180,   # nwell enclosure of n-tap
    "difftap.11": 130,   # p-tap spacing to nwell
    "nwell.1": 840,      # nwell width
    "nwell.2a": 1270,    # nwell spacing
    # implants
    "nsd.5a": 125,       # nsdm enclosure of n-diff
    "psd.5a": 125,       # psdm enclosure of p-diff
    "nsd.5b": 125,       # nsdm enclosure of n-tap
    "psd.5b": 125,       # psdm enclosure of p-tap
    "nsdm.2": 380,       # implant width
    "nsdm.1": 380,       # implant spacing
    "lvtn.1a": 380,      # lvtn width
    "lvtn.4b": 180,      # lvtn enclosure of gate
    "hvi.1": 600,        # thick-oxide width
    "hvi.4": 180,        # thick-oxide enclosure of diff
    # poly
    "poly.1a": 150,      # poly width
    "poly.1b": 350,      # pfet_01v8_lvt gate length
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly spacing to diff
    "poly.7": 250,       # diff extension beyond gate
    "poly.8": 130,       # poly endcap beyond diff
    # contacts
    "licon.1": 170,      # licon size
    "licon.2": 170,      # licon spacing
    "licon.5a": 40,      # diff enclosure of licon
    "licon.5c": 60,      # diff enclosure of licon, one direction
    "licon.7": 120,      # tap enclosure of licon, one direction
    "licon.8": 50,       # poly enclosure of poly licon
    "licon.8a": 80,      # poly enclosure of poly licon, one direction
    "licon.9": 235,      # poly licon spacing to p-diff (with psd.5a)
    "licon.11": 55,      # diff licon spacing to gate
    "licon.14": 190,     # poly licon spacing to diff
    "licon.15": 100,     # npc enclosure of poly licon
    "licon.4": 90,       # diff licon spacing to npc
    "npc.1": 270,        # npc width
    "npc.2": 270,        # npc spacing
    # precision poly resistor, with the contact rules of its heads; the KLayout
    # deck names the urpm rules after rpm, whose values they share
    "poly.3": 330,       # poly resistor width
    "poly.9": 480,       # poly resistor spacing to poly, diff or tap
    "rpm.1a": 1270,      # urpm width
    "rpm.2": 840,        # urpm spacing
    "rpm.3": 200,        # urpm enclosure of poly resistor
    "rpm.4": 110,        # psdm enclosure of poly resistor
    "rpm.5": 95,         # npc enclosure of poly resistor
    "licon.1b": 190,     # resistor contact slot width
    "licon.1c": 2000,    # resistor contact slot length
    "licon.2b": 350,     # resistor contact slot spacing
    "licon.2d": 510,     # resistor contact slot spacing to other licon
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,          # li enclosure of licon, one direction
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    # metal 1
    "m1.1": 140,
    "m1.2": 140,
    "m1.3ab": 280,       # spacing to m1 wider than 3 um
    "m1.4": 30,          # m1 enclosure of mcon
    "m1.5": 60,          # m1 enclosure of mcon, one direction
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,        # m1 enclosure of via
    "via.5a": 85,        # m1 enclosure of via, one direction
    # metal 2
    "m2.1": 140,
    "m2.2": 140,
    "m2.3ab": 280,
    "m2.4": 55,          # m2 enclosure of via
    "m2.5": 85,          # m2 enclosure of via, one direction
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,        # m2 enclosure of via2
    "via2.5": 85,        # m2 enclosure of via2, one direction
    # metal 3
    "m3.1": 300,
    "m3.2": 300,
    "m3.3cd": 400,
    "m3.4": 65,          # m3 enclosure of via2
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,        # m3 enclosure of via3
    "via3.5": 90,        # m3 enclosure of via3, one direction
    # metal 4
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,          # m4 enclosure of via3
    # MiM capacitor (capm over met3)
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.2b": 1200,     # spacing of bottom plates (capm grown by capm.3)
    "capm.3": 140,       # m3 enclosure of capm
    "capm.4": 140,       # capm enclosure of via3
    "capm.5": 140,       # capm spacing to via3 outside it
    "capm.8": 100,       # capm spacing to via2, Magic's rules
    # The KLayout deck checks 0.5 um from capm to metal3 of another net and
    # Magic's full rules 1.34 um, so the larger is kept.
    "capm.11": 1340,
}

# SkyWater publishes no electromigration rule for sky130. These are the
# open_pdks maintainers' estimates for its aluminium layers, in mA per um of
# width, and every strap of a primitive is sized by them.
CURRENT_MA_PER_UM = {
    "met1": 0.65,
    "met2": 0.65,
    "met3": 1.5,
    "met4": 1.5,
}

# Cuts of each level: (cut layer, size, spacing, lower enclosure, lower
# enclosure one direction, upper enclosure, upper enclosure one direction).
CUTS = {
    "licon": ("licon", 170, 170, 40, 60, 0, 80),
    "mcon": ("mcon", 170, 190, 0, 0, 30, 60),
    "via1": ("via1", 150, 170, 55, 85, 55, 85),
    "via2": ("via2", 200, 200, 40, 85, 65, 65),
    "via3": ("via3", 200, 200, 60, 90, 65, 65),
}

METAL_STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}


# The length and finger-width limits are the edges of the model bins in the
# kit's continuous models (libs.tech/combined/continuous/models_fet.spice),
# because ngspice finds no model for a size outside them.
@dataclass(frozen=True)
class Device:
    name: str
    polarity: str            # "n" or "p"
    min_l: int
    min_w: int
    marks: tuple = ()        # threshold and oxide layers drawn over the gate
    thick: bool = False
    max_l: int = 20200
    max_w: int = 1010000     # one finger

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def implant(self):
        return "nsdm" if self.polarity == "n" else "psdm"

    @property
    def tap_implant(self):
        return "psdm" if self.polarity == "n" else "nsdm"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 150, 420),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 150, 420, ("lvtn",)),
    "pfet_01v8": Device("pfet_01v8", "p", 150, 420),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", RULES["poly.1b"], 420, ("lvtn",)),
    # the models end at L 0.908 um, so 0.905 um is the longest gate on the grid
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", 500, 420, ("lvtn", "hvi", "lvid"), thick=True,
                            max_l=905, max_w=101000),
}


# The kit's 2 kohm/sq precision poly resistor is modelled at five drawn widths,
# each its own subcircuit in the combined models (models_resistors.spice and
# the fixed-width wrappers of the rescap folder). The model takes an effective
# length of l - 0.0592 um and its length term assumes at least 0.5 um of it,
# so the shortest body on the grid is 0.56 um. The model sets no longest body.
RESISTOR_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
RESISTOR_MIN_L = 560
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
# Magic's own output spaces the head slots 0.52 um apart, more than licon.2b,
# so a head holds no more slots than Magic would draw
RESISTOR_SLOT_SPACE = 520


def resistor_model(width):
    try:
        return f"{RESISTOR_MODEL}_{RESISTOR_WIDTHS[width]}"
    except KeyError:
        known = ", ".join(f"{value / 1000:.2f}" for value in RESISTOR_WIDTHS)
        raise ValueError(f"resistor width {width / 1000:.3f} um is none of the kit's "
                         f"{RESISTOR_MODEL} widths ({known} um)") from None


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"unknown device {name!r}; sky130A devices drawn here: {known}") from None


def snap_up(nm):
    return -(-nm // GRID) * GRID


def snap_down(nm):
    return (nm // GRID) * GRID

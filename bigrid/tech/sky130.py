"""SKY130 layers, design rules, devices and grids, in integer nanometres."""

from dataclasses import dataclass

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "urpm": (79, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "boundary": (235, 4),
}


@dataclass(frozen=True)
class Rule:
    value: int      # nm
    name: str       # rule in the SkyWater SKY130 periphery rules
    text: str


def _r(value, name, text):
    return Rule(value, name, text)


# DESIGN RULES used by the generators (nm)
RULES = {
    "poly_width": _r(150, "poly.1a", "poly width"),
    "poly_space": _r(210, "poly.2", "poly spacing"),
    "poly_ext": _r(130, "poly.8", "poly extension beyond diff"),
    "sd_ext": _r(250, "poly.7", "diff extension beyond gate"),
    "diff_width": _r(150, "difftap.1", "diff width"),
    "difftap_space": _r(270, "difftap.3", "diff to tap spacing"),
    "diff_space_hv": _r(300, "difftap.3", "thick-oxide diff spacing (Magic's deck, alldiffmv)"),
    "licon": _r(170, "licon.1", "licon size"),
    "licon_space": _r(170, "licon.2", "licon spacing"),
    "diff_enc_licon": _r(60, "licon.5c", "diff enclosure of licon, along the finger"),
    "diff_enc_licon_end": _r(40, "licon.5a", "diff enclosure of licon at a row end"),
    "tap_enc_licon": _r(120, "licon.7", "tap enclosure of licon"),
    "poly_enc_licon": _r(50, "licon.8", "poly enclosure of licon"),
    "poly_enc_licon_end": _r(80, "licon.8a", "poly enclosure of licon, two opposite sides"),
    "licon_gate_space": _r(55, "licon.11", "licon on diff to gate spacing"),
    "polylicon_diff_space": _r(190, "licon.14", "poly licon to diff spacing"),
    "npc_enc_licon": _r(100, "licon.15", "npc enclosure of poly licon"),
    "li_width": _r(170, "li.1", "li1 width"),
    "li_space": _r(170, "li.3", "li1 spacing"),
    "li_enc_licon": _r(80, "li.5", "li1 enclosure of licon, two adjacent sides"),
    "mcon": _r(170, "ct.1", "mcon size"),
    "mcon_space": _r(190, "ct.2", "mcon spacing"),
    "m1_width": _r(140, "m1.1", "met1 width"),
    "m1_space": _r(140, "m1.2", "met1 spacing"),
    "m1_enc_mcon": _r(30, "m1.4", "met1 enclosure of mcon"),
    "m1_enc_mcon_end": _r(60, "m1.5", "met1 enclosure of mcon, two adjacent sides"),
    "via": _r(150, "via.1a", "via size"),
    "via_space": _r(170, "via.2", "via spacing"),
    "m1_enc_via": _r(55, "via.4a", "met1 enclosure of via"),
    "m1_enc_via_end": _r(85, "via.5a", "met1 enclosure of via, two adjacent sides"),
    "m2_width": _r(140, "m2.1", "met2 width"),
    "m2_space": _r(140, "m2.2", "met2 spacing"),
    "m2_enc_via": _r(55, "m2.4", "met2 enclosure of via"),
    "m2_enc_via_end": _r(85, "m2.5", "met2 enclosure of via, two adjacent sides"),
    "via2": _r(200, "via2.1a", "via2 size"),
    "via2_space": _r(200, "via2.2", "via2 spacing"),
    "m2_enc_via2": _r(40, "via2.4", "met2 enclosure of via2"),
    "m2_enc_via2_end": _r(85, "via2.5", "met2 enclosure of via2, two opposite sides"),
    "m3_width": _r(300, "met3.1", "met3 width"),
    "m3_space": _r(300, "met3.2", "met3 spacing"),
    "m3_enc_via2": _r(65, "met3.4", "met3 enclosure of via2"),
    "implant_enc": _r(125, "nsd.5a", "nsdm or psdm enclosure of diff or tap"),
    "implant_width": _r(380, "nsd.1", "nsdm or psdm width"),
    "implant_space": _r(380, "nsd.2", "nsdm or psdm spacing"),
    "nwell_space": _r(1270, "nwell.2a", "nwell spacing"),
    "hvi_space": _r(700, "hvi.2a", "hvi spacing"),
    "nwell_enc_pdiff": _r(180, "difftap.8", "nwell enclosure of p+ diff"),
    "nwell_enc_ntap": _r(180, "difftap.10", "nwell enclosure of n+ tap"),
    "nwell_width": _r(840, "nwell.1", "nwell width"),
    "lvtn_enc_gate": _r(180, "lvtn.4b", "lvtn enclosure of gate"),
    # the periphery rules name no hvi enclosure of thick-oxide diff; difftap.8's value is kept
    "hvi_enc_diff": _r(180, "difftap.8", "hvi margin around thick-oxide diff and tap"),
    "hvi_width": _r(600, "hvi.1", "hvi width"),
    # Magic's deck grows each tap contact by this much, square, and fails any diffusion left outside
    "latchup_reach": _r(15000, "LU.2", "n+ diffusion to the nearest p+ tap contact, and p+ "
                        "diffusion to the nearest n+ tap contact (LU.3), at most"),
    # the 0.35 um precision resistor: a p- poly body under poly.res, in urpm and psdm
    "res_width": _r(350, "rpm.1b", "precision resistor width of the 0.35 um device (urpm as rpm)"),
    "res_licon_width": _r(190, "licon.1b", "licon width in a precision resistor's head"),
    "res_licon_length": _r(2000, "licon.1c", "licon length in a precision resistor's head"),
    "res_licon_space": _r(510, "licon.2c", "spacing of two slotted licons along their long edges"),
    "poly_res_space": _r(480, "poly.9", "poly resistor to poly, and to diff or tap"),
    "urpm_width": _r(1270, "urpm.1a", "urpm width"),
    "urpm_enc_res": _r(200, "urpm.3", "urpm enclosure of the precision resistor (rpm.3)"),
    "psdm_enc_res": _r(110, "rpm.4", "psdm enclosure of the precision resistor"),
    "npc_enc_res": _r(95, "rpm.5", "npc enclosure of the precision resistor"),
}

GRID_NM = 5          # manufacturing grid
RING_TAP_PITCH = 680  # licon pitch along a ring side, under the 2 um limit


def rule(name):
    return RULES[name].value


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str          # "n" or "p"
    w_min: int             # nm, smallest finger width that the kit models and its rules allow (difftap.2)
    l_min: int             # nm
    markers: tuple         # extra layers over the gates
    thick_oxide: bool
    model: str
    pitch_extra: int = 0   # nm added to the finger pitch
    ring_margin: int = 300 # nm between device layers and the ring

    @property
    def w_min_um(self):
        return self.w_min / 1000

    @property
    def l_min_um(self):
        return self.l_min / 1000

    @property
    def implant(self):
        return "nsdm" if self.polarity == "n" else "psdm"

    @property
    def tap_implant(self):
        return "psdm" if self.polarity == "n" else "nsdm"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 420, 150, (), False,
                        "sky130_fd_pr__nfet_01v8"),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 420, 150, ("lvtn",), False,
                            "sky130_fd_pr__nfet_01v8_lvt"),
    "pfet_01v8": Device("pfet_01v8", "p", 420, 150, (), False,
                        "sky130_fd_pr__pfet_01v8"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 420, 350, ("lvtn",), False,
                            "sky130_fd_pr__pfet_01v8_lvt"),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", 420, 500, ("lvtn", "lvid"), True,
                            "sky130_fd_pr__nfet_03v3_nvt", pitch_extra=0,
                            ring_margin=400),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise ValueError(f"unknown device {name!r}: sky130 devices are "
                         + ", ".join(sorted(DEVICES))) from None


# MOS CAPACITORS (F per um2 of gate), gate against drain, source and bulk joined, |V_GS| = 1.05 V:
# the kit's tt models in an ngspice .ac at 10 kHz on one finger of 5 by 4 um
MOSCAP_AREA = {
    "pfet_01v8_lvt": 7.41e-15,
    "nfet_01v8_lvt": 7.56e-15,
}
MOSCAP_VGS = 1.05


def snap_up(value, grid=GRID_NM):
    return -(-value // grid) * grid


# KIT RESISTOR
# The kit's xhigh_po model: sheet resistance over the body width, the drawn length less a fixed
# offset, and two head resistances (um and ohm, as the model file gives them).
XHIGH_PO_SHEET = 2000.0
XHIGH_PO = {"dl": 0.0592, "dw": 0.056, "dw_slope": 0.0672, "w_ref": 0.69, "head": 188.2, "head_w": 1.41}


def xhigh_po_resistance(length_um, width_um=0.35):
    body_width = width_um - XHIGH_PO["dw"] - XHIGH_PO["dw_slope"] * max(XHIGH_PO["w_ref"] - width_um, 0.0)
    return (XHIGH_PO_SHEET * (length_um - XHIGH_PO["dl"]) / body_width
            + 2 * XHIGH_PO["head"] / (body_width + XHIGH_PO["head_w"]))


# GRIDS
def finger_pitch(dev, length):
    """Gate pitch of a row: L plus a licon and two licon-to-gate spaces."""
    gap = rule("licon") + 2 * rule("licon_gate_space") + dev.pitch_extra
    return snap_up(length + gap)


# placement pitch of primitives in a block (nm, x and y); y is the met2 track pitch, so a
# primitive placed on it keeps its pins on the block's met2 tracks
PLACEMENT_PITCH = (10, 420)

# routing track pitch (nm) of the layers with a fixed pitch; 420 nm on met2 leaves m2.2 between a
# via2's met2 pad and a wire on the next track
TRACK_PITCH = {
    "met2": 420,
    "met3": 700,
}

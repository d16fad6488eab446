"""SKY130 layers and the design-rule values that the drawing code uses."""

DBU = 0.001  # um per database unit
GRID = 0.005  # manufacturing grid, um

# name: (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvid": (81, 60),
    "boundary": (235, 4),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met5.label": (72, 5),
    "nwell.label": (64, 5),
}

# metal stack, bottom up: (metal, via above it)
METALS = ["li1", "met1", "met2", "met3", "met4"]
VIA_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# rule values in um; names follow the periphery rules where one applies
RULES = {
    # diffusion and tap
    "diff.width": 0.15,
    "diff.space": 0.27,
    "diff.space.mv": 0.30,
    "tap.width": 0.15,
    "tap.diff.space": 0.13,        # difftap.7, opposite implants not butting
    "tap.mvdiff.space": 0.37,      # mv n diffusion to p tap
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.pdiff.enclose": 0.18,   # difftap.8
    "nwell.ntap.enclose": 0.18,    # difftap.10
    "nwell.ndiff.space": 0.34,     # difftap.9
    "nwell.ptap.space": 0.13,      # difftap.11
    # implants and threshold adjusts
    "sdm.width": 0.38,
    "sdm.space": 0.38,
    "sdm.diff.enclose": 0.125,
    "sdm.opposite.space": 0.13,
    "lvtn.width": 0.38,
    "lvtn.space": 0.38,
    "lvtn.gate.enclose": 0.18,
    "hvi.width": 0.60,
    "hvi.space": 0.70,
    "hvi.diff.enclose": 0.18,
    "hvntm.width": 0.70,
    "hvntm.space": 0.70,
    "hvntm.diff.enclose": 0.185,
    # poly
    "poly.width": 0.15,
    "poly.width.mv": 0.50,
    "poly.space": 0.21,
    "poly.diff.space": 0.075,      # poly.4
    "poly.tap.space": 0.055,       # poly.5
    "poly.endcap": 0.13,           # poly.8
    "diff.extension": 0.25,        # poly.7
    # local contact
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff.enclose": 0.04,
    "licon.diff.enclose.end": 0.06,
    "licon.tap.enclose.end": 0.12,
    "licon.poly.enclose": 0.05,
    "licon.poly.enclose.end": 0.08,
    "licon.gate.space": 0.055,
    "licon.poly.diff.space": 0.19,  # licon.14
    "npc.licon.enclose": 0.10,
    "npc.width": 0.27,
    "npc.space": 0.27,
    "npc.diffcontact.space": 0.09,
    # li1 and mcon
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.licon.enclose.end": 0.08,
    "li1.area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.mcon.enclose": 0.03,
    "met1.mcon.enclose.end": 0.06,
    # met1 and via
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.space": 0.17,
    "met1.via.enclose": 0.055,
    "met1.via.enclose.end": 0.085,
    "met2.via.enclose": 0.055,
    "met2.via.enclose.end": 0.085,
    # met2 and via2
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.20,
    "via2.space": 0.20,
    "met2.via2.enclose": 0.04,
    "met2.via2.enclose.end": 0.085,
    "met3.via2.enclose": 0.065,
    # met3 and via3
    "met3.width": 0.30,
    "met3.space": 0.30,
    "via3.size": 0.20,
    "via3.space": 0.20,
    "met3.via3.enclose": 0.06,
    "met3.via3.enclose.end": 0.09,
    "met4.via3.enclose": 0.065,
    "met4.width": 0.30,
    "met4.space": 0.30,
    # via4 and met5
    "via4.size": 0.80,
    "via4.space": 0.80,
    "met4.via4.enclose": 0.19,
    "met5.via4.enclose": 0.31,
    "met5.width": 1.60,
    "met5.space": 1.60,
    # MIM capacitor
    "capm.width": 1.0,
    "capm.space": 0.84,
    "met3.capm.enclose": 0.14,
    "capm.via3.enclose": 0.14,
    "capm.met3.space": 1.34,        # unrelated met3 to capm, Magic's capm.11
    "capm.via2.space": 0.10,
}

# kit devices that kirlo draws: model name and the implant stack of its gate region
DEVICES = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt",
        "polarity": "n",
        "layers": ["nsdm", "lvtn"],
        "l_min": 0.35,   # project's rule, the kit allows 0.15
        "l_max": 20.0,
        "w_min": 0.42,   # smallest modelled width
        "thick_oxide": False,
    },
    "pfet_01v8_lvt": {
        "model": "sky130_fd_pr__pfet_01v8_lvt",
        "polarity": "p",
        "layers": ["psdm", "lvtn"],
        "l_min": 0.35,
        "l_max": 20.0,
        "w_min": 0.42,
        "thick_oxide": False,
    },
    "nfet_03v3_nvt": {
        "model": "sky130_fd_pr__nfet_03v3_nvt",
        "polarity": "n",
        "layers": ["nsdm", "lvtn", "hvi", "hvntm", "lvid"],
        "l_min": 0.5,    # the kit models 0.5 to 0.908 um
        "l_max": 0.9,
        "w_min": 0.42,
        "thick_oxide": True,
    },
}


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def dbu(value):
    """Length in um to database units, on the grid."""
    return int(round(snap(value) / DBU))

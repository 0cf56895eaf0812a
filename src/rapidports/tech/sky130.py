"""SKY130 layers and design rules"""

# Every value is in um and carries the rule name of the kit's Magic tech file
# (libs.tech/magic/sky130A.tech) or KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).

NAME = "sky130"
DBU = 0.001
GRID = 0.005  # x.1b

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "boundary": (235, 4),
}

# Text layers that name nets (datatype 5 is the label purpose)
LABELS = {
    "nwell": (64, 5),
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

# Metal stack from the bottom, and the cut that lands on each level from below
METALS = ["li", "met1", "met2", "met3"]
CUTS = {"li": "licon", "met1": "mcon", "met2": "via", "met3": "via2"}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,       # diff and tap width
    "difftap.3": 0.27,       # diff and tap spacing
    "difftap.8": 0.18,       # nwell enclosure of p diffusion
    "difftap.9": 0.34,       # n diffusion to nwell
    "difftap.10": 0.18,      # nwell enclosure of n tap
    "difftap.11": 0.13,      # p tap to nwell
    "nwell.1": 0.84,         # nwell width
    "nwell.2a": 1.27,        # nwell spacing
    # implants
    "nsdm.1": 0.38,          # nsdm spacing
    "nsdm.2": 0.38,          # nsdm width
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,         # implant enclosure of diffusion
    "psd.10b": 0.07011,      # tap implant area (um2)
    # poly
    "poly.1a": 0.15,         # poly width
    "poly.2": 0.21,          # poly spacing
    "poly.4": 0.075,         # poly to diffusion
    "poly.7": 0.25,          # diffusion overhang of gate
    "poly.8": 0.13,          # poly overhang of gate
    # local contact
    "licon.1": 0.17,         # contact size
    "licon.2": 0.17,         # contact spacing
    "licon.5a": 0.04,        # diffusion enclosure of contact
    "licon.5c": 0.06,        # diffusion enclosure of contact in one direction
    "licon.7": 0.12,         # tap enclosure of contact in one direction
    "licon.8": 0.05,         # poly enclosure of poly contact
    "licon.8a": 0.08,        # poly enclosure of poly contact in one direction
    "licon.9": 0.235,        # poly contact to p diffusion (with psdm.5a)
    "licon.11": 0.055,       # diffusion contact to gate
    "licon.14": 0.19,        # poly contact to diffusion
    "licon.15": 0.1,         # npc enclosure of poly contact
    "npc.1": 0.27,           # npc width
    "npc.2": 0.27,           # npc spacing
    "licon.4": 0.09,         # diffusion contact to npc
    # li1
    "li.1": 0.17,            # width
    "li.3": 0.17,            # spacing
    "li.5": 0.08,            # enclosure of licon in one direction
    "li.6": 0.0561,          # area (um2)
    # mcon and met1
    "ct.1": 0.17,            # mcon size
    "ct.2": 0.19,            # mcon spacing
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,            # met1 enclosure of mcon
    "m1.5": 0.06,            # met1 enclosure of mcon in one direction
    "m1.6": 0.083,           # met1 area (um2)
    # via and met2
    "via.1a": 0.15,          # via size
    "via.2": 0.17,           # via spacing
    "via.4a": 0.055,         # met1 enclosure of via
    "via.5a": 0.085,         # met1 enclosure of via in one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,           # met2 enclosure of via
    "m2.5": 0.085,           # met2 enclosure of via in one direction
    "m2.6": 0.0676,          # met2 area (um2)
    # via2 and met3
    "via2.1a": 0.2,          # via2 size
    "via2.2": 0.2,           # via2 spacing
    "via2.4": 0.04,          # met2 enclosure of via2
    "via2.5": 0.085,         # met2 enclosure of via2 in one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,           # met3 enclosure of via2
    "m3.6": 0.24,            # met3 area (um2)
    # latch-up
    "LU.2": 15.0,            # n diffusion to p tap
    "LU.3": 15.0,            # p diffusion to n tap
}

# Model limits of sky130_fd_pr__nfet_01v8 and __pfet_01v8 (per finger)
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 0.42, "min_l": 0.15},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "min_w": 0.42, "min_l": 0.15},
}

# Least width and area of each metal
METAL_RULES = {
    "li": {"width": "li.1", "space": "li.3", "area": "li.6"},
    "met1": {"width": "m1.1", "space": "m1.2", "area": "m1.6"},
    "met2": {"width": "m2.1", "space": "m2.2", "area": "m2.6"},
    "met3": {"width": "m3.1", "space": "m3.2", "area": "m3.6"},
}


def rule(name):
    return RULES[name]

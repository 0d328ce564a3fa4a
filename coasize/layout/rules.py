LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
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
    "met4": (71, 20),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# um, named as the kit's KLayout deck and Magic tech file name them
RULES = {
    "difftap.1": 0.15,   # diff and tap width
    "difftap.3": 0.27,   # diff and tap spacing
    "difftap.8": 0.18,   # nwell enclosure of p-diffusion
    "difftap.9": 0.34,   # n-diffusion to nwell spacing
    "difftap.10": 0.18,  # nwell enclosure of n-tap
    "nwell.1": 0.84,     # nwell width
    "poly.1a": 0.15,     # poly width
    "poly.2": 0.21,      # poly spacing
    "poly.4": 0.075,     # poly to diffusion spacing
    "poly.7": 0.25,      # diffusion past the gate
    "poly.8": 0.13,      # poly endcap past diffusion
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diffusion enclosure of licon
    "licon.5c": 0.06,    # the same, in one direction
    "licon.7": 0.12,     # tap enclosure of licon in one direction
    "licon.8": 0.05,     # poly enclosure of poly licon
    "licon.8a": 0.08,    # the same, in one direction
    "licon.9": 0.235,    # poly licon to p-diffusion (licon.9 with psdm.5a, Magic)
    "licon.11": 0.055,   # diffusion licon to gate
    "licon.14": 0.19,    # poly licon to diffusion
    "licon.15": 0.10,    # npc enclosure of poly licon
    "licon.4": 0.09,     # diffusion licon to npc
    "li.1": 0.17,        # li width
    "li.3": 0.17,        # li spacing
    "li.5": 0.08,        # li enclosure of licon in one direction
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    "m1.1": 0.14,        # met1 width
    "m1.2": 0.14,        # met1 spacing
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # the same, in one direction
    "via.1a": 0.15,      # via size
    "via.2": 0.17,       # via spacing
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # the same, in one direction
    "m2.1": 0.14,        # met2 width
    "m2.2": 0.14,        # met2 spacing
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,       # the same, in one direction
    "via2.1a": 0.2,      # via2 size
    "via2.2": 0.2,       # via2 spacing
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.5": 0.085,     # the same, on one of each two adjacent edges
    "m3.1": 0.3,         # met3 width
    "m3.2": 0.3,         # met3 spacing
    "m3.4": 0.065,       # met3 enclosure of via2
    "nsd.5a": 0.125,     # implant enclosure of diffusion
    "npc.1": 0.27,       # npc width
    "lvtn.1a": 0.38,     # lvtn width
    "lvtn.2": 0.38,      # lvtn spacing
    "lvtn.3a": 0.36,     # lvtn to a regular FET across
    "lvtn.3b": 0.415,    # lvtn to a regular FET along source and drain
    "lvtn.4b": 0.18,     # lvtn enclosure of its gate
    "lu.2": 15.0,        # n-diffusion to the centre of a p-tap contact (Magic's full rules)
    "lu.3": 15.0,        # p-diffusion to the centre of an n-tap contact (Magic's full rules)
}

GRID = 0.005

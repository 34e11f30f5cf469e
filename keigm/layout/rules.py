from .geometry import units

# CELL RULES
ROW_GAP = units(0.6)  # between neighbours in a row
GROUP_GAP = units(2.0)  # between device groups
CHANNEL_MARGIN = units(0.5)  # device outline to the nearest track
TRACK_PITCH = units(0.7)
TRACK_WIDTH = units(0.4)
TRACK_OVERHANG = units(0.3)
TRACK_GAP = units(0.4)  # between two spans on one track
RAIL_WIDTH = units(2.0)
RAIL_OVERLAP = units(0.15)  # rail edge past the ring centre line
RAIL_PAST = units(0.3)  # rail end past the substrate ring
RING_VIA_INSET = units(0.3)
TAP_STEP = units(0.7)
STRAP_WIDTH = units(0.6)  # metal2 between two rails of one net, at both ends
SPINE_STEP = units(0.05)

# wells and rings
WELL_CLEARANCE = units(1.0)  # NMOS outline to the ring n-well; native MV diffusion needs 0.825 (hvi.5)
DNW_RING_INSIDE = units(1.03)  # n-well ring inside the deep n-well edge, as sky130::deep_nwell_draw
DNW_RING_OUTSIDE = units(0.4)
DNW_TAP_OFFSET = units(0.03)  # ring tap centre line outside the deep n-well edge
RING_CLEARANCE = units(0.3)  # n-well to the substrate ring tap
RING_HALF = units(0.085)  # half the tap and li width of a helper ring
RING_CONTACT_INSET = units(0.3)
MCON_WIDTH = units(0.17)
MCON_END = units(0.06)  # metal1 past the end of an mcon row (m1.5)
RING_METAL1 = units(0.23)

# via stacks, in Magic's contact sizes
VIA1 = units(0.26)
METAL1_PAD = units(0.32)  # via1 with its one-direction overlap
VIA2 = units(0.28)
VIA3 = units(0.32)
METAL2_WIDTH = units(0.28)
METAL2_PAD = units(0.46)
METAL3_PAD_WIDTH = units(0.34)
METAL3_PAD_HEIGHT = units(0.72)
METAL4_WIDTH = units(0.34)
STUB_END = units(0.2)  # stub past the via centre at either end

SPACING = {"metal2": units(0.14), "metal3": units(0.3), "metal4": units(0.3)}
# MiM bottom plate to any other metal3 (capm.2b); the cap sits 0.2 um inside it and wants 1.34 um (capm.11)
MIM_SPACING = units(1.2)
VIA_METALS = {"via1": ("metal2",), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
SPINE_REACH = METAL4_WIDTH + SPACING["metal4"]
# centre to centre of two stubs from one row into its channel: metal2 from a standing row, metal4 from a hung one
STUB_PITCH = {"up": METAL2_WIDTH + SPACING["metal2"], "down": SPINE_REACH}

RING_SHARING = ("nmos", "pmos")  # native markers need 0.7 um between devices (hvntm.2)

import math

# Sizes in um from the SKY130 periphery rules, named by rule. Where we draw
# above a minimum the minimum is given in the comment.

GRID = 0.005

# contacts and cuts
LICON = 0.17                      # licon.1
LICON_SPACE = 0.17                # licon.2
LICON_DIFF_ENCLOSURE = 0.06       # licon.5a is 0.04, licon.5c 0.06 one way
LICON_GATE_SPACE = 0.06           # licon.11, 0.055
LICON_TAP_ENCLOSURE = 0.12        # licon.7, one way
LICON_POLY_ENCLOSURE = 0.05       # licon.8
LICON_POLY_ENCLOSURE_END = 0.08   # licon.8a
POLY_CONTACT_DIFF_SPACE = 0.30    # licon.14 is 0.19, 0.235 to p-diffusion
NPC_ENCLOSURE = 0.10              # licon.15
MCON = 0.17                       # ct.1
MCON_SPACE = 0.19                 # ct.2
VIA = 0.15                        # via.1a
VIA_SPACE = 0.17                  # via.2

# layers
DIFF_EXTENSION = 0.29             # poly.7 is 0.25, drawn to fit a contact
POLY_ENDCAP = 0.13                # poly.8
POLY_SPACE = 0.21                 # poly.2
LI_WIDTH = 0.17                   # li.1
LI_SPACE = 0.17                   # li.3
LI_ENCLOSURE_END = 0.08           # li.5
LI_MIN_LENGTH = 0.34              # li.6, area 0.0561 at 0.17 width
MET1_WIDTH = 0.14                 # m1.1
MET1_SPACE = 0.14                 # m1.2
MET1_MCON_ENCLOSURE = 0.03        # m1.4
MET1_MCON_ENCLOSURE_END = 0.06    # m1.5
MET1_VIA_ENCLOSURE = 0.055        # via.4a
MET1_VIA_ENCLOSURE_END = 0.085    # via.5a
MET1_MIN_AREA = 0.083             # m1.6
MET2_VIA_ENCLOSURE = 0.055        # m2.4
MET2_VIA_ENCLOSURE_END = 0.085    # m2.5
IMPLANT_ENCLOSURE = 0.125         # nsd.5a, psd.5a
NWELL_ENCLOSURE = 0.18            # diff/tap.8, diff/tap.10
NWELL_NDIFF_SPACE = 0.34          # diff/tap.9
LVTN_ENCLOSURE = 0.18             # lvtn.4b

# precision poly resistor
XPOLY_WIDTH = 0.35                # rpm.1b, the 0p35 device
XPOLY_CONTACT_WIDTH = 0.19        # licon.1b
XPOLY_CONTACT_LENGTH = 2.0        # licon.1c
XPOLY_CONTACT_SPACE = 0.51        # licon.2c, slots side by side
XPOLY_CONTACT_ENCLOSURE = 0.08    # licon.8a, kept on every side of the slot
XPOLY_SPACE = 0.21                # poly.2 between precision resistors
POLY_RESISTOR_TAP_SPACE = 0.48    # poly.9
URPM_WIDTH = 1.27                 # urpm.1a
URPM_ENCLOSURE = 0.20             # rpm.3
PSDM_RESISTOR_ENCLOSURE = 0.11    # rpm.4
NPC_RESISTOR_ENCLOSURE = 0.095    # rpm.5, and at most that by npc.5
IMPLANT_SPACE = 0.38              # psd.2

# upper metals and the MIM capacitor
VIA2 = 0.20                       # via2.1a
VIA3 = 0.20                       # via3.1
VIA3_SPACE = 0.20                 # via3.2
MET2_WIDTH = 0.14                 # m2.1
MET2_MIN_AREA = 0.0676            # m2.6
MET3_WIDTH = 0.30                 # m3.1
MET3_SPACE = 0.30                 # m3.2
MET4_WIDTH = 0.30                 # m4.1
MET4_SPACE = 0.30                 # m4.2
MET4_VIA3_ENCLOSURE = 0.065       # m4.3
MET4_WIDE_SPACE = 0.40            # m4.5a, m4.5b near metal 4 over 3 um wide
CAPM_WIDTH = 1.0                  # capm.1
CAPM_SPACE = 0.84                 # capm.2a
CAPM_MET3_ENCLOSURE = 0.14        # capm.3
CAPM_VIA3_ENCLOSURE = 0.14        # capm.4

# guard rings
RING_WIDTH = 0.41                 # licon.7, 0.12 of tap around the corner contacts
RING_CLEARANCE = 0.3              # difftap.3 0.27 to a diffusion edge that has no implant margin


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=GRID):
    return round(math.floor(value / grid + 1e-6) * grid, 6)


def snap_up(value, grid=GRID):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def fit(length, size, space):
    """How many cuts of size and space fit in length."""
    return int(math.floor((length + space) / (size + space) + 1e-6))


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6

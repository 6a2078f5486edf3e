"""SKY130 layer numbers and the periphery rule values that the generator draws to."""

# GDS layer, datatype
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
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Every length below is in nm, on the 5 nm manufacturing grid.
GRID = 5

# poly
POLY_WIDTH = 150              # poly.1a
POLY_SPACE = 210              # poly.2
POLY_ENDCAP = 130             # poly.8, gate extension past diff
POLY_DIFF_SPACE = 75          # poly.4

# diffusion and tap
DIFF_SPACE = 270              # difftap.3
GATE_WIDTH = 420              # difftap.2, diffusion across a gate
SD_EXTENSION = 250            # poly.7, diff past the outer gate
IMPLANT_ENCLOSE = 125         # nsd.5a / psd.5a
LVTN_ENCLOSE_GATE = 180       # lvtn.4b

# local interconnect contact
LICON = 170                   # licon.1
LICON_SPACE = 170             # licon.2
LICON_GATE_SPACE = 55         # licon.11
LICON_DIFF_ENCLOSE = 40       # licon.5a
LICON_DIFF_ENCLOSE_END = 60   # licon.5c, on one pair of sides
LICON_TAP_ENCLOSE_END = 120   # licon.7
POLY_LICON_ENCLOSE = 50       # poly.10 / licon.8
POLY_LICON_ENCLOSE_END = 80   # licon.8a
POLY_LICON_DIFF_SPACE = {"n": 190, "p": 235}   # licon.14 and licon.15 with psdm
NPC_LICON_ENCLOSE = 100       # licon.13 (npc over poly contact)
NPC_DIFF_LICON_SPACE = 90     # licon.13a

# li1 and mcon
LI_WIDTH = 170                # li.1
LI_SPACE = 170                # li.3
LI_LICON_ENCLOSE_END = 80     # li.5
MCON = 170                    # ct.1
MCON_SPACE = 190              # ct.2

# met1 and via
MET1_WIDTH = 140              # m1.1
MET1_SPACE = 140              # m1.2
MET1_MCON_ENCLOSE = 30        # m1.4
MET1_MCON_ENCLOSE_END = 60    # m1.5
MET1_AREA = 83000             # m1.6, nm2
VIA = 150                     # via.1a
VIA_SPACE = 170               # via.2
MET1_VIA_ENCLOSE = 55         # via.4a
MET1_VIA_ENCLOSE_END = 85     # via.5a
MET2_WIDTH = 140              # m2.1
MET2_SPACE = 140              # m2.2
MET2_VIA_ENCLOSE = 55         # m2.4
MET2_VIA_ENCLOSE_END = 85     # m2.5

# via2, met3, via3 and met4
VIA2 = 200                    # via2.1a
VIA2_SPACE = 200              # via2.2
MET2_VIA2_ENCLOSE = 85        # via2.4, drawn at the adjacent-edge value on every side
MET3_VIA2_ENCLOSE = 85        # m3.4 and via2.5
MET3_WIDTH = 300              # m3.1
MET3_SPACE = 300              # m3.2
VIA3 = 200                    # via3.1
VIA3_SPACE = 200              # via3.2
MET3_VIA3_ENCLOSE = 90        # via3.4 and via3.5
MET4_VIA3_ENCLOSE = 65        # m4.3
MET4_WIDTH = 300              # m4.1
MET4_SPACE = 300              # m4.2

# MIM capacitor (cap_mim_m3_1)
CAPM_WIDTH = 1000             # capm.1
MET3_CAPM_ENCLOSE = 140       # capm.3
CAPM_VIA3_ENCLOSE = 140       # capm.4
CAPM_VIA_SPACE = 140          # capm.5 for via3, capm.8 for via2
CAPM_SPACE = 1480             # capm.2b: bottom plates 1.2 um apart, each 0.14 um past its capm
CAPM_MET3_SPACE = 1340        # capm.11 as Magic checks it, from capm to unrelated met3

# smallest drawn device of each model, W and L per finger
DEVICE_LIMITS = {
    "nfet_01v8": {"type": "n", "w_min": 420, "l_min": 150},
    "nfet_01v8_lvt": {"type": "n", "w_min": 420, "l_min": 150},
    "pfet_01v8": {"type": "p", "w_min": 420, "l_min": 150},
}



def snap(value_nm):
    """Round up to the manufacturing grid."""
    return -(-int(round(value_nm)) // GRID) * GRID

# SG13G2 layers and layout rules

# Values are in um, with the rule names of the kit's KLayout deck beside them.

GRID = 0.005                      # OffGrid, every shape edge

# GDS layer map (tech/sg13g2.map, sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}

# Datatypes of a metal's pin shapes and net labels
PIN = 2                           # Pin.* checks that drawn metal covers it
LABEL = 25                        # MetalN.text, read by the LVS decks and Magic

# Metals and the vias above them, by number
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
VIAS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}

# Activ
ACTIV_WIDTH = 0.15                # Act.a
ACTIV_SPACE = 0.21                # Act.b

# ThickGateOx
TGO_ACTIV_ENCLOSURE = 0.27        # TGO.a
TGO_ACTIV_SPACE = 0.27            # TGO.b, to Activ outside the oxide
TGO_GATE_ENCLOSURE = 0.34         # TGO.c
TGO_SPACE = 0.86                  # TGO.e, closer regions must be merged
TGO_WIDTH = 0.86                  # TGO.f

# GatPoly
GATE_LENGTH = 0.13                # Gat.a
GATE_LENGTH_NMOS_HV = 0.45        # Gat.a3
GATE_LENGTH_PMOS_HV = 0.40        # Gat.a4
POLY_SPACE = 0.18                 # Gat.b
POLY_ENDCAP = 0.18                # Gat.c
POLY_ACTIV_SPACE = 0.07           # Gat.d
POLY_AREA = 0.09                  # Gat.e

# Fingers
FINGER_WIDTH = 0.15               # Act.a
FINGER_WIDTH_HV = 0.30            # Wmin of nmosHV and pmosHV
FINGER_FINE_WIDTH = 0.30          # narrower fingers off a 10 nm grid get no contacts from the PCell
FINGER_FINE_GRID = 0.01

# Cont
CONT_SIZE = 0.16                  # Cnt.a
CONT_SPACE = 0.18                 # Cnt.b
CONT_ACTIV_ENCLOSURE = 0.07       # Cnt.c
CONT_POLY_ENCLOSURE = 0.07        # Cnt.d
CONT_POLY_ACTIV_SPACE = 0.14      # Cnt.e
CONT_ACTIV_POLY_SPACE = 0.11      # Cnt.f
CONT_PSD_ENCLOSURE = 0.09         # Cnt.g2

# pSD
PSD_WIDTH = 0.31                  # pSD.a
PSD_TIE_ENCLOSURE = 0.03          # pSD.c1, P+ Activ in PWell
PSD_NACTIV_SPACE = 0.18           # pSD.d
PSD_NACTIV_WELL_SPACE = 0.03      # pSD.d1, N+ Activ in NWell
PSD_NGATE_SPACE_HV = 0.40         # pSD.j1

# NWell
NWELL_WIDTH = 0.62                # NW.a
NWELL_SPACE = 0.62                # NW.b, same net
NWELL_PWELL_WIDTH = 1.80          # NW.b1, between NWells of different nets
NWELL_PACTIV_ENCLOSURE_HV = 0.62  # NW.c1
NWELL_NACTIV_SPACE_HV = 0.62      # NW.d1
NWELL_TIE_ENCLOSURE = 0.24        # NW.e
NWELL_PTAP_SPACE = 0.24           # NW.f
NWELL_PTAP_SPACE_HV = 0.62        # NW.f1, tie inside ThickGateOx

# Latch-up
LATCHUP_TIE_DISTANCE = 20.0       # LU.a, LU.b
LATCHUP_TIE_CONT_EXTENSION = 6.0  # LU.d, LU.d1

# Metal1
METAL1_WIDTH = 0.16               # M1.a
METAL1_SPACE = 0.18               # M1.b
METAL1_CONT_ENCLOSURE = 0.0       # M1.c
METAL1_CONT_ENDCAP = 0.05         # M1.c1
METAL1_AREA = 0.09                # M1.d
METAL1_WIDE_SPACE = 0.22          # M1.e, wider than 0.3 and run over 1.0

# Metal2 to Metal5
METALN_WIDTH = 0.20               # Mn.a
METALN_SPACE = 0.21               # Mn.b
METALN_AREA = 0.144               # Mn.d
METALN_WIDE_SPACE = 0.24          # Mn.e, wider than 0.39 and run over 1.0

# Via1 to Via4
VIA_SIZE = 0.19                   # V1.a, Vn.a
VIA_SPACE = 0.22                  # V1.b, Vn.b
VIA_ARRAY_SPACE = 0.29            # V1.b1, Vn.b1, arrays over 3 x 3
VIA_METAL1_ENCLOSURE = 0.01       # V1.c
VIA_METALN_ENCLOSURE = 0.005      # Vn.c, Mn.c
VIA_ENDCAP = 0.05                 # V1.c1, Vn.c1, Mn.c1

# Substrate and well ties
RING_WIDTH = 0.30                 # Cont with Cnt.c on both sides
TAP_SIZE = 0.78                   # ptap1 and ntap1 side; smaller ntap1 fail NBL.a, M1.d and Act.d

# rppd
RPPD_WIDTH = 0.50                 # Rppd.a
RPPD_BEND_SPACE = 0.40            # an even b with ps from here up draws a broken PCell

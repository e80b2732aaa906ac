"""SG13G2 layers and layout rules used by the library, in um unless named otherwise."""

# GDS layer and datatype (SG13G2 layer table, sg13g2.map)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "Substrate": (40, 0),
    "Substrate.text": (40, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 0),
}

DBU = 0.001

# Layout rules (SG13G2 Layout Rules, section in brackets)
ACTIV_SPACE = 0.21                 # Act.b (5.5)
POLY_WIDTH = 0.13                  # Gat.a (5.8)
POLY_SPACE = 0.18                  # Gat.b (5.8)
POLY_TO_ACTIV = 0.07               # Gat.d (5.8)

CONT_SIZE = 0.16                   # Cnt.a (5.14)
CONT_SPACE = 0.18                  # Cnt.b (5.14)
ACTIV_OVER_CONT = 0.07             # Cnt.c (5.14)
POLY_OVER_CONT = 0.07              # Cnt.d (5.14)

M1_SPACE = 0.18                    # M1.b (5.16)
M1_ENDCAP_CONT = 0.05              # M1.c1 (5.16)
M1_WIDE_SPACE = 0.22               # M1.e (5.16), beside lines wider than 0.3

MN_OVER_VIA = 0.005                # Mn.c (5.17)
MN_ENDCAP_VIA = 0.05               # Mn.c1 (5.17)

VIA_SIZE = 0.19                    # V1.a, Vn.a (5.19, 5.20)
VIA_SPACE = 0.22                   # V1.b, Vn.b (5.19, 5.20)
M1_OVER_VIA1 = 0.01                # V1.c (5.19)
M1_ENDCAP_VIA1 = 0.05              # V1.c1 (5.19)

NWELL_OVER_PACTIV = 0.31           # NW.c (5.1)
NWELL_TO_NACTIV = 0.31             # NW.d (5.1)
NWELL_OVER_NTIE = 0.24             # NW.e (5.1)

PSD_OVER_PACTIV_NWELL = 0.18       # pSD.c (5.10)
PSD_OVER_PACTIV = 0.03             # pSD.c1 (5.10)
PSD_TO_NACTIV = 0.18               # pSD.d (5.10)
PSD_TO_NACTIV_NWELL = 0.03         # pSD.d1 (5.10)



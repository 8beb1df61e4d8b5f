"""SG13G2 layers and rules"""

# Layer numbers are those of the kit's sg13g2.lyp. Each entry is (layer, datatype).
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "HeatTrans": (51, 0),
    "HeatRes": (52, 0),
    "TEXT": (63, 0),
    "Recog": (99, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}

# Metal layers that carry nets, with their label and pin datatypes
METALS = {
    "m1": ("Metal1", "Metal1.pin", "Metal1.text"),
    "m2": ("Metal2", "Metal2.pin", "Metal2.text"),
    "m3": ("Metal3", "Metal3.pin", "Metal3.text"),
}

# Rule values in um, keyed by their names in the SG13G2 layout rules
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.f": 0.11,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "pSD.a": 0.31,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
}

# Manufacturing grid in um
GRID = 0.005
DBU = 0.001

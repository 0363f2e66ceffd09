"""IHP SG13G2 layers, device names and drawing rules"""

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# layer numbers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
    "PWell.block": (46, 21),
}

# layers that Murqo never draws but its own rules read, as the kit's deck derives the wells from them
RULE_LAYERS = {
    "NWell": (31, 0),
    "nSD.block": (7, 21),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# device models and their PCells
NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
RPPD_MODEL = "rppd"
CMIM_MODEL = "cap_cmim"
PCELLS = {NMOS_MODEL: "nmos", PMOS_MODEL: "pmos", RPPD_MODEL: "rppd", CMIM_MODEL: "cmim", "ptap1": "ptap1", "via_stack": "via_stack"}

# sizes that the PCells and the models cover, in um
NMOS_L = (0.13, 10.0)
NMOS_FINGER_W = (0.15, 10.0)
NMOS_FINGERS = (1, 100)
NMOS_CONTACTED_FINGER_W = 0.3
RPPD_W = (0.5, 1000.0)
RPPD_L = (0.5, 1000.0)
RPPD_PS = (0.18, 9.99)
RPPD_BENDS = (0, 100)
RPPD_EVEN_BEND_PS = 0.4
CMIM_SIDE = (1.14, 1000.0)
CMIM_MAX_F = 8e-12

# passive models at the typical corner
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_CONTACT = 35e-6 * 1e6      # ohm um, for each of the two heads
RPPD_WIDTH_GROWTH = 0.006
RPPD_KAPPA = 1.85
RPPD_TC1 = 170e-6
RPPD_CONTACT_TC1 = -950e-6
CMIM_AREA = {"typ": 1.5e-15, "bcs": 1.35e-15, "wcs": 1.65e-15}   # F/um2
CMIM_PERIMETER = 40e-18                                           # F/um
# Metal5 to substrate, from the defaultareacap and defaultperimeter of the kit's Magic extraction rules
METAL5_SUBSTRATE_AREA = 7.136e-18                                 # F/um2
METAL5_SUBSTRATE_PERIMETER = 27.527e-18                           # F/um

# mismatch: the sigma of one device in % times the root of its area in um
RPPD_MISMATCH = 1.40    # measured by murqo mismatch (doc/results/rppd_mismatch.csv) at 4 x 1.68 and 8 x 3.36 um
CMIM_MISMATCH = 1.0     # cap_carea_mm of the kit's capacitors_mod_mismatch.lib: 1 % at 1 um2, over the root of the area

# sg13_lv_nmos drain or source at 0 V with the device off, from the characterisation table at tt and 27 C
NMOS_JUNCTION_F_PER_UM = 0.65e-15

# rules that Murqo draws to, in um
RULES = {
    "Cont.size": 0.16,
    "Cont.space": 0.18,
    "Cont.in_activ": 0.07,
    "Cont.in_poly": 0.07,
    "Cont.to_gate": 0.11,
    "GatPoly.width": 0.13,
    "GatPoly.space": 0.18,
    "GatPoly.over_activ": 0.18,
    "GatPoly.to_activ": 0.07,
    "Activ.width": 0.15,
    "Activ.space": 0.21,
    "Metal1.width": 0.16,
    "Metal1.space": 0.18,
    "Metal1.over_cont": 0.05,
    "Metal1.wide_space": 0.22,
    "Metaln.width": 0.2,
    "Metaln.space": 0.21,
    "Metaln.wide_space": 0.24,
    "Via.size": 0.19,
    "Via.space": 0.22,
    "Via.array_space": 0.29,
    "Via.in_metal": 0.01,
    "Via.in_metal_end": 0.05,
    "TopVia1.size": 0.42,
    "TopVia1.space": 0.42,
    "TopVia1.in_metal5": 0.1,
    "TopVia1.in_topmetal1": 0.42,
    "TopMetal1.width": 1.64,
    "TopMetal1.space": 1.64,
    "MIM.space": 0.6,
    "MIM.in_metal5": 0.6,
    "Vmim.size": 0.42,
    "Vmim.space": 0.52,
    "Vmim.in_mim": 0.36,
    "pSD.over_activ": 0.03,
    "latchup.tie_distance": 20.0,
}

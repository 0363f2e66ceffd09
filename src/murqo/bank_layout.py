"""Layout of the capacitor bank"""


def draw(drawing, bank, subcell=None):
    raise NotImplementedError("the cap_bank layout is not drawn yet")

"""Layout of the QRXO"""


def draw(drawing, qrxo, subcell):
    raise NotImplementedError("the qrxo layout is not drawn yet")

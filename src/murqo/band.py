"""Band plan of the QRXO: fixed timing capacitor and bank units"""

from murqo.blocks import CapBank
from murqo.devices import CapCmim, DeviceError, Nmos, Rppd
from murqo.sizing import SizingError


def size_bank(spec):
    """The cap_bank from the specification's unit sides, its switches scaled with each unit's capacitance."""
    choices = spec.bank
    fine = CapCmim("fine", choices.fine_side_um, choices.fine_side_um)
    band = CapCmim("band", choices.band_side_um, choices.band_side_um)
    ratio = band.capacitance() / fine.capacitance()
    finger = choices.unit_finger_um
    fine_fingers = max(1, round(choices.fine_switch_um / finger))
    band_fingers = max(1, round(fine_fingers * ratio))
    try:
        return CapBank(fine=fine,
                       fine_switch=Nmos("fine_switch", round(fine_fingers * finger, 3), choices.unit_l_um, fine_fingers),
                       band=band,
                       band_switch=Nmos("band_switch", round(band_fingers * finger, 3), choices.unit_l_um, band_fingers),
                       bias=Rppd("bias", choices.bias_w_um, choices.bias_l_um))
    except DeviceError as error:
        raise SizingError(f"cap_bank: {error}") from None

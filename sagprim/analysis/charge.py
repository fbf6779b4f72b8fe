import math


def switch_charge(cox, overlap, length_offset, width, length, node, vdd, vth, beta, held, edge):
    """Charge the main NMOS leaves on the held node as PHI1 falls (negative: electrons).

    Channel charge splits by the Sheu-Hu slope model between the held capacitor and a source on
    the other side; the overlap adds its share after the channel has gone.
    """
    drive = vdd - node - vth
    if drive <= 0:
        return 0.0
    channel = cox * width * (length - length_offset)
    ovl = overlap * width
    slope = vdd / edge
    argument = math.sqrt(beta / (2 * slope * held)) * drive
    spread = math.sqrt(math.pi * slope * held / (2 * beta))
    during = -(ovl + channel / 2) * spread * math.erf(argument)
    after = -ovl * (node + vth)
    return during + after


def dummy_charge(cox, overlap, length_offset, width, length, node, vdd, vth):
    """Charge the dummy draws from the held node as its gate rises (positive)."""
    drive = max(0.0, vdd - node - vth)
    return cox * width * (length - length_offset) * drive + 2 * overlap * width * vdd

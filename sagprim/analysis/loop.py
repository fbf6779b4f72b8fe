import math

import numpy

SCALE = 1e9  # rad/s, frequency unit of the loop polynomials


class LoopError(RuntimeError):
    pass


def parallel(*values):
    return 1 / sum(1 / value for value in values)



def loop(gm1, gm6, c1, x1_cap, ci, co, input_cap, load, rz, g1, g2):
    """Gain-of-beta loop of the half circuit, from its two node equations."""
    beta = co / (ci + co + input_cap)
    c_load = load + co * (ci + input_cap) / (ci + co + input_cap)
    # polynomials in u = s / SCALE, so the coefficients stay near one
    a = numpy.poly1d([rz * c1 * SCALE, 1.0])
    miller = numpy.poly1d([c1 * SCALE, 0.0])
    numerator = gm1 * (gm6 * a - miller) * a
    denominator = ((a * numpy.poly1d([x1_cap * SCALE, gm1 / g1]) + miller)
                   * (a * numpy.poly1d([c_load * SCALE, gm6 / g2]) + miller) + miller * (gm6 * a - miller))

    def loop_gain(omega):
        u = 1j * omega / SCALE
        return beta * numerator(u) / denominator(u)

    # crossover: first fall below one, on a log grid from far below the dominant pole
    omegas = numpy.logspace(0, 13, 13 * 400 + 1)
    gains = beta * numerator(1j * omegas / SCALE) / denominator(1j * omegas / SCALE)
    if abs(gains[0]) <= 1:
        raise LoopError(f"loop gain {abs(gains[0]):.3g} at 1 rad/s does not exceed one")
    below = numpy.nonzero(numpy.abs(gains) < 1)[0]
    if not below.size:
        raise LoopError("the loop gain never falls below one")
    index = below[0]
    low, high = math.log(omegas[index - 1]), math.log(omegas[index])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(loop_gain(math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    crossover = math.exp(0.5 * (low + high))
    # the phase is followed from DC, so a loop past -180 degrees reads a negative margin
    phases = numpy.unwrap(numpy.angle(numpy.append(gains[:index], loop_gain(crossover))))
    margin = 180 + math.degrees(phases[-1])

    # closed loop: poles and the linear step error
    closed = denominator + beta * numerator
    poles = closed.roots * SCALE
    p2 = gm6 * c1 / (x1_cap * c_load + c1 * (x1_cap + c_load))
    zero = 1 / (c1 * (rz - 1 / gm6)) if abs(rz - 1 / gm6) > 1e-12 else math.inf
    return dict(beta=beta, load=c_load, p2=p2, zero=zero, crossover=crossover, pm_deg=margin,
                poles=poles, closed_bandwidth=float(min(abs(poles))), beta_ugf=beta * gm1 / c1,
                numerator=numerator, denominator=closed, gain=g1 * g2,
                p2_mhz=p2 / (2 * math.pi) / 1e6, zero_mhz=zero / (2 * math.pi) / 1e6,
                crossover_mhz=crossover / (2 * math.pi) / 1e6)


def linear_settling(loop_result, error):
    """Time for the closed loop's step error to fall from one to error and stay there."""
    numerator, closed = loop_result["numerator"], loop_result["denominator"]
    final = float(numerator(0.0) / closed(0.0))
    # E(u) = (final closed(u) - numerator(u)) / (final u closed(u)); its poles are the loop's
    top = final * closed - numerator
    bottom = final * numpy.poly1d([1.0, 0.0]) * closed
    slope = bottom.deriv()
    poles = closed.roots
    if numpy.any(poles.real >= 0):
        return math.inf
    residues = top(poles) / slope(poles)
    horizon = 60 / float(min(abs(poles)))
    times = numpy.linspace(0, horizon, 60001)
    response = numpy.real(numpy.exp(numpy.outer(times, poles)) @ residues)
    outside = numpy.nonzero(numpy.abs(response) > error)[0]
    if not outside.size:
        return 0.0
    if outside[-1] == len(times) - 1:
        raise LoopError("the step error has not settled inside the horizon")
    return float(times[outside[-1] + 1]) / SCALE

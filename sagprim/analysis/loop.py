import math

import numpy

SCALE = 1e9  # rad/s, frequency unit of the loop polynomials


class LoopError(RuntimeError):
    pass


def parallel(*values):
    return 1 / sum(1 / value for value in values)



def crossing(loop_gain, start=1.0):
    """Crossover in rad/s and phase margin in degrees of a loop gain, a function of omega that takes arrays.

    The phase at start, in rad/s, is taken in (-180, 180] and followed from there.
    """
    # crossover: first fall below one, on a log grid from far below the dominant pole
    first = math.log10(start)
    omegas = numpy.logspace(first, 13, round((13 - first) * 400) + 1)
    gains = loop_gain(omegas)
    if abs(gains[0]) <= 1:
        raise LoopError(f"loop gain {abs(gains[0]):.3g} at {start:.3g} rad/s does not exceed one")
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
    return crossover, 180 + math.degrees(phases[-1])


def booster_loop(gm_in, gain, output_cap, fold_pole, mirror_pole, cascode, source_cap, source_conductance,
                 drain_admittance, start):
    """Crossover in rad/s and margin in degrees of a gain booster closed around its cascode, per side.

    The booster's output drives the cascode's gate, whose source is the sensed node and whose drain is the
    main stage's node, of admittance drain_admittance(s). cascode holds gm, gds, cgs and cgd; poles and
    start are in rad/s.
    """
    gm, gds, cgs, cgd = (cascode[key] for key in ("gm", "gds", "cgs", "cgd"))
    output_conductance = gm_in / gain

    def loop_gain(omega):
        s = 1j * omega
        source = source_conductance + s * source_cap
        drain = drain_admittance(s)
        # cascode's source and drain for one volt on its gate
        through = 1 + gds / drain
        v_source = (gm + s * cgs * through) / ((source + s * cgs) * through + gm + gds)
        channel = (source + s * cgs) * v_source - s * cgs
        v_drain = -channel / drain
        gate = s * cgd * (1 - v_drain) + s * cgs * (1 - v_source)
        # half the signal crosses the mirror
        forward = gm_in / (1 + s / fold_pole) * (1 + 1 / (1 + s / mirror_pole)) / 2
        return forward / (output_conductance + s * output_cap + gate) * v_source

    return crossing(loop_gain, start)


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

    crossover, margin = crossing(loop_gain)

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

# Energy from supply traces

import numpy


class EnergyError(ValueError):
    pass


def energy_j(time, volts, current_delivered, start_s, stop_s):
    """Energy a supply delivers between start_s and stop_s, by the trapezoid rule.

    current_delivered is positive when the supply sources current into the circuit
    (ngspice's i(vsource) with its sign changed).
    """
    time = numpy.asarray(time, dtype=float)
    volts = numpy.broadcast_to(numpy.asarray(volts, dtype=float), time.shape)
    current = numpy.asarray(current_delivered, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or len(time) < 2:
        raise EnergyError("time, volts and current must be equal one-dimensional traces")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(current))):
        raise EnergyError("a trace holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise EnergyError("time must rise")
    if not (time[0] <= start_s < stop_s <= time[-1]):
        raise EnergyError("the window lies outside the trace")

    # Cut the power trace at the window's ends
    power = volts * current
    inside = (time > start_s) & (time < stop_s)
    grid = numpy.concatenate([[start_s], time[inside], [stop_s]])
    values = numpy.interp(grid, time, power)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(grid)) / 2)


def energy_per_bit_pj(supplies, start_s, stop_s, bits):
    """Energy per bit from (time, volts, current_delivered, share) supplies.

    share is the fraction of that supply charged to this lane (1 for its own supplies,
    1/8 for the strobe path that serves eight DQ).
    """
    if bits <= 0:
        raise EnergyError("no bits in the window")
    if not supplies:
        raise EnergyError("no supplies")
    total = 0.0
    for time, volts, current, share in supplies:
        if not 0 < share <= 1:
            raise EnergyError("a supply's share must be above 0 and at most 1")
        total += share * energy_j(time, volts, current, start_s, stop_s)
    return total / bits * 1e12

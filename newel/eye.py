# Eye at a threshold

import numpy


class EyeError(ValueError):
    pass


def crossings(time, volts, threshold):
    """Times at which the trace crosses the threshold, either way."""
    side = volts >= threshold
    index = numpy.nonzero(side[:-1] != side[1:])[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def eye(time, volts, threshold, ui_s, reference_s, start_s, stop_s, least_crossings=16):
    """Eye width (s) and height (V) of a trace folded on the UI at reference_s.

    The width is the largest gap, around the UI, between the phases at which the trace
    crosses the threshold. The height is taken at the centre of that gap: the lowest
    sample above the threshold less the highest sample below it.
    """
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise EyeError("time and volts must be equal one-dimensional traces")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(volts))):
        raise EyeError("a trace holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise EyeError("time must rise")
    if not (time[0] <= start_s < stop_s <= time[-1]):
        raise EyeError("the window lies outside the trace")
    if ui_s <= 0:
        raise EyeError("the UI must be positive")

    # Fold the crossings in the window onto one UI
    window = (time >= start_s) & (time <= stop_s)
    times = crossings(time[window], volts[window], threshold)
    if len(times) < least_crossings:
        raise EyeError(f"{len(times)} threshold crossings, fewer than {least_crossings}")
    phases = numpy.sort(numpy.mod(times - reference_s, ui_s))

    # Find the widest gap, the one that wraps round included
    gaps = numpy.diff(numpy.concatenate([phases, [phases[0] + ui_s]]))
    widest = int(numpy.argmax(gaps))
    width = gaps[widest]
    centre = numpy.mod(phases[widest] + width / 2, ui_s)

    # Sample every UI at the centre
    first = numpy.ceil((start_s - reference_s - centre) / ui_s)
    last = numpy.floor((stop_s - reference_s - centre) / ui_s)
    instants = reference_s + centre + ui_s * numpy.arange(first, last + 1)
    samples = numpy.interp(instants, time, volts)
    highs, lows = samples[samples > threshold], samples[samples < threshold]
    if len(highs) == 0 or len(lows) == 0:
        raise EyeError("the eye centre has samples on one side of the threshold only")
    return {"width_s": float(width), "height_v": float(highs.min() - lows.max()),
            "centre_s": float(centre), "crossings": len(times)}

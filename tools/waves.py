import numpy


def longest_run(time, wave, level):
    """Longest time for which a piecewise-linear wave stays at or above level."""
    above = wave >= level
    if not numpy.any(above):
        return 0.0
    # crossing times on each segment where the side changes
    change = numpy.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[change], time[change + 1]
    v0, v1 = wave[change], wave[change + 1]
    cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    starts = cross[~above[change]]          # rising through the level
    stops = cross[above[change]]            # falling through it
    if above[0]:
        starts = numpy.concatenate(([time[0]], starts))
    if above[-1]:
        stops = numpy.concatenate((stops, [time[-1]]))
    return float(numpy.max(stops - starts))


def persistent_max(time, wave, hold, tolerance=1e-4):
    """Largest value that the wave holds for at least hold seconds, as a safe-operating-area check counts it."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise ValueError('a wave needs two or more points and a time for each')
    if time[-1] - time[0] < hold:
        raise ValueError('the wave is shorter than the hold time')
    low, high = float(numpy.min(wave)), float(numpy.max(wave))
    if longest_run(time, wave, high) >= hold:
        return high
    while high - low > tolerance:
        middle = (low + high) / 2
        if longest_run(time, wave, middle) >= hold:
            low = middle
        else:
            high = middle
    return low


def persistent_min(time, wave, hold, tolerance=1e-4):
    """Smallest value that the wave holds for at least hold seconds."""
    return -persistent_max(time, -numpy.asarray(wave, dtype=float), hold, tolerance)


def window(time, start, stop, *waves):
    """The part of each wave between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    cut_time = numpy.concatenate(([start], time[inside], [stop]))
    return [cut_time] + [numpy.concatenate(([numpy.interp(start, time, w)], w[inside],
                                            [numpy.interp(stop, time, w)])) for w in waves]

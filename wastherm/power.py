# =============================================================================
# power.py  Mean supply power and peak current over a window
# =============================================================================

from .waveform import MeasurementError, value_at


def mean_power(time, volts, amps, start, stop):
    """Energy drawn over the window, by the trapezoid rule, divided by its length.

    amps is the current that flows out of the supply into the circuit, so a
    positive result is power drawn.
    """
    if not stop > start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s leaves the waveform ({time[0]:g} to {time[-1]:g} s)")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def power_at(when):
            share = (when - time[index - 1]) / span
            volt = volts[index - 1] + share * (volts[index] - volts[index - 1])
            amp = amps[index - 1] + share * (amps[index] - amps[index - 1])
            return volt * amp

        energy += 0.5 * (power_at(left) + power_at(right)) * (right - left)
    return energy / (stop - start)


def peak_magnitude(time, values, start, stop):
    """Largest magnitude of a waveform over a window, samples and both ends.

    It takes the start-up injector's current during a conversion, where a
    single pulse of leakage matters as much as its mean.
    """
    if not stop > start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s leaves the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = [abs(value) for when, value in zip(time, values) if start <= when <= stop]
    ends = [abs(value_at(time, values, start)), abs(value_at(time, values, stop))]
    return max(inside + ends)

# ------------------------------------------------------------------
# measure.py : figures computed from netlists and simulation data
# ------------------------------------------------------------------

import math

import numpy as np

from kantri.netlist import logical_lines, number


class MeasureError(Exception):
    pass


# ==================================================================
# Wiring capacitance
# ==================================================================

def net_capacitance(text, net):
    """Farads of every capacitor element between net and another net.

    Device instances (X lines) are not counted, so on an extracted
    netlist this is the wiring capacitance of the net. A net with no
    capacitor at all is an error, because no drawn net has none.
    """
    total = 0.0
    seen = 0
    for line_number, line in logical_lines(text):
        words = line.split()
        if not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"line {line_number}: capacitor '{line.strip()}' has no value")
        ends = [word.lower() for word in words[1:3]]
        if net.lower() not in ends or ends[0] == ends[1]:
            continue
        value = number(words[3])
        if value is None or value < 0:
            raise MeasureError(f"line {line_number}: capacitor value '{words[3]}' is not a number")
        total += value
        seen += 1
    if not seen:
        raise MeasureError(f"no capacitor touches net '{net}'; is this an extracted netlist?")
    return total


# ==================================================================
# Loop gain
# ==================================================================

def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain.

    The loop gain is complex, positive at low frequency for negative
    feedback. Where |T| crosses 1 more than once, the least margin is
    returned. A loop whose gain never crosses 1 in the swept range is
    an error, not a pass.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("loop gain needs two or more points of frequency and gain")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, below 1 from the start")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")

    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, 10 ** log_f))
    return min(margins)

# ============================================================================
# measure.py: delays, slews, charges and energies from waveforms
# ============================================================================
import numpy as np

from . import CharacteriseError

DELAY_LEVEL = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8
SETTLED     = 0.02


class MeasureError(CharacteriseError):
    pass


def crossing(time, wave, level, rising, start, stop=None, what="signal"):
    """First time in [start, stop] at which the wave crosses level in one direction."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    stop = time[-1] if stop is None else stop
    inside = np.nonzero((time[1:] >= start) & (time[:-1] <= stop))[0]
    if rising:
        hits = inside[(wave[inside] < level) & (wave[inside + 1] >= level)]
    else:
        hits = inside[(wave[inside] > level) & (wave[inside + 1] <= level)]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            return float(moment)
    edge = "rise" if rising else "fall"
    raise MeasureError(f"{what} does not {edge} through {level:.4g} V between "
                       f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")


def delay(time, stimulus, response, vdd, in_rising, out_rising, start, stop, what="output"):
    """Delay from the stimulus to the response, both at DELAY_LEVEL of vdd.

    Under a slow input ramp the output can cross before the input does, so
    the delay is negative; both crossings are looked for over the window."""
    level = DELAY_LEVEL * vdd
    cause = crossing(time, stimulus, level, in_rising, start, stop, what="input")
    effect = crossing(time, response, level, out_rising, start, stop, what=what)
    return effect - cause


def slew(time, wave, vdd, rising, start, stop, what="output"):
    """Time from SLEW_LOW to SLEW_HIGH of vdd (the reverse for a fall)."""
    low = crossing(time, wave, SLEW_LOW * vdd, rising, start, stop, what=what)
    high = crossing(time, wave, SLEW_HIGH * vdd, rising, start, stop, what=what)
    return high - low if rising else low - high


def settled(time, wave, vdd, level, at, what="output"):
    """Fails unless the wave lies within SETTLED of its rail at the given time."""
    value = float(np.interp(at, time, wave))
    target = vdd if level else 0.0
    if abs(value - target) > SETTLED * vdd:
        raise MeasureError(f"{what} is at {value:.4g} V, not settled to {target:.4g} V, "
                           f"at {at * 1e9:.4f} ns")


def integral(time, wave, start, stop):
    """Trapezoidal integral of a sampled wave from start to stop."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"integration window {start * 1e9:.4f} to {stop * 1e9:.4f} ns "
                           f"lies outside the run ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2.0)


def supply_energy(time, current, vdd, start, stop):
    """Energy that a source at vdd delivers, from its ngspice branch current.

    ngspice counts a source's branch current into its positive node, so a
    source that delivers charge shows a negative current."""
    return -vdd * integral(time, current, start, stop)


def internal_energy(supplied, leakage_power, window, load, vdd, out_rising):
    """Energy of one output edge less leakage and, on a rise, the load's C V^2."""
    energy = supplied - leakage_power * window
    if out_rising:
        energy -= load * vdd * vdd
    return energy


def slowest(candidates):
    """Delay and slew tables of the slowest side state at every grid point.

    candidates maps a side state to its (delay, slew) tables; where two side
    states tie, the first in sorted order is kept, so the choice is fixed."""
    if not candidates:
        raise MeasureError("no side state to choose from")
    keys = sorted(candidates)
    delays = np.array([candidates[key][0] for key in keys])
    slews = np.array([candidates[key][1] for key in keys])
    if delays.shape != slews.shape:
        raise MeasureError("delay and slew tables differ in shape")
    pick = np.argmax(delays, axis=0)
    rows, columns = np.indices(pick.shape)
    return delays[pick, rows, columns], slews[pick, rows, columns]

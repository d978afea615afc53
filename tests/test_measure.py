# ============================================================================
# test_measure.py: waveform measurements of the characteriser
# ============================================================================
import numpy as np
import pytest

from dimple_sync.characterise import measure
from dimple_sync.characterise.measure import MeasureError

VDD = 1.8


def ramp(start, length, rising=True, stop=2e-9, points=2001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


# ----------------------------------------------------------------------------
# Crossings, delays and slews
# ----------------------------------------------------------------------------
def test_crossing_of_a_ramp():
    time, wave = ramp(0.5e-9, 1e-9)
    assert measure.crossing(time, wave, 0.9, True, 0, 2e-9) == pytest.approx(1.0e-9, abs=1e-15)


def test_crossing_looks_only_inside_the_window():
    time, wave = ramp(0.5e-9, 1e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.crossing(time, wave, 0.9, True, 1.2e-9, 2e-9)


def test_output_that_never_crosses_fails():
    time = np.linspace(0, 1e-9, 101)
    flat = np.full_like(time, 1.7)
    with pytest.raises(MeasureError, match="does not fall through 0.9"):
        measure.crossing(time, flat, 0.9, False, 0, 1e-9, what="Y")


def test_crossing_in_the_wrong_sense_fails():
    time, wave = ramp(0.5e-9, 1e-9, rising=True)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.9, False, 0, 2e-9)


def test_slew_of_a_straight_ramp_is_six_tenths_of_it():
    time, wave = ramp(0.2e-9, 1e-9, rising=False)
    assert measure.slew(time, wave, VDD, False, 0, 2e-9) == pytest.approx(0.6e-9, rel=1e-6)


def test_delay_between_two_ramps():
    time, stimulus = ramp(0.2e-9, 0.1e-9)
    _, response = ramp(0.45e-9, 0.2e-9, rising=False)
    delay = measure.delay(time, stimulus, response, VDD, True, False, 0, 2e-9)
    assert delay == pytest.approx(0.30e-9, abs=1e-15)


def test_output_ahead_of_a_slow_input_gives_a_negative_delay():
    time, stimulus = ramp(0.2e-9, 1.0e-9)
    _, response = ramp(0.5e-9, 0.1e-9, rising=False)
    delay = measure.delay(time, stimulus, response, VDD, True, False, 0, 2e-9)
    assert delay == pytest.approx(-0.15e-9, abs=1e-15)


def test_settled_output():
    time, wave = ramp(0.2e-9, 0.5e-9)
    measure.settled(time, wave, VDD, 1, 1.5e-9)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled(time, wave, VDD, 1, 0.6e-9)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled(time, wave, VDD, 0, 1.5e-9)


# ----------------------------------------------------------------------------
# Charges and energies
# ----------------------------------------------------------------------------
def test_integral_of_a_constant_current():
    time = np.array([0.0, 0.3e-9, 1.0e-9, 2.0e-9])
    current = np.full(4, 2e-3)
    assert measure.integral(time, current, 0.1e-9, 0.6e-9) == pytest.approx(1e-12, rel=1e-9)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(time, np.ones(11), 0.5e-9, 1.5e-9)


def test_supply_energy_takes_the_sign_of_a_delivering_source():
    # 10 fF charged to 1.8 V draws 18 fC from the source, which ngspice counts negative
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -36e-6, 0.0)
    energy = measure.supply_energy(time, current, VDD, 0, 1e-9)
    assert energy == pytest.approx(10e-15 * VDD * VDD, rel=0.03)


def test_internal_energy_takes_the_load_only_from_a_rise():
    load, supplied = 10e-15, 40e-15
    rise = measure.internal_energy(supplied, 1e-9, 2e-9, load, VDD, True)
    fall = measure.internal_energy(supplied, 1e-9, 2e-9, load, VDD, False)
    assert fall == pytest.approx(supplied - 2e-18)
    assert rise == pytest.approx(fall - load * VDD * VDD)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
def tables(delay, slew):
    return np.full((2, 2), delay), np.full((2, 2), slew)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_side_state_in_either_order(order):
    given = {"fast": tables(100e-12, 40e-12), "slow": tables(130e-12, 55e-12)}
    candidates = {name: given[name] for name in order}
    delay, slew = measure.slowest(candidates)
    assert np.all(delay == 130e-12)
    assert np.all(slew == 55e-12)


def test_slowest_side_state_is_taken_point_by_point():
    first = (np.array([[1.0, 4.0]]), np.array([[10.0, 40.0]]))
    second = (np.array([[2.0, 3.0]]), np.array([[20.0, 30.0]]))
    for candidates in ({"a": first, "b": second}, {"b": second, "a": first}):
        delay, slew = measure.slowest(candidates)
        assert delay.tolist() == [[2.0, 4.0]]
        assert slew.tolist() == [[20.0, 40.0]]


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.slowest({})

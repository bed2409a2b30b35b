import math

import numpy as np
import pytest

from scripts import powerup_bench

TIME = np.linspace(0, 100e-6, 200001)
SUPPLY = np.clip(TIME / 1e-6, 0, 1) * 1.2
REACHED = 0.95e-6
CONTROL = 0.6 * np.ones_like(TIME)


def entry(depth, start, tau=1e-6):
    return start + tau * math.log(abs(depth) / powerup_bench.BAND_V)


def settle(replica, supply=SUPPLY, time=TIME):
    return powerup_bench.settle_time(time, supply, replica, CONTROL[:len(time)])


# known answers

def test_a_decaying_offset_enters_the_band_at_its_known_time():
    offset = np.where(TIME < 30e-6, -0.5, -0.5 * np.exp(-(TIME - 30e-6) / 1e-6))
    assert settle(CONTROL + offset) == pytest.approx(entry(0.5, 30e-6) - REACHED, abs=2e-9)


def test_the_sign_of_the_offset_does_not_matter():
    low = CONTROL - np.where(TIME < 30e-6, 0.5, 0.5 * np.exp(-(TIME - 30e-6) / 1e-6))
    high = CONTROL + np.where(TIME < 30e-6, 0.5, 0.5 * np.exp(-(TIME - 30e-6) / 1e-6))
    assert settle(low) == pytest.approx(settle(high), abs=1e-12)


def test_time_runs_from_the_supply_reaching_its_low_end():
    offset = np.where(TIME < 30e-6, -0.5, -0.5 * np.exp(-(TIME - 30e-6) / 1e-6))
    slow = np.clip(TIME / 2e-6, 0, 1) * 1.2
    assert settle(CONTROL + offset) - settle(CONTROL + offset, slow) == pytest.approx(0.95e-6, abs=2e-9)


def test_the_last_excursion_counts_whatever_its_size_or_sign():
    def two(first, second):
        offset = np.zeros_like(TIME)
        offset[(TIME > 10e-6) & (TIME < 20e-6)] = first
        offset[(TIME > 40e-6) & (TIME < 50e-6)] = second
        return CONTROL + offset

    for first, second in ((0.5, -0.08), (-0.08, 0.5), (-0.5, 0.08), (0.08, -0.5)):
        assert settle(two(first, second)) == pytest.approx(50e-6 - REACHED, abs=1e-9)


def test_a_supply_that_ends_exactly_at_its_low_end_reaches_it_there():
    offset = np.where(TIME < 30e-6, -0.5, 0.0)
    assert settle(CONTROL + offset, np.clip(TIME / 1e-6, 0, 1) * 1.14) == pytest.approx(29e-6, abs=1e-9)


def test_a_replica_already_in_the_band_gives_zero():
    offset = np.where(TIME < 0.5e-6, -0.3, 0.02)
    assert settle(CONTROL + offset) == 0.0


def test_the_band_is_fifty_millivolts():
    assert settle(CONTROL + np.where(TIME < 30e-6, 0.3, 0.049)) == pytest.approx(30e-6 - REACHED, abs=1e-9)
    with pytest.raises(ValueError, match="still"):
        settle(CONTROL + np.where(TIME < 30e-6, 0.3, 0.051))


# inputs that must fail

def test_a_replica_outside_the_band_at_the_end_fails():
    with pytest.raises(ValueError, match="still"):
        settle(CONTROL - 0.2)


def test_a_replica_in_the_band_for_too_short_a_time_fails():
    with pytest.raises(ValueError, match="only"):
        settle(CONTROL + np.where(TIME < 95e-6, 0.3, 0.0))


def test_a_supply_that_stays_under_its_low_end_fails():
    with pytest.raises(ValueError, match="never reaches"):
        settle(CONTROL.copy(), SUPPLY * 0.94)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty"])
def test_garbled_records_fail(garble):
    time, supply, replica = TIME.copy(), SUPPLY.copy(), CONTROL.copy()
    if garble == "nan":
        replica[1000] = np.nan
    elif garble == "short":
        replica = replica[:-1]
    elif garble == "backwards":
        time[5000] = time[4999]
    else:
        time, supply, replica = (np.array([]),) * 3
    with pytest.raises(ValueError):
        powerup_bench.settle_time(time, supply, replica, CONTROL[:len(time)])


# deck

def test_the_deck_starts_from_nothing_with_the_pump_held_as_reset_leaves_it():
    text = powerup_bench.deck(1.14)
    assert " uic" in text and ".ic" not in text and "\nop" not in text
    assert "vsupply supply 0 pwl(0 0 1.000e-06 1.14)" in text
    assert "vcpen cp_en 0 0" in text
    assert "xcp up upb dn dnb vdd vctrl vhold ib_cp vdd 0 cp" in text

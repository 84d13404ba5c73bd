# ------------------------------------------------------------------------------
# test_plant.py    Word-level plant against known bit streams
# ------------------------------------------------------------------------------

import dataclasses
import time

import numpy as np
import pytest

from tabrec.parameters import CODES, synthetic
from tabrec.plant import CALSW_RESIDUAL, CORRECTION_HIGH_UA, CORRECTION_LOW_UA, Plant

UI = 500e-12
PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]
OTHER = [0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0, 1]
THIRD = [1, 0, 0, 0, 1, 1, 0, 1, 0]


def rectangle(height=0.4):
    """One bit's response that holds `height` over its own UI only."""
    pulse = np.zeros(400)
    pulse[:100] = height
    return pulse


def ideal(**changes):
    """Rectangular pulses, a linear LA and D0 100 ps after the clock at code 0."""
    base = synthetic()
    values = dict(step=5e-12, victim=rectangle(), aggressors=(np.zeros(400), np.zeros(400)),
                  curve_in=np.linspace(-1, 1, 11), curve_out=np.linspace(-1, 1, 11),
                  decision=(100e-12 + np.arange(CODES) * 1e-9 / CODES) % 1e-9,
                  offsets=(0.0, 0.0, 0.0, 0.0), skew=np.zeros((CODES, 4)))
    values.update(changes)
    return dataclasses.replace(base, **values)


def stream(plant, cycles, code=0, trims=(0, 0, 0, 0), la_en=True, hold=False, cal=False):
    data, edge, railed = [], [], []
    for _ in range(cycles):
        d, e, r = plant.cycle(code, list(trims), la_en, hold, cal)
        data += d
        edge += e
        railed.append(r)
    return data, edge, railed


def expected(pattern, count, first=0):
    return [pattern[(first + n) % len(pattern)] for n in range(count)]


# ------------------------------------------------------------------------------
# Data and edges
# ------------------------------------------------------------------------------

def test_cycle_shape_and_time():
    plant = Plant(ideal(), noise=False, light_at=-1.0)
    d, e, railed = plant.cycle(0, [0, 0, 0, 0], True, False, False)
    assert len(d) == 8 and len(e) == 8 and all(bit in (0, 1) for bit in d + e)
    assert isinstance(railed, bool)
    assert plant.time == pytest.approx(4e-9)


def test_data_follows_pattern_at_bit_centre():
    plant = Plant(ideal(), noise=False, light_at=-1.0, pattern=PATTERN)
    data, edge, _ = stream(plant, 20)
    assert data == expected(PATTERN, 160)
    assert edge == expected(PATTERN, 160)


def test_edges_lie_between_data_bits():
    # D0 at 350 ps: E90 samples 600 ps, inside the next bit
    parameters = ideal(decision=(350e-12 + np.arange(CODES) * 1e-9 / CODES) % 1e-9)
    data, edge, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN), 10)
    assert data == expected(PATTERN, 80)
    assert edge == expected(PATTERN, 80, first=1)


def test_clock_start_skips_to_first_edge():
    plant = Plant(ideal(), noise=False, light_at=-1.0, pattern=PATTERN, clock_start=-4e-9 + 0.25e-9)
    data, _, _ = stream(plant, 4)
    assert plant.time == pytest.approx(0.25e-9 + 16e-9)
    # D0 at 350 ps after victim bit 0 starts
    assert data == expected(PATTERN, 32)


def test_higher_code_delays_sampling():
    # code 32 moves D0 by half a clock, one UI later
    data, _, _ = stream(Plant(ideal(), noise=False, light_at=-1.0, pattern=PATTERN), 5, code=32)
    assert data == expected(PATTERN, 40, first=1)


def test_code_turn_adds_one_period():
    plant = Plant(ideal(), noise=False, light_at=-1.0)
    for code in list(range(CODES)) + [0]:
        plant.cycle(code, [0, 0, 0, 0], True, False, False)
    assert plant.time == pytest.approx(65 * 4e-9 + 1e-9)

    plant = Plant(ideal(), noise=False, light_at=-1.0)
    for code in [0] + list(range(CODES - 1, -1, -1)):
        plant.cycle(code, [0, 0, 0, 0], True, False, False)
    assert plant.time == pytest.approx(65 * 4e-9 - 1e-9)


@pytest.mark.parametrize("ppm, shift", [(100.0, 1), (-100.0, -1)])
def test_ppm_moves_data_against_clock(ppm, shift):
    # 1,250 cycles of 4 ns at 100 ppm is one UI of drift
    plant = Plant(ideal(), noise=False, light_at=-1.0, pattern=PATTERN, ppm=ppm)
    stream(plant, 1300)
    data, _, _ = stream(plant, 4)
    assert data == expected(PATTERN, 32, first=1300 * 8 + shift)


def test_aggressor_order():
    parameters = ideal(victim=np.zeros(400), aggressors=(rectangle(), np.zeros(400)))
    data, _, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN,
                              aggressor_patterns=(OTHER, THIRD)), 6)
    assert data == expected(OTHER, 48)

    parameters = ideal(victim=np.zeros(400), aggressors=(np.zeros(400), rectangle()))
    data, _, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN,
                              aggressor_patterns=(OTHER, THIRD)), 6)
    assert data == expected(THIRD, 48)


def test_negative_aggressor_inverts():
    parameters = ideal(victim=np.zeros(400), aggressors=(-rectangle(), np.zeros(400)))
    data, _, _ = stream(Plant(parameters, noise=False, light_at=-1.0, aggressor_patterns=(OTHER, THIRD)), 6)
    assert data == [1 - bit for bit in expected(OTHER, 48)]


def test_skew_moves_one_sampler():
    # E90 250 ps late lands where D180 samples, one bit on
    parameters = ideal(skew=np.tile([0.0, 250e-12, 0.0, 0.0], (CODES, 1)))
    _, edge, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN), 4)
    plain = expected(PATTERN, 32)
    assert edge[0::2] == plain[1::2]
    assert edge[1::2] == plain[1::2]


@pytest.mark.parametrize("skewed, other", [(0, 32), (32, 0)])
def test_skew_follows_the_code(skewed, other):
    # E90 250 ps late at one code only; the other code samples as placed
    skew = np.zeros((CODES, 4))
    skew[skewed, 1] = 250e-12
    parameters = ideal(skew=skew, decision=np.full(CODES, 100e-12))
    plain = expected(PATTERN, 32)
    _, edge, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN), 4, code=skewed)
    assert edge[0::2] == plain[1::2]
    _, edge, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN), 4, code=other)
    assert edge[0::2] == plain[0::2]


@pytest.mark.parametrize("delay, shift", [(0.0, 0), (300e-12, 1), (800e-12, 2)])
def test_aggressor_delay_moves_its_bits(delay, shift):
    # D0 samples 100 ps into each bit, so an aggressor 300 ps late still shows its bit before
    parameters = ideal(victim=np.zeros(400), aggressors=(rectangle(), np.zeros(400)))
    plant = Plant(parameters, noise=False, light_at=-1.0, aggressor_patterns=(OTHER, THIRD),
                  aggressor_delay=delay)
    data, _, _ = stream(plant, 6)
    assert data == expected(OTHER, 48, first=-shift)


# ------------------------------------------------------------------------------
# Comparators and calibration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, trim, bit", [(0.0, 3, 1), (0.0, -3, 0), (-10e-3, 4, 0), (-10e-3, 6, 1),
                                               (10e-3, -6, 0), (10e-3, -4, 1)])
def test_trim_adds_to_offset(offset, trim, bit):
    parameters = ideal(sampler_noise=0.0)
    plant = Plant(parameters, noise=False, offsets=(offset,) * 4)
    data, edge, _ = stream(plant, 3, trims=(trim,) * 4, la_en=False, hold=True, cal=True)
    assert set(data + edge) == {bit}


def test_trims_reach_their_own_comparator():
    plant = Plant(ideal(), noise=False, offsets=(0.0,) * 4)
    d, e, _ = plant.cycle(0, [1, -1, -1, 1], False, True, True)
    assert d == [1, 0] * 4 and e == [0, 1] * 4


def test_calibration_noise_splits_decisions():
    parameters = ideal(sampler_noise=1e-3)
    data, _, _ = stream(Plant(parameters, seed=3), 500, la_en=False, hold=True, cal=True)
    assert 0.4 < np.mean(data) < 0.6


def test_calsw_leaves_a_residual_of_live_data():
    parameters = ideal(victim=rectangle(0.02), sampler_noise=0.0)
    offsets = (-0.01 * CALSW_RESIDUAL - 1e-4,) * 4
    data, _, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN, offsets=offsets),
                        4, cal=True)
    assert data == [0] * 32
    data, _, _ = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=PATTERN), 4, cal=True)
    assert data == expected(PATTERN, 32)


def test_bad_controls_fail():
    plant = Plant(ideal())
    with pytest.raises(ValueError):
        plant.cycle(64, [0, 0, 0, 0], True, False, False)
    with pytest.raises(ValueError):
        plant.cycle(3, [0, 0, 32, 0], True, False, False)
    with pytest.raises(ValueError):
        plant.cycle(3, [0, 0, 0], True, False, False)
    with pytest.raises(ValueError):
        Plant(ideal(), offsets=(0.0, 0.0))


# ------------------------------------------------------------------------------
# Offset loop and light
# ------------------------------------------------------------------------------

def test_lit_start_rails_then_settles():
    # 2 us is 500 cycles from -60 uA to the 20 uA mean; the zeros read one
    # while more than 20 uA is left, up to cycle 375
    parameters = ideal(railed_us=2.0)
    plant = Plant(parameters, noise=False, light_at=0.0, pattern=PATTERN)
    data, _, railed = stream(plant, 400)
    assert all(railed)
    assert set(data[:8 * 365]) == {1}
    assert data[8 * 385:] == expected(PATTERN, 8 * 15, first=8 * 385)
    data, _, railed = stream(plant, 200)
    assert all(railed[:100]) and not any(railed[100:])
    assert data == expected(PATTERN, 1600, first=8 * 400)


def test_hold_freezes_the_offset_loop():
    plant = Plant(ideal(railed_us=1.0), noise=False, light_at=0.0)
    _, _, railed = stream(plant, 1000, hold=True)
    assert all(railed)
    _, _, railed = stream(plant, 300)
    assert railed[0] and not railed[-1]


def test_dark_settles_quiet():
    plant = Plant(ideal(settle_us=4.0, sampler_noise=0.0), noise=False, light=False,
                  offsets=(1e-3, -1e-3, 1e-3, -1e-3))
    data, edge, railed = stream(plant, 1100)
    assert railed[0] and not any(railed[1000:])

    # The discharged capacitor leaves 25 uA, gone by the end of the settle
    assert set(edge[:8 * 990]) == {1}
    assert set(data) == {1} and set(edge[8 * 1000:]) == {0}


def test_late_light():
    plant = Plant(ideal(railed_us=1.0, settle_us=2.0), noise=False, light_at=10e-6, pattern=PATTERN)
    _, _, railed = stream(plant, 2500)
    assert not any(railed[600:2499])
    _, _, railed = stream(plant, 300)
    assert railed[0] and not railed[-1]


# 10 mV a uA at the slicer input for the ideal pulse
@pytest.mark.parametrize("photocurrent, offset, railed, excess", [
    (100.0, 79.0, False, 0.0), (100.0, 81.0, True, 1.0), (190.0, -11.0, False, 0.0), (190.0, -9.0, True, 1.0),
    (0.0, -59.0, False, 0.0), (0.0, -61.0, True, -1.0), (0.0, 24.0, False, 0.0)])
def test_range_ends_rail(photocurrent, offset, railed, excess):
    plant = Plant(ideal(settle_us=1.0), noise=False, light=photocurrent > 0, light_at=-1.0,
                  photocurrent=photocurrent, input_offset=offset)
    stream(plant, 300)
    flag, left = plant.loop_state(plant.time)
    assert flag == railed
    assert left == pytest.approx(excess * 0.01)
    assert plant.correction == min(max(photocurrent + offset, CORRECTION_LOW_UA), CORRECTION_HIGH_UA)


@pytest.mark.parametrize("offset, bit", [(-59.0, 1), (-61.0, 0)])
def test_dark_excess_reaches_the_slicer(offset, bit):
    # 5 mV comparator offsets against the 10 mV of 1 uA past the bottom
    plant = Plant(ideal(settle_us=1.0, sampler_noise=0.0), noise=False, light=False, input_offset=offset,
                  offsets=(5e-3,) * 4)
    stream(plant, 300)
    data, edge, railed = stream(plant, 10)
    assert set(data + edge) == {bit}
    assert set(railed) == {offset < CORRECTION_LOW_UA}


@pytest.mark.parametrize("photocurrent, offset, cycles", [(100.0, 0.0, 1000), (20.0, -5.0, 469), (20.0, 0.0, 500)])
def test_lit_start_slew_scales_with_distance(photocurrent, offset, cycles):
    # 500 cycles for the 80 uA from -60 to 20 uA
    plant = Plant(ideal(railed_us=2.0), noise=False, light_at=0.0, photocurrent=photocurrent,
                  input_offset=offset)
    _, _, railed = stream(plant, cycles + 20)
    assert all(railed[:cycles]) and not any(railed[cycles:])


def test_photocurrent_step_and_light_loss_slew():
    plant = Plant(ideal(railed_us=2.0), noise=False, light_at=-1.0, pattern=PATTERN)
    _, _, railed = stream(plant, 5)
    assert not any(railed)
    plant.photocurrent = 36.0
    _, _, railed = stream(plant, 120)
    assert all(railed[:100]) and not any(railed[100:])

    # 36 uA sunk with no light leaves every decision low at first
    plant.light = False
    data, _, railed = stream(plant, 240)
    assert all(railed[:225]) and not any(railed[225:])
    assert set(data[:8 * 95]) == {0}


@pytest.mark.parametrize("changes", [dict(photocurrent=-1.0), dict(photocurrent=float("nan")),
                                     dict(photocurrent="20"), dict(photocurrent=True),
                                     dict(input_offset=float("inf")), dict(input_offset=None)])
def test_garbled_currents_fail(changes):
    with pytest.raises(ValueError):
        Plant(ideal(), **changes)


def test_garbled_photocurrent_step_fails():
    plant = Plant(ideal())
    with pytest.raises(ValueError):
        plant.photocurrent = -5.0


# ------------------------------------------------------------------------------
# Noise and speed
# ------------------------------------------------------------------------------

def test_seeded_noise_repeats():
    parameters = synthetic()
    first = stream(Plant(parameters, seed=7, light_at=-1.0), 50, code=20)
    second = stream(Plant(parameters, seed=7, light_at=-1.0), 50, code=20)
    assert first == second


def test_jitter_blurs_edges():
    # E90 sits 0.5 ps past the interpolated crossing, 2.5 ps before the bit end:
    # jitter splits its decisions, which are all alike without it
    parameters = ideal(decision=(248e-12 + np.arange(CODES) * 1e-9 / CODES) % 1e-9, noise=0.0,
                       sampler_noise=0.0, jitter=3e-12)
    quiet = stream(Plant(parameters, noise=False, light_at=-1.0, pattern=[0, 1]), 100)[1]
    noisy = stream(Plant(parameters, seed=2, light_at=-1.0, pattern=[0, 1]), 100)[1]
    assert len(set(quiet[0::2])) == 1 and 0.3 < np.mean(noisy[0::2]) < 0.7


def test_cycle_is_fast():
    plant = Plant(synthetic(), light_at=-1.0)
    begin = time.process_time()
    for _ in range(2000):
        plant.cycle(17, [0, 0, 0, 0], True, False, False)
    assert (time.process_time() - begin) / 2000 < 1e-3

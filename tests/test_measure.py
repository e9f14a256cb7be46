import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ascura.measure import (conversion_gain, decode_levels, fd_gain, full_well, overshoot_pct, read_slope,
                            read_vectors, reset_level, shared_level, step_error, worst_difference)

CASES = Path(__file__).resolve().parent / "cases"
ZETA_HALF_OVERSHOOT = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))  # 16.30 %


# STEP ERROR

def test_step_error_worst_cell_first_and_last():
    dark = [0.7] * 16
    light = [0.3] * 16
    light[0] = 0.31
    light[15] = 0.295
    assert step_error(dark, light) == pytest.approx((0.010, 0), abs=1e-9)

    light[15] = 0.288
    assert step_error(dark, light) == pytest.approx((0.012, 15), abs=1e-9)


def test_step_error_known_answer_and_target():
    dark = [0.72] * 16
    light = [0.32] * 16
    light[7] = 0.323
    error, cell = step_error(dark, light)
    assert error == pytest.approx(0.003, abs=1e-9)
    assert cell == 7
    assert step_error(dark, light, target=0.2)[0] == pytest.approx(0.2, abs=1e-9)


def test_step_error_swapped_bursts_read_large():
    dark = [0.7] * 16
    light = [0.3] * 16
    error, _ = step_error(light, dark)
    assert error == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("dark, light", [
    ([0.7] * 16, [0.3] * 15),
    ([], []),
    ([0.7] * 16, [0.3] * 15 + [float("nan")]),
])
def test_step_error_rejects_bad_input(dark, light):
    with pytest.raises(ValueError):
        step_error(dark, light)


# FD GAIN

def test_fd_gain_known_answer():
    assert fd_gain(0.4, 0.23) == pytest.approx(1.7391, rel=1e-4)
    assert fd_gain(-0.4, -0.23) == pytest.approx(1.7391, rel=1e-4)


@pytest.mark.parametrize("mem, fd", [(0.4, 0.0), (0.0, 0.2), (0.4, -0.2), (-0.4, 0.2), (float("nan"), 0.2)])
def test_fd_gain_rejects_bad_input(mem, fd):
    with pytest.raises(ValueError):
        fd_gain(mem, fd)


# CONVERSION GAIN AND RESET LEVEL

def test_conversion_gain_known_answer():
    # 4 fF: 1 fC moves FD by 0.25 V, and 6241.5 electrons give 40.05 uV each
    gain, frame = conversion_gain([0.25, 0.25], [1e-15, 1e-15])
    assert gain == pytest.approx(40.05, rel=1e-3)
    assert frame == 0


def test_conversion_gain_lowest_frame_first_and_last():
    assert conversion_gain([0.20, 0.25, 0.25], [1e-15, 1e-15, 1e-15]) == (pytest.approx(32.04, rel=1e-3), 0)
    assert conversion_gain([0.25, 0.25, 0.20], [1e-15, 1e-15, 1e-15]) == (pytest.approx(32.04, rel=1e-3), 2)


def test_conversion_gain_follows_the_charge():
    gain, frame = conversion_gain([0.25, 0.25], [1e-15, 0.5e-15])
    assert (gain, frame) == (pytest.approx(40.05, rel=1e-3), 0)


@pytest.mark.parametrize("steps, charges", [([0.25], [1e-15, 1e-15]), ([0.25], [0.0]), ([-0.25], [1e-15]),
                                            ([0.25], [-1e-15]), ([float("nan")], [1e-15]), ([], [])])
def test_conversion_gain_rejects_bad_input(steps, charges):
    with pytest.raises(ValueError):
        conversion_gain(steps, charges)


def test_reset_level_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    fd = np.full(time.size, 1.79)
    fd[(time > 20e-9) & (time < 22e-9)] = 1.85       # the reset pulse itself, outside the windows
    fd[(time > 60e-9) & (time < 70e-9)] = 1.81
    level, window = reset_level(time, fd, [(25e-9, 45e-9), (55e-9, 95e-9)], 1.8)
    assert level == pytest.approx(0.01, abs=1e-9)
    assert window == 1


def test_reset_level_highest_window_first_and_last():
    time = np.linspace(0, 100e-9, 1001)
    early = np.where(time < 50e-9, 1.82, 1.78)
    late = np.where(time < 50e-9, 1.78, 1.82)
    windows = [(5e-9, 45e-9), (55e-9, 95e-9)]
    assert reset_level(time, early, windows, 1.8) == (pytest.approx(0.02), 0)
    assert reset_level(time, late, windows, 1.8) == (pytest.approx(0.02), 1)


def test_reset_level_below_supply_is_negative():
    time = np.linspace(0, 10e-9, 11)
    level, _ = reset_level(time, np.full(11, 1.7), [(1e-9, 9e-9)], 1.8)
    assert level == pytest.approx(-0.1)


@pytest.mark.parametrize("time, fd, windows", [
    (np.linspace(0, 1, 5), np.ones(4), [(0.1, 0.2)]),
    (np.array([0, 1, 1, 2.0]), np.ones(4), [(0.1, 0.2)]),
    (np.linspace(0, 1, 5), np.ones(5), []),
    (np.linspace(0, 1, 5), np.ones(5), [(0.5, 2.0)]),
    (np.linspace(0, 1, 5), np.array([1, 1, float("nan"), 1, 1]), [(0.1, 0.9)]),
])
def test_reset_level_rejects_bad_input(time, fd, windows):
    with pytest.raises(ValueError):
        reset_level(time, fd, windows, 1.8)


# FULL WELL

def compressed(charges, knee):
    """0.4 V per unit of charge, losing 20 mV per unit past the knee."""
    charges = np.asarray(charges, dtype=float)
    return 0.4 * charges - 0.02 * np.clip(charges - knee, 0, None) ** 2 / 0.1


def test_full_well_known_answer():
    charges = np.linspace(0, 2.5, 51)
    limit, deviation = full_well(charges, compressed(charges, 1.5), 1.0, 0.004)
    # 0.2 * (q - 1.5)^2 = 0.004 at q = 1.5 + sqrt(0.02), interpolated between frames
    assert limit == pytest.approx(1.5 + math.sqrt(0.02), abs=0.01)
    assert abs(deviation[0]) < 1e-9


def test_full_well_falling_steps_and_offset():
    charges = np.linspace(0, 2.5, 51)
    limit, _ = full_well(charges, -compressed(charges, 1.5) + 0.05, 1.0, 0.004)
    assert limit == pytest.approx(1.5 + math.sqrt(0.02), abs=0.01)


def test_full_well_earlier_knee_reads_lower():
    charges = np.linspace(0, 2.5, 51)
    early, _ = full_well(charges, compressed(charges, 1.2), 1.0, 0.004)
    late, _ = full_well(charges, compressed(charges, 1.8), 1.0, 0.004)
    assert early == pytest.approx(1.2 + math.sqrt(0.02), abs=0.01)
    assert late == pytest.approx(1.8 + math.sqrt(0.02), abs=0.01)


def test_full_well_first_miss_counts():
    # a frame past the miss that lands back on the line does not extend the limit
    charges = np.linspace(0, 2.5, 16)
    steps = 0.4 * charges
    steps[10] -= 0.01
    limit, _ = full_well(charges, steps, 1.0, 0.004)
    assert charges[9] < limit < charges[10]


@pytest.mark.parametrize("charges, steps, fit", [
    ([0, 1, 2], [0, 0.4], 1.0),
    ([0, 2, 1, 3], [0, 0.8, 0.4, 1.0], 1.0),
    ([0, 1, 2, 3], [0, 0.4, 0.8, 1.2], 1.0),
    ([0, 1, 2, 3], [0, 0.4, 0.8, 1.2], 5.0),
    ([0, 0.5, 1, 2], [0, 0.2, float("nan"), 0.5], 1.0),
])
def test_full_well_rejects_bad_input(charges, steps, fit):
    with pytest.raises(ValueError):
        full_well(charges, steps, fit, 0.004)


# OVERSHOOT

def second_order(t, t_step, initial, final, zeta=0.5, omega=1e9):
    elapsed = np.clip(t - t_step, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * elapsed) * (np.cos(damped * elapsed)
                                                   + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


def test_overshoot_rising_and_falling():
    t = np.linspace(0, 40e-9, 8001)
    rising = second_order(t, 5e-9, 0.5, 0.9)
    falling = second_order(t, 5e-9, 0.9, 0.5)
    assert overshoot_pct(t, rising, 5e-9) == pytest.approx(ZETA_HALF_OVERSHOOT, abs=0.05)
    assert overshoot_pct(t, falling, 5e-9) == pytest.approx(ZETA_HALF_OVERSHOOT, abs=0.05)


def test_overshoot_uneven_samples():
    t = np.unique(np.concatenate((np.linspace(0, 40e-9, 401), np.linspace(5e-9, 12e-9, 3001))))
    v = second_order(t, 5e-9, 0.0, 0.2, zeta=0.7)
    expected = 100 * math.exp(-math.pi * 0.7 / math.sqrt(1 - 0.49))
    assert overshoot_pct(t, v, 5e-9) == pytest.approx(expected, abs=0.05)


def test_overshoot_zero_for_first_order():
    t = np.linspace(0, 40e-9, 4001)
    v = 1.2 - 0.3 * np.exp(-np.clip(t - 5e-9, 0, None) / 1e-9)
    assert overshoot_pct(t, v, 5e-9) == pytest.approx(0, abs=1e-6)


def test_overshoot_with_level_before():
    t = np.linspace(5e-9, 40e-9, 7001)
    v = second_order(t, 5e-9, 0.3, 0.7)
    assert overshoot_pct(t, v, 5e-9, v_before=0.3) == pytest.approx(ZETA_HALF_OVERSHOOT, abs=0.05)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, 5e-9)


def test_overshoot_rejects_bad_input():
    t = np.linspace(0, 40e-9, 401)
    v = second_order(t, 5e-9, 0.5, 0.9)
    with pytest.raises(ValueError):
        overshoot_pct(t, second_order(t, 5e-9, 0.5, 0.5005), 5e-9)
    with pytest.raises(ValueError):
        overshoot_pct(t[::-1], v, 5e-9)
    with pytest.raises(ValueError):
        overshoot_pct([], [], 5e-9)
    with pytest.raises(ValueError):
        overshoot_pct(t, v[:-1], 5e-9)
    with pytest.raises(ValueError):
        overshoot_pct(t, np.where(t > 20e-9, np.nan, v), 5e-9)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, 50e-9)


def test_overshoot_from_ngspice(tmp_path):
    shutil.copy(CASES / "rlc_step.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "rlc_step.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    vectors = read_vectors(tmp_path / "rlc_step.txt", ["rise", "fall"])
    assert vectors["time"][-1] == pytest.approx(40e-9)
    assert overshoot_pct(vectors["time"], vectors["rise"], 5e-9) == pytest.approx(ZETA_HALF_OVERSHOOT, abs=0.3)
    assert overshoot_pct(vectors["time"], vectors["fall"], 5e-9) == pytest.approx(ZETA_HALF_OVERSHOOT, abs=0.3)


# LEVEL DECODE

PATTERN = [0, 1, 2, 3, 3, 2, 1, 0, 1, 3, 0, 2, 2, 0, 3, 1]


def readback(errors=None):
    levels = 0.05 + 0.05 * np.array(PATTERN, dtype=float)
    for frame, error in (errors or {}).items():
        levels[frame] += error
    return levels


def test_decode_clean_pattern():
    ok, decoded, errors = decode_levels(readback(), PATTERN)
    assert ok == 16
    assert decoded == PATTERN
    assert np.max(np.abs(errors)) < 1e-9


def test_decode_error_in_units_of_spacing():
    ok, decoded, errors = decode_levels(readback({1: 0.01, 2: -0.005}), PATTERN)
    assert ok == 16
    assert errors[1] == pytest.approx(0.2, abs=1e-9)
    assert errors[2] == pytest.approx(-0.1, abs=1e-9)


def test_decode_bad_frame_first_and_last():
    ok, decoded, errors = decode_levels(readback({1: 0.015}), PATTERN)
    assert ok == 15
    assert decoded[1] == 1
    assert errors[1] == pytest.approx(0.3, abs=1e-9)

    ok, decoded, _ = decode_levels(readback({15: 0.04}), PATTERN)
    assert ok == 15
    assert decoded[15] == 2


def test_decode_rejects_dead_or_inverted_chain():
    with pytest.raises(ValueError):
        decode_levels([0.4] * 16, PATTERN)
    with pytest.raises(ValueError):
        decode_levels(0.4 - 0.05 * np.array(PATTERN), PATTERN)


@pytest.mark.parametrize("values, pattern", [
    (readback()[:15], PATTERN),
    (readback({3: float("nan")}), PATTERN),
    ([0.1, 0.15, 0.2] * 4, [0, 1, 2] * 4),
    ([0.1, 0.15, 0.2] * 4, [1, 2, 3] * 4),
    (readback(), PATTERN[:15] + [4]),
    (readback(), PATTERN[:15] + [1.5]),
])
def test_decode_rejects_bad_input(values, pattern):
    with pytest.raises(ValueError):
        decode_levels(values, pattern)


# THREE-SAMPLE DECODE

def column_samples(cell, share=0.4, vsg=0.9, reset_charge=0.01):
    reset = vsg
    released = vsg + reset_charge
    shared = vsg + share * cell + (1 - share) * reset_charge
    return reset, released, shared


def test_shared_level_known_answer():
    assert shared_level(*column_samples(0.6), 0.4)[0] == pytest.approx(0.24, abs=1e-12)
    assert shared_level(*column_samples(0.2, share=0.35), 0.35)[0] == pytest.approx(0.07, abs=1e-12)


def test_shared_level_ignores_vsg_and_reset_charge():
    low = shared_level(*column_samples(0.6, vsg=0.8, reset_charge=0.0), 0.4)
    high = shared_level(*column_samples(0.6, vsg=1.2, reset_charge=0.03), 0.4)
    assert low[0] == pytest.approx(0.24, abs=1e-12)
    assert high[0] == pytest.approx(0.24, abs=1e-12)


def test_shared_level_swapped_samples_read_wrong():
    reset, released, shared = column_samples(0.6)
    assert shared_level(shared, released, reset, 0.4)[0] == pytest.approx(-0.1044, abs=1e-9)
    # a share ratio off by 0.1 leaves a tenth of the 10 mV reset charge
    assert shared_level(reset, released, shared, 0.3)[0] == pytest.approx(0.239, abs=1e-12)


def test_shared_level_arrays():
    cells = np.array([0.7, 0.3, 0.5])
    reset, released, shared = column_samples(cells)
    assert shared_level(reset * np.ones(3), released * np.ones(3), shared, 0.4) == pytest.approx(0.4 * cells)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.4, 1.4, float("nan")])
def test_shared_level_rejects_bad_share(share):
    with pytest.raises(ValueError):
        shared_level(*column_samples(0.6), share)


def test_shared_level_rejects_bad_samples():
    with pytest.raises(ValueError):
        shared_level([0.9, 0.9], [0.91], [1.1, 1.2], 0.4)
    with pytest.raises(ValueError):
        shared_level([0.9], [float("nan")], [1.1], 0.4)
    with pytest.raises(ValueError):
        shared_level([], [], [], 0.4)


# READ SLOPE

def test_read_slope_beats_mean_of_ratios():
    # 0.35 per volt on the cell, and 10 mV added by injection at every level
    stored = np.linspace(0.25, 0.65, 16)
    readback = 0.35 * stored + 0.010
    assert read_slope(stored, readback) == pytest.approx((0.35, 0.010), abs=1e-9)
    assert np.mean(readback / stored) == pytest.approx(0.3741, abs=1e-4)


def test_read_slope_other_sign():
    stored = [0.25, 0.40, 0.55, 0.70]
    readback = [0.30, 0.24, 0.18, 0.12]
    assert read_slope(stored, readback) == pytest.approx((-0.4, 0.40), abs=1e-9)
    assert read_slope(readback, stored) == pytest.approx((-2.5, 1.0), abs=1e-9)


def test_read_slope_least_squares():
    # the middle point off by 30 mV moves the offset and leaves the slope
    assert read_slope([0.0, 0.5, 1.0], [0.0, 0.23, 0.4]) == pytest.approx((0.4, 0.01), abs=1e-9)


@pytest.mark.parametrize("stored, readback", [
    ([0.3, 0.5], [0.1, 0.2]),
    ([0.3, 0.4, 0.5], [0.1, float("nan"), 0.2]),
    ([0.3, 0.4, 0.5], [0.1, 0.2]),
    ([0.4, 0.4, 0.4], [0.1, 0.2, 0.3]),
    ([], []),
])
def test_read_slope_rejects_bad_input(stored, readback):
    with pytest.raises(ValueError):
        read_slope(stored, readback)


# WORST DIFFERENCE

def test_worst_difference_first_and_last():
    bus = [0.25, 0.20, 0.22, 0.10]
    cells = [0.249, 0.20, 0.22, 0.097]
    assert worst_difference(bus, cells) == pytest.approx((0.003, 3), abs=1e-12)
    cells = [0.254, 0.20, 0.22, 0.097]
    assert worst_difference(bus, cells) == pytest.approx((0.004, 0), abs=1e-12)
    assert worst_difference(cells, bus) == pytest.approx((0.004, 0), abs=1e-12)


@pytest.mark.parametrize("first, second", [([0.1, 0.2], [0.1]), ([], []), ([0.1, float("inf")], [0.1, 0.2])])
def test_worst_difference_rejects_bad_input(first, second):
    with pytest.raises(ValueError):
        worst_difference(first, second)


# NGSPICE VECTORS

def test_read_vectors_known_file():
    vectors = read_vectors(CASES / "wrdata_two_vectors.txt", ["out", "bus"])
    assert sorted(vectors) == ["bus", "out", "time"]
    assert vectors["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["out"].tolist() == [0.1, 0.25, 0.4]
    assert vectors["bus"].tolist() == [-2.0, -1.5, -1.0]


@pytest.mark.parametrize("name, names, error", [
    ("wrdata_missing.txt", ["out", "bus"], FileNotFoundError),
    ("wrdata_empty.txt", ["out", "bus"], ValueError),
    ("wrdata_garbled.txt", ["out", "bus"], ValueError),
    ("wrdata_short_row.txt", ["out", "bus"], ValueError),
    ("wrdata_nan.txt", ["out", "bus"], ValueError),
    ("wrdata_scale_mismatch.txt", ["out", "bus"], ValueError),
    ("wrdata_two_vectors.txt", ["out"], ValueError),
])
def test_read_vectors_rejects_bad_file(name, names, error):
    with pytest.raises(error):
        read_vectors(CASES / name, names)

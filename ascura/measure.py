import math
from pathlib import Path

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 1:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _time_mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (stop - start))


# STORED STEP

def step_error(dark, light, target=0.4):
    """Worst |dark - light - target| over the cells, and the cell that has it."""
    dark = _vector(dark, "dark")
    light = _vector(light, "light")
    if dark.size != light.size:
        raise ValueError(f"dark has {dark.size} cells, light has {light.size}")

    # The step keeps its sign on purpose. A swapped pair of bursts then reads as
    # about 0.8 V of error instead of a small one.
    return worst_difference(dark - light, np.full(dark.size, float(target)))


def fd_gain(mem_step, fd_step):
    mem_step = float(mem_step)
    fd_step = float(fd_step)
    if not (math.isfinite(mem_step) and math.isfinite(fd_step)):
        raise ValueError("step is NaN or infinite")
    if mem_step == 0 or fd_step == 0:
        raise ValueError("zero step")
    if (mem_step > 0) != (fd_step > 0):
        raise ValueError(f"memory step {mem_step} and FD step {fd_step} have opposite signs")
    return mem_step / fd_step


# FLOATING DIFFUSION

ELECTRON = 1.602176634e-19


def conversion_gain(fd_steps, charges):
    """Lowest FD step over the charge drawn from FD in the same frame, in uV per electron,
    and the frame that has it."""
    steps = _vector(fd_steps, "fd_steps")
    charges = _vector(charges, "charges")
    if steps.size != charges.size:
        raise ValueError(f"{steps.size} FD steps against {charges.size} charges")
    if not np.all(charges > 0):
        raise ValueError("every charge must be above zero")
    if not np.all(steps > 0):
        raise ValueError("an FD step is zero or has the wrong sign")
    gains = steps / (charges / ELECTRON) * 1e6
    frame = int(np.argmin(gains))
    return float(gains[frame]), frame


def reset_level(time, fd, windows, supply):
    """Highest FD level over the windows (start, stop), above the supply, and the window
    that has it."""
    time = _vector(time, "time")
    fd = _vector(fd, "fd")
    if time.size != fd.size:
        raise ValueError(f"time has {time.size} samples, fd has {fd.size}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not windows:
        raise ValueError("no windows")
    highest = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise ValueError(f"window {start:g} to {stop:g} is outside the record")
        inside = (time > start) & (time < stop)
        levels = np.concatenate((np.interp([start, stop], time, fd), fd[inside]))
        highest.append(levels.max())
    window = int(np.argmax(highest))
    return float(highest[window] - supply), window


def full_well(charges, steps, fit_charge, tolerance):
    """Largest charge whose stored step stays within tolerance of the straight line fitted
    over the charges up to fit_charge, with every smaller charge within it too, and each
    charge's deviation from that line. Past the last charge within tolerance the limit is
    interpolated to where the deviation reaches it."""
    charges = _vector(charges, "charges")
    steps = _vector(steps, "steps")
    if charges.size != steps.size:
        raise ValueError(f"{charges.size} charges against {steps.size} steps")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charges must rise")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} is not above zero")
    fitted = charges <= fit_charge
    if fitted.sum() < 3:
        raise ValueError(f"{int(fitted.sum())} charges up to {fit_charge:g} are too few for a line")
    slope, offset = np.polyfit(charges[fitted], steps[fitted], 1)
    deviation = steps - (slope * charges + offset)
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size and outside[0] < fitted.sum():
        raise ValueError("the fitted range itself is outside the tolerance")
    if not outside.size:
        raise ValueError(f"every charge up to {charges[-1]:g} is within the tolerance, so the limit is past the sweep")
    last, first = outside[0] - 1, outside[0]
    over = np.abs(deviation[[last, first]])
    limit = charges[last] + (tolerance - over[0]) / (over[1] - over[0]) * (charges[first] - charges[last])
    return float(limit), deviation.tolist()


# STEP RESPONSE

def overshoot_pct(t, v, t_step, v_before=None, min_step=1e-3):
    """Overshoot past the final level in percent of the step, or 0 where none overshoots."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"step time {t_step} is outside the record")

    # Levels are time-weighted because ngspice samples unevenly.
    span = t[-1] - t[0]
    if v_before is None:
        if t_step <= t[0]:
            raise ValueError("no samples before the step")
        initial = _time_mean(t, v, max(t[0], t_step - 0.1 * span), t_step)
    else:
        initial = float(v_before)
        if not math.isfinite(initial):
            raise ValueError("level before the step is NaN or infinite")
    final = _time_mean(t, v, t[-1] - 0.1 * span, t[-1])

    step = final - initial
    if not abs(step) >= min_step:
        raise ValueError(f"step of {step:.3g} V is below {min_step:.3g} V")

    after = v[t >= t_step]
    excursion = np.max((after - final) * np.sign(step))
    return max(0.0, float(excursion)) / abs(step) * 100


# READBACK DECODE

def decode_levels(readback, pattern, levels=4, min_spacing=0.01):
    """Decode column-CDS readback against the written pattern.

    Returns the count of frames OK, the decoded level of each frame and each
    frame's signed error from its written level in units of the spacing.
    """
    readback = _vector(readback, "readback")
    written = _vector(pattern, "pattern")
    if readback.size != written.size:
        raise ValueError(f"{readback.size} readback values for {written.size} pattern frames")
    if np.any(written != np.round(written)) or written.min() < 0 or written.max() > levels - 1:
        raise ValueError(f"pattern levels must be integers 0 to {levels - 1}")
    written = written.astype(int)
    top = levels - 1
    if not (np.any(written == 0) and np.any(written == top)):
        raise ValueError(f"pattern must hold level 0 and level {top} for calibration")

    # Two-point calibration
    offset = readback[written == 0].mean()
    spacing = (readback[written == top].mean() - offset) / top
    if not spacing >= min_spacing:
        raise ValueError(f"level spacing {spacing:.4g} V is below {min_spacing:.4g} V")

    decoded = np.clip(np.round((readback - offset) / spacing), 0, top).astype(int)
    error = (readback - (offset + written * spacing)) / spacing
    ok = (decoded == written) & (np.abs(error) <= 0.25)
    return int(ok.sum()), decoded.tolist(), error.tolist()


# CHARGE-SHARING READOUT

def shared_level(reset, released, shared, share):
    """k times the cell level from three column samples: A with the bus held at gnd, R after
    the bus reset opens and S after sharing, as S - A - (1 - k)(R - A)."""
    reset = _vector(np.atleast_1d(reset), "reset")
    released = _vector(np.atleast_1d(released), "released")
    shared = _vector(np.atleast_1d(shared), "shared")
    if not reset.size == released.size == shared.size:
        raise ValueError(f"{reset.size}, {released.size} and {shared.size} samples do not pair up")
    share = float(share)
    if not 0 < share < 1:
        raise ValueError(f"share ratio {share} is outside 0 to 1")

    # A appears in every sample through the follower's Vsg, and R - A is the bus reset
    # charge, which sharing scales by 1 - k.
    return shared - reset - (1 - share) * (released - reset)


def read_slope(stored, readback):
    """Least-squares slope and offset of readback against the stored cell level. The slope is
    the incremental read gain, which a mean of readback / stored does not give where the read
    adds an offset (the cell switch's injection)."""
    stored = _vector(stored, "stored")
    readback = _vector(readback, "readback")
    if stored.size != readback.size:
        raise ValueError(f"{stored.size} stored levels against {readback.size} readback values")
    if stored.size < 3:
        raise ValueError(f"{stored.size} points are too few for a slope and an offset")
    if np.ptp(stored) == 0:
        raise ValueError("stored levels are all equal")
    slope, offset = np.polyfit(stored, readback, 1)
    return float(slope), float(offset)


def worst_difference(first, second):
    """Largest |first - second| over the cells, and the cell that has it."""
    first = _vector(first, "first")
    second = _vector(second, "second")
    if first.size != second.size:
        raise ValueError(f"{first.size} values against {second.size}")
    difference = np.abs(first - second)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


# NGSPICE VECTORS

def read_vectors(path, names, scale="time"):
    """Read an ngspice wrdata file (scale and value for each vector) into named arrays."""
    path = Path(path)
    if not names:
        raise ValueError("no vector names")
    rows = []
    with path.open() as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number line") from None
            if len(row) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {2 * len(names)}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    scales = data[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise ValueError(f"{path}: vectors do not share one scale")

    vectors = {scale: scales[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 2 * index + 1]
    return vectors

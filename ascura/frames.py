STEP = 2.5e-9                # sequencer step, both clock edges at 200 MHz
EDGE = 0.1e-9
FRAMES = 16
FRAME = 20                   # steps, 50 ns
FLUSH = 20                   # steps of the flush frame before frame 0, which writes no cell
WARM_UP = 20                 # steps of bias before the flush frame, with FD held in reset
BURST_END = 328              # steps, readout starts at 820 ns
CELL_SLOT = 50               # steps, 125 ns
SHARE = 0.47                 # decode weight, C_cell / (C_cell + C_bus) of the drawn bank (tt, extracted)

# Active windows within frame k, in steps from the frame start
WINDOWS = {
    "fd_rst_n": (0, 1),
    "clamp_n": (0, 7),
    "tx": (8, 12),
    "inv": (8, 17),
    "sample": (10, 16),
    "dep_n": (18, 26),
}
SEL = (18, 25)
TAIL = {"dep_n": 326, "sel15": 325, "bias_en": 327, "wr_en": 327}
ACTIVE_LOW = {"fd_rst_n", "clamp_n", "dep_n"}
IDLE_ACTIVE = {"fd_rst_n", "clamp_n"}     # FD held in reset and X clamped while idle
CONTROLS = [*WINDOWS, "wr_en", "bias_en"] + [f"sel{k}" for k in range(FRAMES)]

# Bench sampling points, in seconds from the burst start
FD_BEFORE_TX = 19.5e-9
FD_AFTER_TX = 35e-9
STORED_AT = 818e-9


def active(name, step):
    """Whether a burst control is asserted in STEP from the burst start."""
    if name in TAIL and FRAMES * FRAME <= step < TAIL[name]:
        return True
    if name in ("bias_en", "wr_en"):
        return -FLUSH - WARM_UP <= step < TAIL[name]
    if step < -FLUSH or step >= FRAMES * FRAME:
        return name in IDLE_ACTIVE
    frame, offset = divmod(step, FRAME)
    if name.startswith("sel"):
        cell = int(name[3:])
        return any(k == cell and SEL[0] <= t < SEL[1] for k, t in ((frame, offset), (frame - 1, offset + FRAME)))
    begin, end = WINDOWS[name]
    return begin <= offset < end or (frame > -1 and begin <= offset + FRAME < end)


def pwl(name, start="t0", scale="s", high="vdd"):
    """PWL source of one burst control at node NAME_in. Each time is START + SCALE * t, so
    that alterparam can stretch the frames for slow calibration frames."""
    level = lambda on: "0" if on == (name in ACTIVE_LOW) else f"{{{high}}}"
    first = -FLUSH - WARM_UP
    points = [("0", level(active(name, first - 1)))]
    for step in range(first, BURST_END + 1):
        if active(name, step - 1) != active(name, step):
            time = step * STEP
            points.append((f"{{{start}+{scale}*{time:.4g}}}", level(active(name, step - 1))))
            points.append((f"{{{start}+{scale}*{time:.4g}+{EDGE:g}}}", level(active(name, step))))
    return f"V{name} {name}_in 0 pwl({' '.join(f'{t} {v}' for t, v in points)})"

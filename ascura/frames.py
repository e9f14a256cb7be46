STEP = 2.5e-9                # sequencer step, both clock edges at 200 MHz
EDGE = 0.1e-9
FRAMES = 16
FRAME = 20                   # steps, 50 ns
FLUSH = 20                   # steps of the flush frame before frame 0, which writes no cell
WARM_UP = 20                 # steps of bias before the flush frame, with FD held in reset
BURST_END = 328              # steps, readout starts at 820 ns
CELL_SLOT = 50               # steps, 125 ns
SHARE = 0.43                 # decode weight, the drawn bank's read-back slope over its read gain (tt, extracted)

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

# Readout, in steps from the start of each cell slot, with col_en high throughout
READ_WINDOWS = {"bus_rst": (0, 10), "sel": (18, 48)}
READ_END = BURST_END + FRAMES * CELL_SLOT

# Bench sampling points, in seconds from the burst start
FD_BEFORE_TX = 19.5e-9
FD_AFTER_TX = 35e-9
# Stored levels are taken with the bus reset to gnd, as at the readout's first bus reset. The
# bus couples into every held cell through its off switch (about 0.2 % of its swing), and the
# dark and light bursts leave it at different levels.
STORED_AT = 835e-9

# Column samples, in seconds from the start of each cell slot
RESET_AT = 23e-9             # A, 2 ns before bus_rst falls
RELEASED_AT = 42e-9          # R
SHARED_AT = 117e-9           # S, 3 ns before sel falls


def reading(name, step):
    """Whether a readout control is asserted in STEP from the burst start."""
    if not BURST_END <= step < READ_END:
        return False
    cell, offset = divmod(step - BURST_END, CELL_SLOT)
    if name == "col_en":
        return True
    if name.startswith("sel"):
        return int(name[3:]) == cell and READ_WINDOWS["sel"][0] <= offset < READ_WINDOWS["sel"][1]
    if name in READ_WINDOWS:
        begin, end = READ_WINDOWS[name]
        return begin <= offset < end
    return False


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


def pwl(name, start="t0", scale="s", high="vdd", readout=False):
    """PWL source of one burst control at node NAME_in. Each time is START + SCALE * t, so
    that alterparam can stretch the frames for slow calibration frames. With readout the
    source runs on through the 16 cell slots that follow the burst."""
    on = lambda step: (name in CONTROLS and active(name, step)) or (readout and reading(name, step))
    level = lambda asserted: "0" if asserted == (name in ACTIVE_LOW) else f"{{{high}}}"
    first = -FLUSH - WARM_UP
    last = READ_END if readout else BURST_END
    points = [("0", level(on(first - 1)))]
    for step in range(first, last + 1):
        if on(step - 1) != on(step):
            time = step * STEP
            points.append((f"{{{start}+{scale}*{time:.4g}}}", level(on(step - 1))))
            points.append((f"{{{start}+{scale}*{time:.4g}+{EDGE:g}}}", level(on(step))))
    return f"V{name} {name}_in 0 pwl({' '.join(f'{t} {v}' for t, v in points)})"

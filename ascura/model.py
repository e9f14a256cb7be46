import math

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 27.0


def kt(temp_c=TEMPERATURE_C):
    return BOLTZMANN * (temp_c + 273.15)


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def _conductance(g_load):
    if not isinstance(g_load, (int, float)) or not math.isfinite(g_load) or g_load < 0:
        raise ValueError(f"g_load must be a number at or above zero, got {g_load!r}")


def _share(r_switch, r_source):
    """Part of a sampled kT/C that the switch makes when a source resistance drives it. The
    source's own part is its noise band-limited by the same RC."""
    if r_switch is None:
        return 1.0
    _positive(r_switch=r_switch, r_source=r_source)
    return r_switch / (r_switch + r_source)


def degenerated(gm, gmb, gds, g_degeneration):
    """Transconductance and output conductance at the drain of a unit sink whose source sits on
    a degeneration of conductance g_degeneration. Sums over identical units give the sums."""
    _positive(gm=gm, g_degeneration=g_degeneration)
    _conductance(gmb)
    _conductance(gds)
    divider = g_degeneration / (g_degeneration + gm + gmb + gds)
    return gm * divider, gds * divider


# NOISE TERMS, V^2 REFERRED TO FD
# Each is a term of equations (8) to (10) of the reference with the pixel's own gains: a_x is
# FD to X (SF1 gain times the X divider), a_g FD to g, a_mem FD to the memory cell.

def cds_rst(c_x, a_x, temp_c=TEMPERATURE_C):
    """Clamp kT/C on X, the first term of equation (9)."""
    _positive(c_x=c_x, a_x=a_x)
    return kt(temp_c) / c_x / a_x**2


def cds_samp(c_s, a_g, temp_c=TEMPERATURE_C, r_switch=None, r_source=None):
    """Sample switch kT/C on g, the second term of equation (9)."""
    _positive(c_s=c_s, a_g=a_g)
    return kt(temp_c) / c_s * _share(r_switch, r_source) / a_g**2


def cds_sf(gm5, gm6, g_load, c_s, a_g, gamma, temp_c=TEMPERATURE_C, r_switch=None):
    """CDS follower thermal noise sampled on g, equation (10). With a switch resistance the
    follower's part of the sampling RC is taken, as in cds_samp."""
    _positive(gm5=gm5, gm6=gm6, c_s=c_s, a_g=a_g, gamma=gamma)
    _conductance(g_load)
    r_source = 1 / (gm5 + g_load)
    share = 1.0 if r_switch is None else 1 - _share(r_switch, r_source)
    return kt(temp_c) * gamma * (gm5 + gm6) / ((gm5 + g_load) * c_s) * share / a_g**2


def mem(c_mem, a_mem, temp_c=TEMPERATURE_C, r_switch=None, r_source=None):
    """Memory sampling kT/C, the first term of equation (8)."""
    _positive(c_mem=c_mem, a_mem=a_mem)
    return kt(temp_c) / c_mem * _share(r_switch, r_source) / a_mem**2


def mem_sf(gm3, gm4, g_load, c_mem, c_p, a_mem, gamma, temp_c=TEMPERATURE_C):
    """Write follower thermal noise on the cell, the second term of equation (8)."""
    _positive(gm3=gm3, gm4=gm4, c_mem=c_mem, c_p=c_p, a_mem=a_mem, gamma=gamma)
    _conductance(g_load)
    return kt(temp_c) * gamma * (gm3 + gm4) / ((gm3 + g_load) * (c_mem + c_p)) / a_mem**2


def mem_rst(c_p, c_mem, a_mem, residue=1.0, temp_c=TEMPERATURE_C):
    """Bus reset kT/C shared onto the cell, the third term of equation (8), times the part
    that the read decode leaves (1 with no decode)."""
    _positive(c_p=c_p, c_mem=c_mem, a_mem=a_mem)
    if not 0 <= residue <= 1:
        raise ValueError(f"residue must lie in 0 to 1, got {residue!r}")
    return c_p * kt(temp_c) / c_mem**2 * residue**2 / a_mem**2


def spectral(noise_v, gain):
    """A term integrated by .noise at its own node, referred to FD."""
    _positive(gain=gain)
    if not isinstance(noise_v, (int, float)) or not math.isfinite(noise_v) or noise_v < 0:
        raise ValueError(f"noise must be a finite number at or above zero, got {noise_v!r}")
    return (noise_v / gain) ** 2


# TOTAL AND GAIN

def total_uv(terms):
    """Root sum of squares of a term table {name: V^2 at FD}, in uV."""
    if not terms:
        raise ValueError("the term table is empty")
    for name, power in terms.items():
        if not isinstance(power, (int, float)) or not math.isfinite(power) or power < 0:
            raise ValueError(f"term {name} is not a noise power: {power!r}")
    return math.sqrt(sum(terms.values())) * 1e6


def stored_gain(*stages):
    """Stored-frame gain, the product of the stage gains."""
    if not stages:
        raise ValueError("no stage gains")
    _positive(**{f"stage{index}": gain for index, gain in enumerate(stages)})
    return math.prod(stages)


def gain_error_pct(model_gain, transistor_gain):
    _positive(model_gain=model_gain, transistor_gain=transistor_gain)
    return abs(model_gain / transistor_gain - 1) * 100

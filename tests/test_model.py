import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ascura import frames, model
from ascura.pixel_bench import device_names, frame_steps

CASES = Path(__file__).parent / "cases"
KELVIN_300 = 300 - 273.15
KTC_20FF_UV = 455.0          # sqrt(kT / 20 fF) at 300 K


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def uv(power):
    return math.sqrt(power) * 1e6


# TERMS
def test_clamp_ktc_of_20ff():
    assert uv(model.cds_rst(20e-15, 1.0, KELVIN_300)) == pytest.approx(KTC_20FF_UV, rel=0.002)


def test_terms_refer_through_their_gain():
    assert uv(model.cds_rst(20e-15, 2.0, KELVIN_300)) == pytest.approx(KTC_20FF_UV / 2, rel=0.002)
    assert uv(model.mem(20e-15, 0.5, KELVIN_300)) == pytest.approx(KTC_20FF_UV * 2, rel=0.002)


def test_sample_switch_takes_its_share_of_ktc():
    assert uv(model.cds_samp(20e-15, 1.0, KELVIN_300)) == pytest.approx(KTC_20FF_UV, rel=0.002)
    assert uv(model.cds_samp(20e-15, 1.0, KELVIN_300, 3e3, 1e3)) == pytest.approx(KTC_20FF_UV * math.sqrt(0.75), rel=0.002)
    assert uv(model.cds_samp(20e-15, 1.0, KELVIN_300, 1e3, 3e3)) == pytest.approx(KTC_20FF_UV * math.sqrt(0.25), rel=0.002)


def test_follower_noise_by_hand():
    # kT gamma (gm5 + gm6) / (gm5 C) with gamma 2/3 and gm6 = gm5 / 2 is kT/C
    assert uv(model.cds_sf(2e-4, 1e-4, 0, 20e-15, 1.0, 2 / 3, KELVIN_300)) == pytest.approx(KTC_20FF_UV, rel=0.002)
    # the switch of 3 kOhm against the follower's 5 kOhm leaves it 5/8 of that
    shared = model.cds_sf(2e-4, 1e-4, 0, 20e-15, 1.0, 2 / 3, KELVIN_300, r_switch=3e3)
    assert uv(shared) == pytest.approx(KTC_20FF_UV * math.sqrt(5 / 8), rel=0.002)
    # the memory follower sees C_MEM + C_P
    write = model.mem_sf(2e-4, 1e-4, 0, 10e-15, 10e-15, 1.0, 2 / 3, KELVIN_300)
    assert uv(write) == pytest.approx(KTC_20FF_UV, rel=0.002)


def test_bus_reset_residue():
    # C_P kT / C_MEM^2 with C_P = C_MEM is kT/C, and the decode leaves half of it in amplitude
    assert uv(model.mem_rst(20e-15, 20e-15, 1.0, 1.0, KELVIN_300)) == pytest.approx(KTC_20FF_UV, rel=0.002)
    assert uv(model.mem_rst(20e-15, 20e-15, 1.0, 0.5, KELVIN_300)) == pytest.approx(KTC_20FF_UV / 2, rel=0.002)
    with pytest.raises(ValueError):
        model.mem_rst(20e-15, 20e-15, 1.0, 1.5)


def test_spectral_term_referred():
    assert uv(model.spectral(100e-6, 0.5)) == pytest.approx(200, rel=1e-9)
    with pytest.raises(ValueError):
        model.spectral(-1e-6, 1.0)


@pytest.mark.parametrize("bad", [0, -20e-15, float("nan"), "20f", None])
def test_garbled_parameter_fails(bad):
    with pytest.raises(ValueError):
        model.cds_rst(bad, 1.0)


# TOTAL AND GAIN
def test_total_is_root_sum_of_squares():
    assert model.total_uv({"a": (300e-6) ** 2, "b": (400e-6) ** 2}) == pytest.approx(500, rel=1e-9)


@pytest.mark.parametrize("table", [{}, {"a": float("nan")}, {"a": "1e-8"}, {"a": -1e-8}, {"a": None}])
def test_missing_or_garbled_table_fails(table):
    with pytest.raises(ValueError):
        model.total_uv(table)


def test_stored_gain_and_error():
    assert model.stored_gain(0.8, 2.25, 0.96) == pytest.approx(1.728, rel=1e-9)
    assert model.gain_error_pct(1.05, 1.0) == pytest.approx(5.0, rel=1e-9)
    assert model.gain_error_pct(0.95, 1.0) == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(ValueError):
        model.stored_gain()
    with pytest.raises(ValueError):
        model.gain_error_pct(1.0, 0)


# BENCH
FIGURES = {
    "x_gain": 0.8, "front_gain": 0.8, "sample_gain": 1.25, "gain": 1.6, "write_gain": 1.0, "read_gain": 0.5, "share_k": 0.5,
    "x_cap_ff": 20.0, "g_cap_ff": 20.0, "cell_cap_ff": 20.0, "bus_cap_ff": 20.0,
    "cds_gm": 1e-4, "cds_gds": 0.0, "cds_sink_gm": 2e-5, "cds_sink_gmb": 0.0, "cds_sink_gds": 0.0,
    "cds_degeneration_gds": 1e-4, "sample_switch_gds": 1e-4,
    "write_gm": 1e-4, "write_gds": 0.0, "write_sink_gds": 0.0, "write_switch_gds": 2e-4, "cell_switch_gds": 2e-4,
    "sf1_noise_uv": 160.0, "cds_noise_uv": 0.0, "write_noise_uv": 0.0, "bias_cell_uv": 0.0,
    "vpre_cell_uv": 0.0, "vbn_cell_uv": 0.0, "vbs_cell_uv": 0.0,
    "read_noise_uv": 100.0, "share_noise_uv": 0.0, "reset_live_uv": 0.0, "read_slope": 0.2,
}


def test_term_table_by_hand():
    table = load_bench().terms(FIGURES, KELVIN_300)
    at_fd = {name: uv(row["at_fd"]) for name, row in table.items()}
    assert at_fd["cds_rst"] == pytest.approx(KTC_20FF_UV / 0.8, rel=0.002)
    # switch and follower both 10 kOhm, so the switch makes half of kT/C
    assert at_fd["cds_samp"] == pytest.approx(KTC_20FF_UV * math.sqrt(0.5) / 0.8, rel=0.002)
    assert at_fd["pix_sf"] == pytest.approx(200, rel=1e-6)
    # the column noise is taken back to the cell through the read-back slope, not through the
    # probes' 0.5 x 0.5
    assert at_fd["column_sf"] == pytest.approx(100 / 0.2 / 1.6, rel=1e-6)
    # the decode weight against the read-back's share of 0.2 / 0.5 leaves part of the bus kT/C
    residue = abs(frames.SHARE - 0.4) / 0.6
    assert at_fd["mem_rst"] == pytest.approx(KTC_20FF_UV * residue / 1.6, rel=0.002)


@pytest.mark.parametrize("broken", [{"x_gain": None}, {"sf1_noise_uv": "abc"}, {"gain": 0.0}, {"sample_gain": -1.0}])
def test_term_table_with_garbled_entry_fails(broken):
    with pytest.raises((ValueError, TypeError)):
        load_bench().terms({**FIGURES, **broken}, KELVIN_300)


def test_degenerated_unit():
    # gm 30 uS with gmb 6 uS on a 36 uS degeneration keeps half of gm
    gm, gds = model.degenerated(30e-6, 6e-6, 0.0, 36e-6)
    assert gm == pytest.approx(15e-6, rel=1e-9)
    assert gds == 0
    gm, gds = model.degenerated(30e-6, 6e-6, 1e-6, 36e-6)
    assert gds == pytest.approx(1e-6 * 36 / 73, rel=1e-9)
    # a stiffer degeneration keeps more of gm, never all of it
    assert model.degenerated(30e-6, 6e-6, 0.0, 360e-6)[0] == pytest.approx(30e-6 * 360 / 396, rel=1e-9)


@pytest.mark.parametrize("arguments", [(30e-6, 6e-6, 0.0, 0.0), (30e-6, -1e-6, 0.0, 36e-6), (None, 0.0, 0.0, 36e-6)])
def test_degenerated_unit_with_bad_entry_fails(arguments):
    with pytest.raises(ValueError):
        model.degenerated(*arguments)


def test_bias_parts_by_line():
    # stored gain 0.8 x 1.25 x 1.6 x 1.0 = 1.6 from the cell to FD
    figures = {**FIGURES, "vpre_cell_uv": 160.0, "vbn_cell_uv": 80.0, "vbs_cell_uv": 48.0, "bias_cell_uv": 240.0}
    parts = load_bench().bias_parts(figures)
    assert parts == pytest.approx({"vpre": 100.0, "vbn": 50.0, "vbs": 30.0, "together": 150.0}, rel=1e-9)
    table = load_bench().terms(figures, KELVIN_300)
    assert uv(table["bias"]["at_fd"]) == pytest.approx(150.0, rel=1e-9)


def test_bias_parts_with_missing_line_fails():
    figures = dict(FIGURES)
    del figures["vbs_cell_uv"]
    with pytest.raises(KeyError):
        load_bench().bias_parts(figures)


def test_stored_gain_takes_the_sample_switch_release():
    bench = load_bench()
    assert bench.stored_gain(FIGURES) == pytest.approx(1.6, rel=1e-9)
    figures = dict(FIGURES)
    del figures["sample_gain"]
    with pytest.raises(KeyError):
        bench.stored_gain(figures)


def test_term_table_with_missing_entry_fails():
    figures = dict(FIGURES)
    del figures["cell_cap_ff"]
    with pytest.raises(KeyError):
        load_bench().terms(figures, KELVIN_300)


def test_frame_steps_sign_and_frame():
    bench = load_bench()
    import numpy as np
    time = np.linspace(0, 1.2e-6, 2401)
    dark = {"time": time, "v(fd)": np.full_like(time, 1.8)}
    light = {"time": time, "v(fd)": np.full_like(time, 1.8)}
    for frame in range(16):
        begin = bench.START + frame * 50e-9
        light["v(fd)"] = np.where(time > begin + 30e-9, light["v(fd)"] - 0.01 * (frame + 1) * (time < begin + 50e-9), light["v(fd)"])
    for cell in range(16):
        dark[bench.CELLS[cell]] = np.full_like(time, 0.7)
        light[bench.CELLS[cell]] = np.full_like(time, 0.7 - 0.02 * (cell + 1))
    fd_steps, memory_steps = frame_steps(dark, light, bench.START, bench.CELLS)
    assert fd_steps[3] == pytest.approx(0.04, rel=1e-6)
    assert memory_steps[3] == pytest.approx(0.08, rel=1e-6)
    assert memory_steps[3] / fd_steps[3] == pytest.approx(2.0, rel=1e-6)


def graded_readout(bench, share, vsg=0.9, reset_charge=0.02, injection=0.025, gain=1.0):
    """Records of a graded burst and its readout: in each cell slot the column holds A until
    30 ns, R until 80 ns and S after, with the bus shared at ratio share."""
    time = np.linspace(0, 3.2e-6, 32001)
    stored = np.linspace(0.7, 0.3, 16)
    light = {"time": time, **{cell: np.full_like(time, level) for cell, level in zip(bench.CELLS, stored)}}
    column = np.full_like(time, vsg)
    for cell in range(16):
        start = bench.START + (frames.BURST_END + cell * frames.CELL_SLOT) * frames.STEP
        offset = time - start
        bus = share * stored[cell] + (1 - share) * reset_charge + injection
        column = np.where((offset >= 30e-9) & (offset < 80e-9), vsg + gain * reset_charge, column)
        column = np.where((offset >= 80e-9) & (offset < 125e-9), vsg + gain * bus, column)
    return light, {"time": time, bench.COLUMN: column}, stored


def test_read_back_slope_and_offset():
    bench = load_bench()
    light, column, _ = graded_readout(bench, frames.SHARE, gain=0.9)
    slope, offset = bench.read_back(light, column)
    assert slope == pytest.approx(0.9 * frames.SHARE, rel=1e-6)
    assert offset == pytest.approx(0.9 * 0.025, abs=1e-9)


def test_read_back_with_reset_and_sample_swapped_reads_wrong():
    bench = load_bench()
    light, column, _ = graded_readout(bench, frames.SHARE)
    column[bench.COLUMN] = 2 * 0.9 - column[bench.COLUMN]
    slope, _ = bench.read_back(light, column)
    assert slope == pytest.approx(-frames.SHARE, rel=1e-6)


def test_read_back_garbled_record_fails():
    bench = load_bench()
    light, column, _ = graded_readout(bench, frames.SHARE)
    column[bench.COLUMN][9500:9700] = np.nan
    with pytest.raises(ValueError):
        bench.read_back(light, column)


def test_readout_controls_follow_the_sequencer():
    # bus_rst for the first 25 ns of each 125 ns slot, sel for 45 to 120 ns, col_en throughout
    first = frames.BURST_END
    assert frames.reading("col_en", first) and frames.reading("col_en", frames.READ_END - 1)
    assert not frames.reading("col_en", frames.READ_END)
    assert frames.reading("bus_rst", first + 9) and not frames.reading("bus_rst", first + 10)
    slot3 = first + 3 * frames.CELL_SLOT
    assert not frames.reading("sel3", slot3 + 17)
    assert frames.reading("sel3", slot3 + 18) and frames.reading("sel3", slot3 + 47)
    assert not frames.reading("sel3", slot3 + 48) and not frames.reading("sel2", slot3 + 20)
    assert "t0+s*1.24e-06" in frames.pwl("sel3", readout=True)
    assert "1.24e-06" not in frames.pwl("sel3")


def test_chain_without_readout_stops_after_the_stored_levels():
    bench = load_bench()
    full = bench.chain_deck("header.spice", "cells.spice", 8).splitlines()
    short = bench.chain_deck("header.spice", "cells.spice", 8, readout=False).splitlines()
    runs = lambda lines: [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    stored = bench.START + frames.STORED_AT
    assert runs(full) == pytest.approx([stored + 1e-9, bench.START + frames.READ_END * frames.STEP])
    assert runs(short) == pytest.approx([stored + 1e-9] * 2)
    assert not any("chain_read.txt" in line for line in short)
    assert any(line.startswith("wrdata chain_read.txt") for line in full)
    # the bursts themselves are the same in both
    assert short[:short.index("reset")] == full[:full.index("reset")]


def test_temperature_from_header(tmp_path):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 0\n.param vdd=1.71\n")
    assert bench.temperature(header) == 0
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(ValueError):
        bench.temperature(header)


# DEVICE NAMES
def test_device_names_follow_extraction():
    names = device_names(CASES / "model_schematic.spice", CASES / "model_extracted.spice", "block")
    assert names["xmf"] == ["x2", "x3"]
    assert sorted(names["xms1"] + names["xms2"]) == ["x1", "x4"]
    assert device_names(CASES / "model_schematic.spice", CASES / "model_schematic.spice", "block")["xmf"] == ["xmf"]


def test_device_names_fail_on_a_missing_finger():
    with pytest.raises(ValueError):
        device_names(CASES / "model_schematic.spice", CASES / "model_extracted_short.spice", "block")
    with pytest.raises(ValueError):
        device_names(CASES / "model_schematic.spice", CASES / "model_extracted.spice", "nothing")


def test_device_names_share_fingers_between_parallel_copies():
    names = device_names(CASES / "parallel_schematic.spice", CASES / "parallel_extracted.spice", "block")
    assert names["xps"] == ["x3"]
    assert names["xpc1"] == ["x7", "x9"] and names["xpc2"] == ["x10", "x12"]
    assert names["xpd"] == ["x20", "x21"]
    with pytest.raises(ValueError):
        device_names(CASES / "parallel_schematic.spice", CASES / "parallel_extracted_short.spice", "block")


def test_rename_expands_fingers_in_lists_only():
    bench = load_bench()
    names = {"xcds": {"xmf": ["x2", "x3"], "xmsa": ["x6"]}, "xmem": {}, "xamp": {}}
    assert bench.rename("foreach device xcds.xmf xcds.xmsa", names) == "foreach device xcds.x2 xcds.x3 xcds.x6"
    assert bench.rename("let s = onoise.m.xcds.xmsa.msky130", names) == "let s = onoise.m.xcds.x6.msky130"
    assert bench.rename("v(xcds.x)", names) == "v(xcds.x)"
    with pytest.raises(ValueError):
        bench.rename("let s = onoise.m.xcds.xmf.msky130", names)

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "column_bias.spice"


def load():
    spec = importlib.util.spec_from_file_location("sink_match_bench", ROOT / "benches" / "sink_match.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def extracted(tmp_path, *devices):
    """column_bias's schematic with its replica sink XSU replaced by devices, as extraction
    renames and redraws it."""
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XSU ")]
    if len(lines) == len(SCHEMATIC.read_text().splitlines()):
        raise ValueError("no XSU in the schematic")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines[:1] + list(devices) + lines[1:]) + "\n")
    return netlist


def test_replica_found_under_its_extracted_name(tmp_path):
    netlist = extracted(tmp_path, "X7 rs vbsr rd gnd sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=2")
    probe = load().replica_probe(SCHEMATIC, netlist)
    assert probe == "@m.xbias.x7.msky130_fd_pr__nfet_01v8[id]"


def test_replica_missing_from_layout_fails(tmp_path):
    netlist = extracted(tmp_path, "X7 rs vbsr rd gnd sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=2 l=2")
    with pytest.raises(ValueError, match="xsu"):
        load().replica_probe(SCHEMATIC, netlist)


def test_replica_drawn_as_fingers_fails(tmp_path):
    netlist = extracted(tmp_path,
                        "X7 rs vbsr rd gnd sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.7 as=0.2 ps=1.7 w=0.5 l=2",
                        "X8 rd vbsr rs gnd sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.7 as=0.2 ps=1.7 w=0.5 l=2")
    with pytest.raises(ValueError, match="2 devices"):
        load().replica_probe(SCHEMATIC, netlist)


def test_schematic_without_replica_fails(tmp_path):
    schematic = tmp_path / "column_bias.spice"
    schematic.write_text(".subckt column_bias vdd gnd\nXSD rs vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2\n.ends column_bias\n")
    netlist = extracted(tmp_path, "X7 rs vbsr rd gnd sky130_fd_pr__nfet_01v8 w=1 l=2")
    with pytest.raises(ValueError, match="xsu"):
        load().replica_probe(schematic, netlist)

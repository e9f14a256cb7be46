from pathlib import Path

import pytest

from ascura.pixel_bench import extracted_blocks

CASES = Path(__file__).resolve().parent / "cases"


def test_extracted_blocks_known_netlist():
    assert extracted_blocks(CASES / "netlist_drawn.spice") == ["cds_stage", "memory_bank", "pixel_core", "column_bias"]


def test_extracted_blocks_follow_the_order_asked():
    blocks = ("memory_bank", "passive_amp", "cds_stage")
    assert extracted_blocks(CASES / "netlist_drawn.spice", blocks) == ["memory_bank", "cds_stage"]


def test_extracted_blocks_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="memory_bank"):
        extracted_blocks(CASES / "netlist_no_bank.spice")


def test_extracted_blocks_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        extracted_blocks(CASES / "no_such_netlist.spice")

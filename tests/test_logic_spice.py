"""benches/logic_spice.py: the synthesised logic as one SPICE line a kit cell."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def convert(tmp_path, verilog="logic_small.v"):
    out = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_spice.py"), str(CASES / verilog),
                           str(CASES / "logic_cells.spice"), str(out)], capture_output=True, text=True)
    return done, out


def test_pins_in_the_kit_order(tmp_path):
    done, out = convert(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt small clk d0 d1 q y VDD VSS"
    # outputs that an assign drives take the port's name; a constant 1 is the supply
    assert "x1 y d0 d1 VDD VSS sg13g2_nand2_1" in lines
    assert "x2 q clk y VDD VDD VSS sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends"


def test_unknown_cell_fails(tmp_path):
    text = (CASES / "logic_small.v").read_text().replace("sg13g2_nand2_1", "sg13g2_nand9_1")
    (tmp_path / "bad.v").write_text(text)
    out = tmp_path / "bad.spice"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_spice.py"), str(tmp_path / "bad.v"),
                           str(CASES / "logic_cells.spice"), str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "sg13g2_nand9_1" in done.stdout + done.stderr
    assert not out.exists()

# ==============================================================================
# test_loop_break.py    Loop break of an extracted block
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import loop_break  # noqa: E402

PLAN = loop_break.Break("tb/none", "ref", "ref_core", "pgate", "vdd vss drv pgate")

SCHEMATIC = """
.subckt ref_core vdd vss drv pgate
xdrive  drv    ngate  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2
xload   drv    mir    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4
xmirror ngate  pgate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=4
xkick   pgate  kick   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends ref_core
"""

# the drive device in two fingers, as the extraction splits it
EXTRACTED = """
.subckt ref vdd vss
X0 pgate ngate xcore_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=1
X1 xcore_tail ngate pgate vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=1
X2 pgate xcore_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3.2 l=4
X3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=40 l=4
X4 pgate xcore_kick vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5
C0 pgate xcore_mir 2.1f
.ends
"""


def core_lines(text):
    ports, body = loop_break.subcircuit(text, "ref_core")
    return ports, {line.split()[0]: line.split()[1:5] for line in body}


def test_drivers_move_to_drv():
    ports, devices = core_lines(loop_break.netlist_with_core(EXTRACTED, SCHEMATIC, PLAN))
    assert ports == ["vdd", "vss", "drv", "pgate"]
    assert devices["X0"][0] == "drv" and devices["X1"][2] == "drv"
    assert devices["X2"][:2] == ["drv", "mir"]
    # gates and the start-up pull-down stay on the loop's net
    assert devices["X3"][1] == "pgate"
    assert devices["X4"][0] == "pgate"
    assert devices["C0"][:2] == ["pgate", "mir"]


def test_schematic_core_is_kept():
    text = SCHEMATIC + EXTRACTED
    assert loop_break.netlist_with_core(text, SCHEMATIC, PLAN) == text


def test_changed_driver_fails():
    drawn = EXTRACTED.replace("w=3.2 l=4", "w=6.4 l=4")
    with pytest.raises(loop_break.BreakError, match="3.2 um"):
        loop_break.netlist_with_core(drawn, SCHEMATIC, PLAN)


def test_missing_block_fails():
    with pytest.raises(loop_break.BreakError, match="no ref"):
        loop_break.netlist_with_core(".subckt other a b\n.ends\n", SCHEMATIC, PLAN)


def test_unterminated_subcircuit_fails():
    with pytest.raises(loop_break.BreakError, match="no .ends"):
        loop_break.netlist_with_core(EXTRACTED.replace(".ends", ""), SCHEMATIC, PLAN)

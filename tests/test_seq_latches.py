import pytest

from benches.stimuli import pd_latch_names
from ventap.seq_latches import nodeset_lines, reset_latches

GATES = """.SUBCKT ventap_seq clk pd ready vdd vss
X0 1 boost vdd vss sg13g2_inv_1
X104 settled clock_gate.gated_clk 37 91 vdd vss sg13g2_dfrbpq_1
X116 clock_gate.gated_clk clk clock_gate.enable vdd vss sg13g2_lgcp_1
.ENDS ventap_seq
"""


def test_flip_flop_and_clock_gate_latches_in_reset():
    latches = reset_latches(GATES)
    assert ("x104", "net5", 0) in latches and ("x104", "net2", 1) in latches
    assert ("x104", "net6", 1) in latches and ("x104", "net4", 0) in latches
    assert ("x116", "int_gate", 1) in latches and ("x116", "net1", 0) in latches
    assert len(latches) == 13
    assert not any(instance == "x0" for instance, _, _ in latches)


def test_nodeset_levels_follow_the_reset_state():
    lines = nodeset_lines("xa.xseq", GATES).splitlines()
    assert ".nodeset v(xa.xseq.x104.net5)={0}" in lines
    assert ".nodeset v(xa.xseq.x104.net2)={vdd}" in lines
    assert ".nodeset v(xa.xseq.x116.int_gate)={vdd}" in lines


def test_pd_names_cover_both_copies():
    names = pd_latch_names(GATES)
    assert "xa.xseq.x104.net5" in names and "xb.xseq.x116.net1" in names
    assert "xb.xcore.xdline.xff23.sb" in names
    assert len(names) == 2 * (24 * 4 + 13)


def test_unknown_sequential_cell_fails():
    with pytest.raises(ValueError, match="no reset state"):
        reset_latches(GATES + "X9 q clk d vdd vss sg13g2_dfrbp_1\n")


def test_netlist_without_flip_flop_fails():
    with pytest.raises(ValueError, match="no flip-flop"):
        reset_latches("X0 1 boost vdd vss sg13g2_inv_1\n")

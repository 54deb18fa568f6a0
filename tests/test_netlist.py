# ------------------------------------------------------------------
# test_netlist.py : loop break of the bias netlist
# ------------------------------------------------------------------

import pytest

from kantri.netlist import NetlistError, break_gate

PFET = "sky130_fd_pr__pfet_01v8_lvt"
BIAS = f"""* bias
.subckt bias vdd vss ibias vbp
X0 vdd vdd vdd vdd {PFET} w=4 l=2
X1 src vbp vdd vdd {PFET} w=4
+ l=2
X2 amp vpb vdd vdd {PFET} w=4 l=2
X3 vbp amp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
xtop a vbp b c {PFET} w=4 l=2
"""


def test_replica_gate_moves_to_the_new_port():
    text = break_gate(BIAS, "bias", "vbp", PFET, "vbp_loop")
    assert ".subckt bias vdd vss ibias vbp vbp_loop" in text
    assert f"X1 src vbp_loop vdd vdd {PFET} w=4 l=2" in text
    assert f"X0 vdd vdd vdd vdd {PFET}" in text
    assert f"xtop a vbp b c {PFET}" in text


def test_inner_net_is_brought_out_before_the_new_port():
    text = BIAS.replace("X1 src vbp vdd vdd", "X1 src rep vdd vdd")
    text = break_gate(text, "bias", "rep", PFET, "loopin")
    assert ".subckt bias vdd vss ibias vbp rep loopin" in text
    assert f"X1 src loopin vdd vdd {PFET}" in text


def test_instances_outside_the_cell_are_left():
    # the same device after .ends is not counted as a second replica
    text = BIAS + f".subckt other vbp\nX9 d vbp s s {PFET} w=4 l=2\n.ends\n"
    assert "X9 d vbp s s" in break_gate(text, "bias", "vbp", PFET, "vbp_loop")


@pytest.mark.parametrize("extra", [
    f"X4 src2 vbp vdd vdd {PFET} w=4 l=2\n",
    f"X4 vdd vbp src2 vdd {PFET} w=4 l=2\n",
])
def test_two_candidates_fail_in_either_order(extra):
    for text in (BIAS.replace("X0 ", extra + "X0 "), BIAS.replace(".ends", extra + ".ends")):
        with pytest.raises(NetlistError, match="2 instances"):
            break_gate(text, "bias", "vbp", PFET, "vbp_loop")


def test_no_candidate_fails():
    with pytest.raises(NetlistError, match="0 instances"):
        break_gate(BIAS, "bias", "nokit", PFET, "vbp_loop")


def test_shorted_device_is_not_a_candidate():
    text = BIAS.replace("X1 src vbp vdd vdd", "X1 vbp vbp vdd vdd")
    with pytest.raises(NetlistError, match="0 instances"):
        break_gate(text, "bias", "vbp", PFET, "vbp_loop")


def test_missing_cell_and_taken_port_fail():
    with pytest.raises(NetlistError, match="no subcircuit"):
        break_gate(BIAS, "nokit", "vbp", PFET, "vbp_loop")
    with pytest.raises(NetlistError, match="already has"):
        break_gate(BIAS, "bias", "vbp", PFET, "ibias")


def test_garbled_instance_fails():
    text = BIAS.replace("X1 src vbp vdd vdd", "X1 src vbp vdd")
    with pytest.raises(NetlistError, match="terminals"):
        break_gate(text, "bias", "vbp", PFET, "vbp_loop")

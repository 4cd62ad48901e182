from piglux import extracted

NETLIST = """* test
.subckt blk a b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0 w=2 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=5 pd=9 as=5 ps=9 w=2 l=1
X4 a h b vss sky130_fd_pr__nfet_01v8 ad=1
+ pd=4 as=2 ps=6 w=2 l=1
C0 a vss 1.5f
.ends
"""


def test_fingers_joined_with_their_areas_and_dummies_dropped():
    text, before, after = extracted.join(NETLIST)
    lines = text.splitlines()
    assert (before, after) == (5, 3)
    joined = [line for line in lines if line.startswith("X0 ")][0]
    # X1 is X0 turned round: its as (0) counts as X0's ad side and its ad (3) as X0's as side
    assert joined == "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=2.5 ps=7 w=2 l=1 m=2 mult=2"
    assert any(line.startswith("X2 ") and "m=" not in line for line in lines)
    assert not any(line.startswith("X3 ") for line in lines)
    assert any(line.startswith("X4 a h b vss") and "pd=4" in line for line in lines)
    assert "C0 a vss 1.5f" in lines and lines[-1] == ".ends"

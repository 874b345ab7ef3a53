import pytest

from kazrc import fingers

NETLIST = """* extracted
.subckt int1 a b vss
X0 out g vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=1
X1 vss g out vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=10.0 as=3.0 ps=30.0 w=20 l=1
X2 out h vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X3 out g vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X4 a b vss sky130_fd_pr__res_high_po_1p41 l=42.2
C0 out vss 12.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_with_swapped_ends_become_one_device():
    text, before, after = fingers.merge(NETLIST, "int1")
    assert (before, after) == (4, 3)
    merged = devices(text)["X0"].split()
    assert merged[1:6] == ["out", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in merged[6:])
    assert float(values["w"]) == 40 and values["nf"] == "2"
    # X1 has its drain on vss: its 3.0 um2 lands on out, its 1.0 um2 on vss
    assert float(values["ad"]) == pytest.approx(2.9 + 3.0)
    assert float(values["as"]) == pytest.approx(5.8 + 1.0)
    assert float(values["pd"]) == pytest.approx(20.29 + 30.0)
    assert float(values["ps"]) == pytest.approx(40.58 + 10.0)
    assert "X1" not in devices(text)


def test_other_gate_or_length_stays_apart_and_the_rest_is_kept():
    text, _, _ = fingers.merge(NETLIST, "int1")
    kept = devices(text)
    assert "nf=1" in kept["X2"] and "nf=1" in kept["X3"]
    assert "X4 a b vss sky130_fd_pr__res_high_po_1p41 l=42.2" in text
    assert "C0 out vss 12.5f" in text


@pytest.mark.parametrize("broken", [
    NETLIST.replace(" ad=2.9 pd=20.29 as=5.8", " pd=20.29 as=5.8"),
    NETLIST.replace("w=20 l=1\nX1", "w=20 l=1 m=2\nX1"),
    NETLIST.replace("ps=30.0", "ps=thirty"),
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace(".subckt int1", ".subckt int2"),
])
def test_garbled_or_missing_subcircuit_raises(broken):
    with pytest.raises(ValueError):
        fingers.merge(broken, "int1")

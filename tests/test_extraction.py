"""Wiring capacitance read from extracted netlists"""

import pytest

from irota import extraction


def netlist(ring_load=12.0, coupling=0.0, garble=None):
    """A flat ring with every node at ring_load fF (p0 split into a coupling part), and two leaves."""
    lines = [".subckt delay_cell inp inn outp outn vbn vbp vdd vss",
             "X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=17 l=0.5",
             "C0 outp vss 2f", "C1 outn vss 2.0e-15", "C2 inp vss 1f", "C3 inn vss 1f",
             ".ends",
             ".subckt converter inp inn out vbc vdd vss",
             "C0 inp vss 0.5f", "C1 inn vss 0.5fF", "C2 out vss 4f",
             ".ends",
             ".subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss"]
    for index, node in enumerate(extraction.RING_NODES):
        if node == "p0" and coupling:
            lines += [f"C{index} {node} vss {ring_load - coupling}f", f"C{index}x {node}",
                      f"+ vbn {coupling}f"]
        else:
            lines.append(f"C{index} {node} vss {ring_load}f")
    if garble:
        lines.append(garble)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_farads():
    assert extraction.farads("1.5f") == pytest.approx(1.5e-15)
    assert extraction.farads("2e-15") == pytest.approx(2e-15)
    assert extraction.farads("0.3fF") == pytest.approx(0.3e-15)
    assert extraction.farads("1p") == pytest.approx(1e-12)
    with pytest.raises(extraction.ExtractionError):
        extraction.farads("abc")
    with pytest.raises(extraction.ExtractionError):
        extraction.farads("1meg")


def test_hop_known_answer():
    # 12 fF a ring node less 2 fF of cell output, 1 fF of cell input and 0.5 fF of converter input
    hop = extraction.hop_load(netlist())
    assert hop == pytest.approx(8.5e-15, rel=1e-9)


def test_hop_follows_the_ring():
    # Twice the ring's wiring gives 12 fF more a node, not twice the hop
    assert extraction.hop_load(netlist(ring_load=24.0)) == pytest.approx(20.5e-15, rel=1e-9)


def test_coupling_counts_on_both_nets():
    loads = extraction.node_loads(netlist(coupling=3.0), "ring")
    assert loads["p0"] == pytest.approx(12e-15)
    assert loads["vbn"] == pytest.approx(3e-15)
    assert extraction.hop_load(netlist(coupling=3.0)) == pytest.approx(8.5e-15, rel=1e-9)


def test_one_long_hop_moves_the_mean():
    # One node of sixteen at 28 fF in place of 12 fF moves the mean by 1 fF
    text = netlist().replace("C0 p0 vss 12.0f", "C0 p0 vss 28.0f")
    assert extraction.hop_load(text) == pytest.approx(9.5e-15, rel=1e-9)
    loads = extraction.ring_loads(text)
    assert max(loads, key=loads.get) == "p0"


def test_hierarchical_ring_keeps_its_own_wires():
    # A ring that places its leaves carries only the wires between them, whatever the leaves hold
    text = netlist().replace(".subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss",
                             ".subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss\n"
                             "Xcell0 p0 n0 p1 n1 vbn vbp vdd vss delay_cell")
    assert not extraction.flat(text, "ring") and extraction.flat(netlist(), "ring")
    assert extraction.hop_load(text) == pytest.approx(12e-15, rel=1e-9)


def test_missing_cell_fails():
    text = netlist().replace(".subckt ring", ".subckt rung")
    with pytest.raises(extraction.ExtractionError, match="ring"):
        extraction.hop_load(text)


def test_truncated_netlist_fails():
    text = netlist()
    with pytest.raises(extraction.ExtractionError):
        extraction.hop_load(text[:text.rindex(".ends")])


def test_garbled_capacitor_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.hop_load(netlist(garble="C99 p3 vss twelve"))
    with pytest.raises(extraction.ExtractionError):
        extraction.hop_load(netlist(garble="C99 p3 vss"))
    with pytest.raises(extraction.ExtractionError):
        extraction.hop_load(netlist(garble="C99 p3 vss -1f"))


# Merging like parallel fingers

FINGERS = """* cell, extracted by Magic
.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=0.6 ps=4.5 w=4 l=0.5
X4 c b a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=1.2 ps=8.6 w=4 l=0.5
X5 a b c vss sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5
C0 a vss 1.5f
C1 a b 0.2f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_like_fingers_merge():
    print("merge: three like fingers, two mirrored end fingers, one other model")
    found = devices(extraction.merged(FINGERS))
    assert len(found) == 3
    inner = [words for words in found if "ad=0.6" in words and "sky130_fd_pr__nfet_01v8" in words]
    assert len(inner) == 1 and "m=3" in inner[0] and "mult=3" in inner[0]
    # An end finger read from its other side is the same device, with its junctions swapped too
    end = [words for words in found if "ad=1.2" in words or "as=1.2" in words]
    assert len(end) == 1 and "m=2" in end[0] and "mult=2" in end[0]
    other = [words for words in found if "sky130_fd_pr__pfet_01v8" in words]
    assert len(other) == 1 and not any(word.startswith("m=") for word in other[0])


def test_merge_keeps_every_capacitor_and_the_cell():
    text = extraction.merged(FINGERS)
    assert "C0 a vss 1.5f" in text and "C1 a b 0.2f" in text
    assert text.splitlines()[1] == ".subckt cell a b c vss" and text.rstrip().endswith(".ends")


def test_merge_keeps_unlike_sizes_apart():
    text = FINGERS.replace("X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.5",
                           "X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=1")
    found = devices(extraction.merged(text))
    assert len(found) == 4
    assert sum("m=2" in words for words in found) == 2


def test_merge_refuses_garbled_or_multiplied_devices():
    with pytest.raises(extraction.ExtractionError):
        extraction.merged(FINGERS.replace("w=4 l=0.5\nX1", "w=4 l=0.5 m=2\nX1"))
    with pytest.raises(extraction.ExtractionError):
        extraction.merged(FINGERS.replace("ps=4.5 w=4 l=0.5\nX1", "ps=4.5 w4 l=0.5\nX1"))


def test_pair_part_of_the_hop():
    # 5 fF between p_i and n_i in the ring, of which the leaves hold 1 + 0.5 + 0.25 fF
    text = netlist()
    text = text.replace("C0 outp vss 2f", "C0 outp vss 2f\nC9 outp outn 1f\nC10 inp inn 0.5f")
    text = text.replace("C2 out vss 4f", "C2 out vss 4f\nC9 inn inp 0.25f")
    couplings = "\n".join(f"Cx{index} n{index} p{index} 5f" for index in range(8))
    text = text.replace(".ends\n", ".ends\n", 2)
    text = text[:text.rindex(".ends")] + couplings + "\n.ends\n"
    assert extraction.pair_load(text, "ring", "p3", "n3") == pytest.approx(5e-15)
    assert extraction.hop_pair(text) == pytest.approx(3.25e-15, rel=1e-9)
    # A hierarchical ring keeps its whole pair coupling
    flat_text = text.replace(".subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss",
                             ".subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss\n"
                             "Xcell0 p0 n0 p1 n1 vbn vbp vdd vss delay_cell")
    assert extraction.hop_pair(flat_text) == pytest.approx(5e-15, rel=1e-9)


def test_bias_wires_outside_the_cells():
    # 100 fF on the ring's vbn less eight cells' 5 fF each, and vbc less eight converters' 2 fF
    text = netlist().replace("C3 inn vss 1f", "C3 inn vss 1f\nC20 vbn vss 5f")
    text = text.replace("C2 out vss 4f", "C2 out vss 4f\nC20 vbc vss 2f")
    text = text[:text.rindex(".ends")] + "C90 vbn vss 100f\nC91 vbc vss 30f\nC92 vbp vdd 7f\n.ends\n"
    wires = extraction.bias_wires(text)
    assert wires["vbn"] == pytest.approx(60e-15) and wires["vbc"] == pytest.approx(14e-15)
    assert wires["vbp"] == pytest.approx(7e-15)
    with pytest.raises(extraction.ExtractionError):
        extraction.bias_wires(text.replace("C90 vbn vss 100f", "C90 vbn vss 10f"))


def test_side_devices_by_their_nets():
    flat = """.subckt delay_cell inp inn outp outn vbn vbp vdd vss
X1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 m=3 mult=3
X2 vdd outn outn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=2 mult=2
X3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=2 mult=2
X4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8
X5 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.5 m=4 mult=4
X6 tail tail tail vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.5
.ends
"""
    found = extraction.side_devices(flat)
    # The diode drawn source side first still counts, the other side's diode and the pair do not
    assert found["diode"] == ["x2.msky130_fd_pr__pfet_01v8_lvt"]
    assert found["load"] == ["x1.msky130_fd_pr__pfet_01v8_lvt"]
    assert found["tail"] == ["x4.msky130_fd_pr__nfet_01v8"]
    # The other side has its diode but no vbp load here, which must fail
    with pytest.raises(extraction.ExtractionError, match="load"):
        extraction.side_devices(flat, "outp")
    schematic = ".subckt delay_cell inp inn outp outn vbn vbp vdd vss\nXsidep inp outn tail vbp vdd vss delay_cell_side\n.ends\n"
    assert extraction.side_devices(schematic)["diode"] == ["xsidep.xdiode.msky130_fd_pr__pfet_01v8_lvt"]

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, join_fingers, ports_of  # noqa: E402

PORTS = ["vreg", "VSS", "tank_p", "tank_n"]


def cell(body, ports="tank_n VSS"):
    return f"* extracted\n.subckt vco {ports}\n{body}\nCrail vreg VSS 1f\nCtank tank_p tank_n 1f\n.ends\n"


def test_fingers_of_one_device_join_with_their_widths_and_diffusions():
    body = """X0 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 tail tank_n tank_p tail sky130_fd_pr__pfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
C0 tank_p VSS 1f
X2 vreg x tank_n VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15"""
    text = join_fingers(cell(body), PORTS)
    lines = text.splitlines()
    assert ".subckt vco vreg VSS tank_p tank_n" in lines
    pair = [line for line in lines if "pfet" in line]
    assert pair == ["X0 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=11 as=33 pd=22 ps=44"]
    assert "C0 tank_p VSS 1f" in lines
    assert sum("nfet" in line for line in lines) == 1


def test_fingers_of_other_gates_lengths_or_widths_stay_apart():
    body = """X0 a g1 b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 a g2 b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 a g1 b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 a g1 b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 a g1 c VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
C1 vreg tank_p 1f"""
    text = join_fingers(cell(body), PORTS)
    assert sum("nfet" in line for line in text.splitlines()) == 5
    assert "nf=1" in text and "nf=2" not in text


def test_no_joined_device_passes_the_kit_width_limit():
    body = "\n".join(f"X{n} vreg g VSS VSS sky130_fd_pr__nfet_01v8 w=361.11 l=10" for n in range(5))
    text = join_fingers(cell(body + "\nC0 tank_p VSS 1f"), PORTS)
    widths = [float(line.split("w=")[1].split()[0]) for line in text.splitlines() if "nfet" in line]
    assert widths == pytest.approx([722.22, 722.22, 361.11])
    assert sum(widths) == pytest.approx(5 * 361.11)


def test_suffixes_are_read():
    body = "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=4.6k as=2 pd=1 ps=1 w=5 l=150m\nC0 vreg tank_p 1f"
    assert "ad=4600" in join_fingers(cell(body), PORTS)
    assert merge_fingers.number("2.5meg") == pytest.approx(2.5e6)
    assert merge_fingers.number("3u") == pytest.approx(3e-6)


def test_garbled_or_incomplete_netlists_fail():
    with pytest.raises(NetlistError):
        join_fingers("* nothing\n", PORTS)
    with pytest.raises(NetlistError):
        join_fingers(".subckt vco a\nX0 a g b VSS sky130_fd_pr__nfet_01v8 w=5\n", PORTS)
    with pytest.raises(NetlistError):
        join_fingers(cell("X0 a g b VSS sky130_fd_pr__nfet_01v8 w=five l=1\nC0 vreg tank_p 1f"), PORTS)
    with pytest.raises(NetlistError):
        join_fingers(cell("X0 a g b VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=2\nC0 vreg tank_p 1f"), PORTS)
    with pytest.raises(NetlistError):
        join_fingers(".subckt vco a\nC0 vreg tank_p 1f\n.ends\n", PORTS)


def test_ports_come_from_the_schematic_line():
    assert ports_of("**.subckt x a\n.subckt vco vreg VSS vtune\nXM1 a b c d m\n.ends") == ["vreg", "VSS", "vtune"]
    with pytest.raises(NetlistError):
        ports_of(".subckt other a b\n.ends")

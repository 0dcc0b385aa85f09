import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import BadNetlist, merge  # noqa: E402

FINGER = "sky130_fd_pr__nfet_g5v0d10v5"


def netlist(*devices):
    return [".subckt core a b g vss", *devices, "C0 a vss 1.5f", ".ends core"]


def test_parallel_fingers_add_up_in_both_orientations():
    lines = merge(netlist(f"X0 a g b vss {FINGER} ad=1 pd=10 as=2 ps=20 w=10 l=1.5",
                          f"X1 b g a vss {FINGER} ad=3 pd=30 as=4 ps=40 w=10 l=1.5",
                          f"X2 a g b vss {FINGER} ad=5 pd=50 as=6 ps=60 w=5 l=1.5"))
    devices = [line for line in lines if line.startswith("X")]
    assert devices == [f"X0 a g b vss {FINGER} ad=10 pd=100 as=11 ps=110 w=25 l=1.5 nf=3"]
    assert "C0 a vss 1.5f" in lines and lines[-1] == ".ends core"


def test_another_gate_or_length_stays_apart():
    lines = merge(netlist(f"X0 a g b vss {FINGER} ad=1 pd=1 as=1 ps=1 w=10 l=1.5",
                          f"X1 a b b vss {FINGER} ad=1 pd=1 as=1 ps=1 w=10 l=1.5",
                          f"X2 a g b vss {FINGER} ad=1 pd=1 as=1 ps=1 w=10 l=2"))
    assert sum(line.startswith("X") for line in lines) == 3


def test_suffixes_are_read():
    lines = merge(netlist(f"X0 a g b vss {FINGER} ad=1k pd=2 as=3 ps=4u w=10 l=1.5",
                          f"X1 a g b vss {FINGER} ad=1 pd=2 as=3 ps=4 w=10 l=1.5"))
    device = next(line for line in lines if line.startswith("X"))
    assert "ad=1001" in device and "ps=4 " in device


def test_garbled_transistor_fails():
    with pytest.raises(BadNetlist, match="not a number"):
        merge(netlist(f"X0 a g b vss {FINGER} ad=x pd=1 as=1 ps=1 w=10 l=1"))
    with pytest.raises(BadNetlist, match="no w"):
        merge(netlist(f"X0 a g b vss {FINGER} ad=1 pd=1 as=1 ps=1 l=1"))
    with pytest.raises(BadNetlist, match="no .ends"):
        merge([".subckt core a", f"X0 a g b vss {FINGER} ad=1 pd=1 as=1 ps=1 w=1 l=1"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr

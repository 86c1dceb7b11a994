# ============================================================================
# test_boost_probe.py  Cascode gates broken out of the OTA netlist
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import boost_probe  # noqa: E402

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends
.subckt ota inp inn out ib vdd vss
XM6 out boost_n fold_minus vss sky130_fd_pr__nfet_01v8 L=0.5 W=12
+ nf=1 m=1
XM8 out boost_p load_minus vdd sky130_fd_pr__pfet_01v8 L=0.5 W=36 nf=6 m=1
XM12 boost_n fold_minus boost_n_tail boost_n_tail sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 m=1
XCBN boost_n vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
.ends
"""


def test_gates_on_their_own_ports():
    text = boost_probe.probe_subckt(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt ota_probe inp inn out ib vdd vss boost_n gate_n boost_p gate_p"
    assert lines[1].startswith("XM6 out gate_n fold_minus vss sky130_fd_pr__nfet_01v8")
    assert lines[1].endswith("nf=1 m=1")
    assert lines[2].startswith("XM8 out gate_p load_minus vdd")
    assert "XM12 boost_n fold_minus" in text
    assert "XCBN boost_n vss" in text
    assert lines[-1] == ".ends ota_probe"


def test_second_cascode_on_one_booster_fails():
    netlist = NETLIST.replace("XM12 boost_n", "XM9 out boost_n fold_plus vss sky130_fd_pr__nfet_01v8 L=1 W=1\nXM12 boost_n")
    with pytest.raises(SystemExit):
        boost_probe.probe_subckt(netlist)


def test_missing_ota_fails():
    with pytest.raises(SystemExit):
        boost_probe.probe_subckt(NETLIST.replace(".subckt ota ", ".subckt amp "))

# ==============================================================================
# test_layout.py           extraction merge and netlist tools
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import merge_parallel                                    # noqa: E402
import net_capacitance                                   # noqa: E402
from winbidi import bench                                # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.58 ps=4.29 w=4 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=2 l=1
X3 a b vss sky130_fd_pr__res_high_po_5p73 l=1.9
X4 a b vss sky130_fd_pr__res_high_po_5p73 l=1.9
X5 a vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X6 a vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw0 a b 2f
Cw1 a vss 1.5e-15
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


# ------------------------------------------------------------------------------
# Parallel merge
# ------------------------------------------------------------------------------

def test_fingers_in_both_orientations_merge_with_their_areas_summed():
    merged, before, after = merge_parallel.merge(NETLIST.splitlines())
    assert (before, after) == (7, 5)
    fingers = [line for line in devices(merged) if "w=4" in line]
    assert len(fingers) == 1
    _, nodes, _, params = merge_parallel.parse_device(fingers[0])
    assert nodes == ["a", "g", "b", "vss"]
    assert params["m"] == "2"
    # drain a: 0.58 from X0 and 0.58 from X1 turned round; source b: 1.16 and 0.2
    assert float(params["ad"]) == pytest.approx(0.58)
    assert float(params["as"]) == pytest.approx((1.16 + 0.2) / 2)
    assert float(params["ps"]) == pytest.approx((8.58 + 1.0) / 2)


def test_other_widths_resistors_and_wiring_stay_apart():
    merged, _, _ = merge_parallel.merge(NETLIST.splitlines())
    assert len([line for line in devices(merged) if " w=2 " in line]) == 1
    assert len([line for line in devices(merged) if "res_high_po" in line]) == 2
    assert not any("m=" in line for line in devices(merged) if "res_high_po" in line)
    capacitors = [line for line in devices(merged) if "cap_mim" in line]
    assert len(capacitors) == 1 and capacitors[0].endswith("m=2")
    assert [line for line in merged if line.startswith("Cw")] == ["Cw0 a b 2f",
                                                                  "Cw1 a vss 1.5e-15"]


def test_garbled_device_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b"])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=1"])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.value("4x")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["merge_parallel", str(tmp_path / "none.spice"),
                                      str(tmp_path / "out.spice")])
    assert merge_parallel.main() == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    monkeypatch.setattr(sys, "argv", ["merge_parallel", str(empty), str(tmp_path / "out.spice")])
    assert merge_parallel.main() == 1


# ------------------------------------------------------------------------------
# Net capacitance
# ------------------------------------------------------------------------------

def test_net_capacitance_counts_every_plate_once():
    totals = net_capacitance.net_capacitance(NETLIST.splitlines(), ["a", "b", "vss"])
    assert totals["a"] == pytest.approx(3.5e-15)
    assert totals["b"] == pytest.approx(2e-15)
    assert totals["vss"] == pytest.approx(1.5e-15)


def test_net_capacitance_needs_capacitors():
    with pytest.raises(merge_parallel.NetlistError):
        net_capacitance.net_capacitance(["X0 a b vss sky130_fd_pr__res_high_po_5p73 l=1"], ["a"])
    with pytest.raises(merge_parallel.NetlistError):
        net_capacitance.net_capacitance(["Cw0 a b"], ["a"])


# ------------------------------------------------------------------------------
# Netlist sources named in the bench logs
# ------------------------------------------------------------------------------

def test_sources_tell_extracted_from_schematic(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* rx_frontend, extracted by the project\n"
                         ".subckt rx_frontend a b\nX0 a b c d m\nX1 a b c d m\nCw0 a b 1f\n"
                         ".ends rx_frontend\n"
                         ".subckt slicer a b\nX0 a b c d m\n.ends slicer\n")
    sources = bench.netlist_sources([extracted])
    assert sources == {"rx_frontend": ("extracted", 2), "slicer": ("schematic", 1)}
    assert "rx_frontend extracted (2 instances)" in bench.describe_sources([extracted])

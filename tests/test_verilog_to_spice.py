import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import verilog_to_spice as v2s  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GATES_V = os.path.join(CASES, "gates.v")
GATES_SPICE = os.path.join(CASES, "gates.spice")


def gates():
    with open(GATES_V) as stream:
        return stream.read()


def convert(text, ports=None):
    return v2s.convert(text, v2s.read_cells(GATES_SPICE), "top", ports)


# known netlist

def test_ports_follow_the_module_with_buses_msb_first():
    ports, _, _, _ = convert(gates())
    assert ports == ["clk", "d", "q", "tie", "bus_1", "bus_0"]


def test_port_order_can_be_given():
    ports, _, _, _ = convert(gates(), ["bus", "tie", "q", "d", "clk"])
    assert ports == ["bus_1", "bus_0", "tie", "q", "d", "clk"]


def test_instances_take_the_kit_pin_order_and_supplies():
    _, lines, used, skipped = convert(gates())
    assert "x_2_ d vss vss vdd vdd _0_ cell__inv_1" in lines
    assert "x_4_ q vss vss vdd vdd bus_1 cell__inv_1" in lines
    assert used == {"cell__inv_1": 2, "cell__dff_1": 1, "cell__conb_1": 1}
    assert skipped == 1


def test_assigned_net_takes_the_port_name():
    _, lines, _, _ = convert(gates())
    flop = [line for line in lines if line.endswith("cell__dff_1")][0]
    assert flop == "xreg_state_0 clk _0_ vss vss vdd vdd q nc_reg_state_0__q_n cell__dff_1"


def test_tie_cell_drives_both_constants():
    _, lines, _, _ = convert(gates())
    assert "x_3_ vss vss vdd vdd tie bus_0 cell__conb_1" in lines


def test_written_file_holds_the_cells_verbatim(tmp_path):
    output = tmp_path / "top.spice"
    assert v2s.main([GATES_V, GATES_SPICE, str(output), "--top", "top"]) == 0
    text = output.read_text()
    assert ".subckt top vdd vss clk d q tie bus_1 bus_0\n" in text
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n" in text
    assert "cell__tap_1" not in text


# faults that must fail

def test_wrong_port_list_fails():
    with pytest.raises(v2s.NetlistError, match="expected"):
        convert(gates(), ["clk", "d", "q", "bus"])


def test_unknown_cell_fails():
    with pytest.raises(v2s.NetlistError, match="not in the kit"):
        convert(gates().replace("cell__inv_1 _4_", "cell__inv_9 _4_"))


def test_open_input_fails():
    with pytest.raises(v2s.NetlistError, match="not connected"):
        convert(gates().replace(".A(_1_),", ".A(),"))


def test_constant_without_tie_cell_fails():
    with pytest.raises(v2s.NetlistError, match="tie cells"):
        convert(gates().replace("assign q = _1_;", "assign q = 1'b0;"))


def test_two_joined_ports_fail():
    with pytest.raises(v2s.NetlistError, match="joined"):
        convert(gates().replace("assign q = _1_;", "assign q = d;"))


def test_garbled_statement_fails():
    with pytest.raises(v2s.NetlistError, match="unparsed connections"):
        convert(gates().replace("cell__inv_1 _4_ (", "cell__inv_1 _4_ ((("))


def test_missing_module_fails():
    with pytest.raises(v2s.NetlistError, match="not found"):
        v2s.convert(gates(), v2s.read_cells(GATES_SPICE), "other")


def test_missing_file_exits_non_zero(tmp_path):
    assert v2s.main([str(tmp_path / "none.v"), GATES_SPICE, str(tmp_path / "o.sp"), "--top", "top"]) == 1

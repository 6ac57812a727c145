import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import counter_netlist as cn  # noqa: E402

FLAT = os.path.join(os.path.dirname(__file__), "cases", "counter_flat.spice")
PORTS = ["vdd", "vss", "clk_ref", "en", "count1", "count0"]


def flat():
    with open(FLAT) as stream:
        return stream.read()


def convert(text, ports=PORTS):
    return cn.convert(text, "lp_counter", ports)


# known netlist

def test_ports_are_renamed():
    assert [cn.port_name(label) for label in ("VDD", "count[15]", "st_pass")] == ["vdd", "count15", "st_pass"]


def test_devices_take_the_port_names():
    lines, _ = convert(flat())
    assert "X0 vdd clk_ref a_10_20# vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15" in lines
    assert "X3 vss a_10_20# count1 vss sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.066 ps=0.745 w=0.36 l=0.15" in lines
    assert "X6 vss count0 sky130_fd_pr__res_generic_po w=0.48 l=0.045" in lines


def test_capacitors_add_up_in_every_unit_and_zeros_are_left_out():
    lines, summary = convert(flat())
    assert summary["capacitance_pf"] == pytest.approx(0.00425, rel=1e-9)
    assert summary["capacitors"] == 4
    assert summary["dropped"] == 1
    assert "C3 count0 vss 2000a" in lines
    assert not any(line.startswith("C1 ") for line in lines)


def test_devices_are_counted_by_model():
    _, summary = convert(flat())
    assert summary["devices"] == {"sky130_fd_pr__pfet_01v8_hvt": 3, "sky130_fd_pr__nfet_01v8": 2,
                                  "sky130_fd_pr__special_nfet_01v8": 1, "sky130_fd_pr__res_generic_po": 1}


def test_written_file_has_the_wanted_port_order(tmp_path):
    output = tmp_path / "lp_counter.spice"
    order = ["vdd", "vss", "count0", "count1", "en", "clk_ref"]
    assert cn.main([FLAT, str(output), "--ports", " ".join(order)]) == 0
    text = output.read_text()
    assert ".subckt lp_counter vdd vss count0 count1 en clk_ref\n" in text
    assert "FLOATING" not in text
    assert text.rstrip().endswith(".ends lp_counter")


# faults that must fail

def test_nfet_body_on_the_substrate_node_fails():
    text = flat().replace("count[0] VSS sky130_fd_pr__nfet_01v8", "count[0] VSUBS sky130_fd_pr__nfet_01v8")
    with pytest.raises(cn.NetlistError, match="body on VSUBS"):
        convert(text)


def test_pfet_body_on_ground_fails():
    text = flat().replace("count[0] en VDD VDD", "count[0] en VDD VSS")
    with pytest.raises(cn.NetlistError, match="body on VSS, not vdd"):
        convert(text)


def test_floating_substrate_node_fails():
    text = flat().replace("C4 a_10_20# VSS", "C4 a_10_20# VSUBS")
    with pytest.raises(cn.NetlistError, match="capacitors only, among them VSUBS"):
        convert(text)


def test_missing_port_label_fails():
    text = flat().replace("+ en\n", "\n")
    with pytest.raises(cn.NetlistError, match="missing en, unexpected none"):
        convert(text)


def test_unlabelled_port_fails():
    text = flat().replace("+ en\n", "+ en a_10_20#\n")
    with pytest.raises(cn.NetlistError, match="not a plain name"):
        convert(text)


def test_unexpected_port_fails():
    with pytest.raises(cn.NetlistError, match="missing none, unexpected en"):
        convert(flat(), [port for port in PORTS if port != "en"])


def test_port_without_a_device_fails():
    text = flat().replace("X4 count[0] en VDD", "X4 count[0] a_10_20# VDD").replace(
        "X5 VSS en count[0]", "X5 VSS a_10_20# count[0]")
    text = text.replace("C0 clk_ref a_10_20#", "C0 en a_10_20#")
    with pytest.raises(cn.NetlistError, match="ports with no device: en"):
        convert(text)


def test_inner_node_with_a_port_name_fails():
    text = flat().replace("a_10_20#", "Count1")
    with pytest.raises(cn.NetlistError, match="inner nodes already named count1"):
        convert(text)


def test_two_labels_of_one_port_fail():
    text = flat().replace("+ en\n", "+ en count1\n")
    with pytest.raises(cn.NetlistError, match="two ports map to count1"):
        convert(text)


def test_resistor_in_the_extraction_fails():
    text = flat().replace("C0 clk_ref a_10_20# 0.5f", "R0 clk_ref a_10_20# 12.5")
    with pytest.raises(cn.NetlistError, match="capacitance-only"):
        convert(text)


def test_garbled_capacitor_fails():
    text = flat().replace("1.25f", "1.25fF?")
    with pytest.raises(cn.NetlistError, match="unparsed capacitance"):
        convert(text)


def test_negative_capacitor_fails():
    text = flat().replace("1.25f", "-1.25f")
    with pytest.raises(cn.NetlistError, match="negative"):
        convert(text)


def test_missing_subcircuit_fails():
    with pytest.raises(cn.NetlistError, match="not found"):
        cn.convert(flat(), "other", PORTS)


def test_empty_file_fails():
    with pytest.raises(cn.NetlistError, match="not found"):
        convert("")


def test_missing_file_exits_non_zero(tmp_path):
    assert cn.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--ports", " ".join(PORTS)]) == 1


def test_port_listed_twice_exits_non_zero(tmp_path):
    ports = " ".join(PORTS + ["en"])
    assert cn.main([FLAT, str(tmp_path / "out.spice"), "--ports", ports]) == 1

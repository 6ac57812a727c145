import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import block_currents  # noqa: E402
import probe_deck  # noqa: E402
import transfer_term  # noqa: E402
from probe_deck import ProbeError  # noqa: E402

VCM = 1.2
VDD = 1.8


# synthetic phases: transfer from 0 to 200 ns, ground from 205 to 220 ns, cycle 225 ns

def ramp(time, start, end, edge=1e-9):
    if time <= start or time >= end + edge:
        return 0.0
    if time < start + edge:
        return (time - start) / edge
    if time <= end:
        return 1.0
    return 1 - (time - end) / edge


def phases(cycles=6, after_transfer=0.010, after_ground=-0.001, offset=0.002, cycle=225e-9):
    """probe record with known plate voltages in the gaps and sum a fixed offset above vcm"""
    data = {name: [] for name in ("time",) + transfer_term.PROBES}
    steps = int(cycles * cycle / 0.5e-9)
    for step in range(steps + 1):
        time = step * 0.5e-9
        phase = time % cycle
        pht = ramp(phase, 0, 200e-9) * VDD
        phg = ramp(phase, 205e-9, 220e-9) * VDD
        if 201e-9 <= phase < 205e-9:
            top = VCM + after_transfer
        elif 221e-9 <= phase < 225e-9:
            top = after_ground
        elif phase < 201e-9:
            top = VCM + 0.02 * math.exp(-phase / 50e-9)
        else:
            top = 0.3
        data["time"].append(time)
        data["out"].append(0.0)
        data["sum"].append(VCM + offset)
        data["vcm"].append(VCM)
        data["pht"].append(pht)
        data["phg"].append(phg)
        data["top"].append(top)
    return data


def test_column_reads_each_gap_and_the_mean():
    print("transfer term: column figures from synthetic phases")
    column = transfer_term.column_figures(phases(), 10e-9, 1300e-9, VDD / 2)
    assert column["transfer_end"] == pytest.approx(0.010, abs=1e-6)
    assert column["ground_end"] == pytest.approx(-0.001, abs=1e-6)
    assert column["mean_sum"] == pytest.approx(0.002, abs=1e-6)
    assert column["frequency"] == pytest.approx(1 / 225e-9, rel=1e-3)
    assert column["transfer_width"] == pytest.approx(200e-9, rel=1e-3)
    assert column["recovery"][repr(100e-9)] == pytest.approx(0.02 * math.exp(-100.5 / 50), rel=1e-3)
    assert repr(200e-9) not in column["recovery"]


def test_column_keeps_the_phases_apart():
    # unequal plate voltages in both orders: a swapped phase would read the other gap
    for after_transfer, after_ground in ((0.004, -0.002), (-0.002, 0.004)):
        column = transfer_term.column_figures(phases(after_transfer=after_transfer, after_ground=after_ground),
                                              10e-9, 1300e-9, VDD / 2)
        assert column["transfer_end"] == pytest.approx(after_transfer, abs=1e-6)
        assert column["ground_end"] == pytest.approx(after_ground, abs=1e-6)


def test_column_without_phases_fails():
    data = phases(cycles=1)
    with pytest.raises(ProbeError):
        transfer_term.column_figures(data, 0, 225e-9, VDD / 2)


def model_columns(rest_low=0.0, lag=600.0, offset=5000.0):
    """columns whose end-of-transfer error follows the sensor current, plus rest_low volts at 100 kOhm,
    and the periods that the model's equation gives for them"""
    columns, periods = {}, {}
    for resistance in (100e3, 200e3, 500e3, 1e6):
        epsilon = lag * VCM / (resistance + offset) + (rest_low if resistance == 100e3 else 0.0)
        columns[resistance] = {"vcm": VCM, "transfer_end": epsilon, "ground_end": 0.0, "mean_sum": 0.0}
        periods[resistance] = 5e-12 * (resistance + offset) * (1 + epsilon / VCM)
    return columns, periods


def test_term_that_follows_the_current_only_adds_to_r0():
    print("transfer term: a lag term moves R0, not the line")
    columns, periods = model_columns()
    result = transfer_term.analyse(columns, periods, VDD)
    term = result["terms"]["transfer_end"]
    assert term["offset_ohm"] == pytest.approx(600.0, rel=1e-3)
    assert abs(term["deviation_pct"]) < 1e-6
    assert abs(result["measured_pct"]) < 1e-6


def test_rest_at_100k_bends_the_line_by_its_share():
    # 1.2 mV left at 100 kOhm is 0.1 % of vcm
    columns, periods = model_columns(rest_low=1.2e-3)
    result = transfer_term.analyse(columns, periods, VDD)
    assert result["terms"]["transfer_end"]["deviation_pct"] == pytest.approx(0.1, rel=0.02)
    assert result["measured_pct"] == pytest.approx(0.1, rel=0.02)
    assert abs(result["unexplained_pct"]) < 0.002
    assert result["transfer_end_split"][100e3]["rest"] == pytest.approx(1.2e-3, rel=0.02)
    # the best-fit line through all four columns takes about half of it
    assert 0.03 < result["terms"]["transfer_end"]["row_pct"] < 0.07


def test_line_deviation_ignores_the_order_of_columns():
    resistances = [100e3, 200e3, 500e3, 1e6]
    values = [1.2, 2.0, 5.0, 10.0]
    forward = transfer_term.line_deviation(resistances, values, 1.0)
    backward = transfer_term.line_deviation(resistances[::-1], values[::-1], 1.0)
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.2, rel=1e-9)


def test_columns_and_edges_must_match():
    columns, periods = model_columns()
    del periods[500e3]
    with pytest.raises(ProbeError):
        transfer_term.analyse(columns, periods, VDD)


NETLIST = """* lp_sc, extracted by Magic
.subckt lp_sc vdd vss sum phg phg_b pht pht_b
X0 sum pht_b top vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 w=4 l=0.35
X4 top vss sky130_fd_pr__cap_mim_m3_1 l=24.4 w=24.4
.ends
"""


def test_plate_is_the_inner_node_of_the_mim():
    assert transfer_term.plate_node(NETLIST) == "top"
    renamed = NETLIST.replace("top", "net_7_12")
    assert transfer_term.plate_node(renamed) == "net_7_12"


def test_two_plates_or_none_fail():
    doubled = NETLIST.replace(".ends", "X5 top2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends")
    with pytest.raises(ProbeError):
        transfer_term.plate_node(doubled)
    with pytest.raises(ProbeError):
        transfer_term.plate_node(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "other"))
    with pytest.raises(ProbeError):
        transfer_term.plate_node(NETLIST.replace(".ends", ""))


def test_deck_saves_the_probes_and_writes_them():
    deck = "title\n.save v(out) v(vdd)\n.control\ntran 2n 1u\n.endc\n.end\n"
    text = transfer_term.probe_deck_text(deck, "top")
    assert "v(xdut.xsc.top)" in text and "wrdata probes.dat" in text
    with pytest.raises(ProbeError):
        transfer_term.probe_deck_text(deck.replace(".save v(out) v(vdd)\n", ""), "top")


def test_probe_file_garbled_fails(tmp_path):
    good = tmp_path / "good.dat"
    header = "time " + " ".join(transfer_term.PROBES)
    good.write_text(header + "\n0 0 1 1 0 0 0\n1e-9 0 1 1 0 0 0\n")
    assert transfer_term.read_probes(str(good))["vcm"] == [1.0, 1.0]
    short = tmp_path / "short.dat"
    short.write_text(header + "\n0 0 1 1 0 0\n1e-9 0 1 1 0 0 0\n")
    text = tmp_path / "text.dat"
    text.write_text(header + "\n0 0 1 1 0 0 0\n1e-9 0 x 1 0 0 0\n")
    for path in (short, text, tmp_path / "missing.dat"):
        with pytest.raises(ProbeError):
            transfer_term.read_probes(str(path))


# block currents

TOP = """* top
.subckt lapperiod vdd vss sens en out
xbias    vdd vss en ib lp_bias
xladder  vss lb lp_ladder
xvco     vdd vss en ib out lp_vco w=2
cw_sum   sum    vss 30f
.ends lapperiod
"""

DECK = """converter
.include /somewhere/cells/lapperiod.spice
vdd vdd 0 {vdd}
xcol vdd sens col_b lp_column rsens=100k
xsel0 tie_lo 0 0 vdd vdd sel0 sky130_fd_sc_hd__clkinv_1
xdut vdd 0 sens en out lapperiod
.save v(out) v(vdd) i(vdd)
.control
  echo "period_us = $&period_us"
.endc
"""


def test_top_gets_a_supply_port_for_each_block():
    print("block currents: top level split by supply")
    text, blocks = block_currents.split_top(TOP)
    assert blocks == [("xbias", "lp_bias", "vdd_bias"), ("xvco", "lp_vco", "vdd_vco")]
    assert text.splitlines()[0] == ".subckt lapperiod_blocks vdd vss sens en out vdd_bias vdd_vco"
    assert "xbias vdd_bias vss en ib lp_bias" in text
    assert "xvco vdd_vco vss en ib out lp_vco w=2" in text
    assert "xladder  vss lb lp_ladder" in text


def test_load_on_the_supply_outside_a_block_fails():
    with pytest.raises(ProbeError):
        block_currents.split_top(TOP.replace("cw_sum   sum", "cw_sum   vdd"))
    with pytest.raises(ProbeError):
        block_currents.split_top(TOP.replace("lapperiod vdd", "lapperiod vcc"))


def test_deck_meters_every_load():
    _, blocks = block_currents.split_top(TOP)
    text, meters = block_currents.split_deck(DECK, blocks)
    assert [meter for meter, _, _ in meters] == ["vi_xcol", "vi_xsel0", "vi_bias", "vi_vco"]
    assert ".include lapperiod_blocks.spice" in text
    assert "xsel0 tie_lo 0 0 vdd_xsel0 vdd_xsel0 sel0" in text
    assert "xdut vdd 0 sens en out vdd_bias_xdut vdd_vco_xdut lapperiod_blocks" in text
    assert "meas tran vi_vco_avg avg i(vi_vco) from=$&cycle_first to=$&cycle_last" in text
    assert "v(xdut.pht)" in text.split(".save")[1].splitlines()[0]
    with pytest.raises(ProbeError):
        block_currents.split_deck(DECK.replace("vdd vdd 0 {vdd}\n", ""), blocks)
    with pytest.raises(ProbeError):
        block_currents.split_deck(DECK.replace("xdut vdd 0 sens en out lapperiod\n", ""), blocks)
    with pytest.raises(ProbeError):
        block_currents.split_deck(DECK.replace("cells/lapperiod.spice", "cells/other.spice"), blocks)


def test_select_drivers_share_a_row():
    rows = [{"name": "xsel0", "where": "deck", "current_ua": 0.25}, {"name": "xtie", "where": "deck", "current_ua": 0.5},
            {"name": "xcol", "where": "deck", "current_ua": 6.0}, {"name": "lp_vco", "where": "block", "current_ua": 2.0}]
    assert block_currents.grouped(rows) == {"select": 0.75, "xcol": 6.0, "lp_vco": 2.0}


def test_schematic_configuration_drops_one_layout(tmp_path):
    text = block_currents.schematic_config("signoff/lapperiod.toml", "lp_vco", "check")
    assert 'name = "lp_vco"' not in text and 'name = "lp_sc"' in text
    with pytest.raises(ProbeError):
        block_currents.schematic_config("signoff/lapperiod.toml", "lp_none", "check")


def test_table_without_runs_fails(tmp_path):
    with pytest.raises(ProbeError):
        transfer_term.write_table(str(tmp_path), str(tmp_path / "out.md"))
    with pytest.raises(ProbeError):
        block_currents.write_table(str(tmp_path), str(tmp_path / "out.md"))

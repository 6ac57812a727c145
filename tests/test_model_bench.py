import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lapmeas  # noqa: E402
import model_bench  # noqa: E402

VDD = 1.8
VCM = 1.2
RSENS = 300e3
CI = 40e-12
CYCLE = 750e-9
GROUND = 15e-9


def loop_rows(cycles=8, step=1e-9, sum_offset=2e-3, dip=-30e-3, drift=0.0, sensor_drop=0.6):
    """wrdata pairs of a made-up loop record with known answers

    sum sits sum_offset above vcm, except for a dip over the first tenth of each transfer
    phase. vctl rises by drift over the record. The sensor carries sensor_drop.
    """
    rows, time = [], 0.0
    total = cycles * CYCLE + 50e-9
    while time <= total:
        phase = time % CYCLE
        ground = VDD if phase < GROUND else 0.0
        transfer = VDD if GROUND + 3e-9 < phase < CYCLE - 3e-9 else 0.0
        dipping = GROUND < phase < GROUND + CYCLE / 10
        node = VCM + sum_offset + (dip if dipping else 0.0)
        vctl = 0.7 + drift * time / (cycles * CYCLE)
        pad = node
        top = pad + sensor_drop
        values = [node, VCM, vctl, ground, transfer, pad, top]
        rows.append("".join(f" {time!r} {value!r}" for value in values) + "\n")
        time += step
    return "".join(rows)


def write(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    return str(path)


def test_summing_node_known_answers(tmp_path):
    figures = model_bench.summing_node(write(tmp_path, loop_rows()), VDD, RSENS, CI, 0.0)
    assert figures["f_mhz"] == pytest.approx(1 / CYCLE / 1e6, rel=1e-6)
    assert figures["epsilon_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["delta_mv"] == pytest.approx(2.0 - 30.0 / 10, abs=0.01)
    assert figures["sensor_ua"] == pytest.approx(2.0, rel=1e-9)
    assert figures["vctl_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_summing_node_drift_adds_charge(tmp_path):
    # vctl rising means Csw took more than the sensor gave
    still = model_bench.summing_node(write(tmp_path, loop_rows()), VDD, RSENS, CI, 0.0)
    rising = model_bench.summing_node(write(tmp_path, loop_rows(drift=8e-3)), VDD, RSENS, CI, 0.0)
    cycles = rising["cycles"]
    extra = CI * rising["vctl_drift_mv"] * 1e-3 / cycles
    assert rising["vctl_drift_mv"] > 0
    assert rising["charge_pc"] - still["charge_pc"] == pytest.approx(extra * 1e12, rel=1e-6)


def test_summing_node_sign_of_sum_offset(tmp_path):
    low = model_bench.summing_node(write(tmp_path, loop_rows(sum_offset=-1e-3)), VDD, RSENS, CI, 0.0)
    high = model_bench.summing_node(write(tmp_path, loop_rows(sum_offset=3e-3)), VDD, RSENS, CI, 0.0)
    assert low["epsilon_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert high["epsilon_mv"] == pytest.approx(3.0, rel=1e-6)


def test_summing_node_needs_cycles(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.summing_node(write(tmp_path, loop_rows(cycles=2)), VDD, RSENS, CI, 0.0)


def test_summing_node_garbled_record_fails(tmp_path):
    text = loop_rows().replace(" 1.2 ", " x ", 1)
    with pytest.raises(lapmeas.MeasureError):
        model_bench.summing_node(write(tmp_path, text), VDD, RSENS, CI, 0.0)


def test_summing_node_missing_record_fails(tmp_path):
    with pytest.raises(lapmeas.MeasureError):
        model_bench.summing_node(str(tmp_path / "none.dat"), VDD, RSENS, CI, 0.0)


def test_crossings_tell_edges_apart():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert model_bench.crossings(times, values, 0.5, True) == [0.5, 2.5]
    assert model_bench.crossings(times, values, 0.5, False) == [1.5, 3.5]


def test_mean_between_partial_segments():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert model_bench.mean_between(times, values, 0.5, 1.5) == pytest.approx(1.75)

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lapmeas  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def edge_field(time):
    """an edge time as the decks write it, whole microseconds and the picoseconds beyond"""
    whole_us = math.floor(time * 1e6)
    return f"{whole_us} {(time * 1e6 - whole_us) * 1e6!r}"


def edge_rows(windows, count=5, start=0.0):
    """rising edges of each (key, period) window, one window after the other"""
    rows, time = [], start
    for key, period in windows:
        for _ in range(count + 1):
            rows.append(f"{key} {edge_field(time)}\n")
            time += period
    return "".join(rows)


# edge records

def test_edge_time_keeps_picoseconds_past_100_us(tmp_path):
    # six digits would round 123.456789012 us to 123.457 us
    assert lapmeas.edge_time(123, 456789.012) == pytest.approx(123.456789012e-6, rel=1e-13, abs=0)
    times = lapmeas.read_edges(write(tmp_path, "e.dat", "123 456789.012\n123 456790.012\n"))
    assert times[1] - times[0] == pytest.approx(1e-12, rel=1e-3)


def test_edge_fields_read_in_their_order(tmp_path):
    # key, whole microseconds, then picoseconds
    windows = lapmeas.read_windows(write(tmp_path, "w.dat", "7 12 345000\n7 13 0\n"))
    assert windows[7] == pytest.approx([12.345e-6, 13e-6], rel=1e-12)
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.read_windows(write(tmp_path, "s.dat", "7 12.5 345000\n"))


@pytest.mark.parametrize("fields", [(-1, 0), (1.5, 0), (1, -1), (1, 2e6)])
def test_edge_time_out_of_range_fails(fields):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.edge_time(*fields)


# best-fit line

def test_line_exact_gives_intercept_and_slope(tmp_path):
    rows = edge_rows([(r, 5e-12 * (r + 300)) for r in (100e3, 200e3, 500e3, 1e6)])
    figures = lapmeas.linearity(write(tmp_path, "p.dat", rows))
    assert figures["error_pct"] < 1e-6
    assert figures["slope_ps_per_ohm"] == pytest.approx(5.0, rel=1e-9)
    assert figures["intercept_ohm"] == pytest.approx(300.0, rel=1e-6)


def test_line_negative_intercept_keeps_its_sign(tmp_path):
    rows = edge_rows([(r, 5e-12 * (r - 800)) for r in (100e3, 200e3, 500e3, 1e6)])
    figures = lapmeas.linearity(write(tmp_path, "p.dat", rows))
    assert figures["intercept_ohm"] == pytest.approx(-800.0, rel=1e-6)


def test_line_error_is_share_of_reading():
    resistances = [100e3, 200e3, 500e3, 1e6]
    periods = [5e-12 * r for r in resistances]
    periods[0] *= 1.01
    _, _, error = lapmeas.fit_line(resistances, periods)
    # the lowest point has leverage 0.5, so half the 1 % bump stays as its residual
    assert error == pytest.approx(0.5 / 1.01, rel=1e-6)


def test_line_worst_found_in_either_order():
    resistances = [100e3, 200e3, 500e3, 1e6]
    periods = [5e-12 * r for r in resistances]
    periods[1] *= 1.004
    periods[3] *= 0.998
    forward = lapmeas.fit_line(resistances, periods)[2]
    backward = lapmeas.fit_line(resistances[::-1], periods[::-1])[2]
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward > 0.2


def test_line_falling_period_fails(tmp_path):
    rows = edge_rows([(r, 1e-6 - 1e-13 * r) for r in (100e3, 200e3, 500e3)])
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.linearity(write(tmp_path, "p.dat", rows))


@pytest.mark.parametrize("text", ["", edge_rows([(1e5, 5e-7), (2e5, 1e-6)]) + "300000 1000\n",
                                  edge_rows([(1e5, 5e-7), (2e5, 1e-6)]) + "300000 1000 abc\n",
                                  edge_rows([(1e5, 5e-7), (2e5, 1e-6)]) + "300000 1000 nan\n",
                                  edge_rows([(1e5, 5e-7), (2e5, 1e-6)]),
                                  edge_rows([(1e5, 5e-7), (2e5, 1e-6)]) + "300000 1000 0\n",
                                  edge_rows([(1e5, 5e-7), (2e5, 1e-6), (3e5, 1.5e-6)]) + "incomplete record\n"])
def test_line_garbled_input_fails(tmp_path, text):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.linearity(write(tmp_path, "p.dat", text))


def test_line_missing_file_fails(tmp_path):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.linearity(str(tmp_path / "none.dat"))


# ladder ratio

def test_ladder_exact_ratio_is_zero(tmp_path):
    rows = edge_rows([(r, 5e-12 * r) for r in (100e3, 200e3, 400e3, 800e3)])
    assert lapmeas.ladder(write(tmp_path, "l.dat", rows))["ratio_error_pct"] < 1e-6


def test_ladder_worst_pair_in_both_orders():
    taps = [100e3, 200e3, 400e3, 800e3]
    periods = [5e-12 * r for r in taps]
    periods[2] *= 1.01
    # 400k/200k reads 2.02 and 800k/400k reads 1.98: both 1 %
    assert lapmeas.ratio_error(taps, periods) == pytest.approx(1.0, rel=1e-6)
    periods[1] *= 0.97
    forward = lapmeas.ratio_error(taps, periods)
    backward = lapmeas.ratio_error(taps[::-1], periods[::-1])
    assert forward == backward == pytest.approx((1.01 / 0.97 - 1) * 100, rel=1e-6)


def test_ladder_offset_lowers_ratio():
    taps = [100e3, 200e3]
    periods = [5e-12 * (r + 1000) for r in taps]
    # R0 of 1 kOhm moves 200k/100k by about R0 / 200 kOhm
    assert lapmeas.ratio_error(taps, periods) == pytest.approx((1 - 201 / 202) * 100, rel=1e-6)


@pytest.mark.parametrize("text", ["", edge_rows([(1e5, 5e-7)]), edge_rows([(1e5, 5e-7)]) + "100000 0 0\n",
                                  edge_rows([(1e5, 5e-7), (2e5, 0)])])
def test_ladder_garbled_input_fails(tmp_path, text):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.ladder(write(tmp_path, "l.dat", text))


# single-period deviation

def test_window_steady_period_has_no_deviation(tmp_path):
    figures = lapmeas.windows(write(tmp_path, "w.dat", edge_rows([(1, 1.5e-6)], count=20)))
    assert figures["period1_us"] == pytest.approx(1.5, rel=1e-9)
    assert figures["period_dev_pct"] < 1e-6


def test_window_extra_edge_shows_as_half_period():
    # an extra toggle splits one period in two halves
    times = [index * 1.5e-6 for index in range(12)]
    times.insert(6, times[5] + 0.75e-6)
    mean, deviation = lapmeas.window_period(times)
    assert mean == pytest.approx(16.5e-6 / 12, rel=1e-9)
    assert deviation == pytest.approx((1 - 0.75e-6 / mean) * 100, rel=1e-9)
    assert deviation > 40


def test_window_worst_deviation_in_both_orders(tmp_path):
    steady = edge_rows([(1, 1.5e-6)], count=10)
    times = [index * 1.5e-6 for index in range(11)]
    times[5] += 0.03e-6
    bumped = "".join(f"2 {edge_field(time + 1e-3)}\n" for time in times)
    forward = lapmeas.windows(write(tmp_path, "a.dat", steady + bumped))["period_dev_pct"]
    backward = lapmeas.windows(write(tmp_path, "b.dat", bumped + steady))["period_dev_pct"]
    assert forward == backward == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("text", ["", "1 0 0\n1 1 0\n", "1 0 0\n1 1 0\n1 1 0\n", "1 0 0\n1 1 0\n1 2 x\n",
                                  edge_rows([(1, 1.5e-6)]) + "incomplete record\n"])
def test_window_garbled_input_fails(tmp_path, text):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.windows(write(tmp_path, "w.dat", text))


# supply

def test_supply_change_between_windows(tmp_path):
    rows = edge_rows([(1.62, 1.5e-6), (1.98, 1.503e-6)], count=20)
    figures = lapmeas.supply(write(tmp_path, "s.dat", rows))
    assert figures["period_lo_us"] == pytest.approx(1.5, rel=1e-9)
    assert figures["period_change_pct"] == pytest.approx(0.2, rel=1e-6)


def test_supply_change_has_no_sign(tmp_path):
    rows = edge_rows([(1.98, 1.5e-6), (1.62, 1.503e-6)], count=20)
    figures = lapmeas.supply(write(tmp_path, "s.dat", rows))
    assert figures["period_lo_us"] == pytest.approx(1.503, rel=1e-9)
    assert figures["period_change_pct"] == pytest.approx((1 - 1.5 / 1.503) * 100, rel=1e-6)


@pytest.mark.parametrize("windows", [[(1.62, 1.5e-6)], [(1.62, 1.5e-6), (1.8, 1.5e-6), (1.98, 1.5e-6)]])
def test_supply_needs_two_windows(tmp_path, windows):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.supply(write(tmp_path, "s.dat", edge_rows(windows)))


# sensor capacitance

def test_capacitance_move_against_reference(tmp_path):
    rows = edge_rows([(0, 0.5e-6), (1, 0.5004e-6), (2, 0.4997e-6), (3, 0.5001e-6)], count=8)
    figures = lapmeas.capacitance(write(tmp_path, "c.dat", rows))
    assert figures["period0_us"] == pytest.approx(0.5, rel=1e-9)
    assert figures["period2_us"] == pytest.approx(0.4997, rel=1e-9)
    assert figures["period_move_pct"] == pytest.approx(0.08, rel=1e-6)


def test_capacitance_worst_move_in_both_orders(tmp_path):
    for periods in ((0.5006e-6, 0.4998e-6), (0.4998e-6, 0.5006e-6)):
        rows = edge_rows([(0, 0.5e-6), (1, periods[0]), (2, periods[1])], count=8)
        figures = lapmeas.capacitance(write(tmp_path, "c.dat", rows))
        assert figures["period_move_pct"] == pytest.approx(0.12, rel=1e-6)


def test_capacitance_cases_may_restart_in_time(tmp_path):
    rows = edge_rows([(0, 0.5e-6)], count=8, start=17e-6) + edge_rows([(1, 0.5005e-6)], count=8, start=17e-6)
    figures = lapmeas.capacitance(write(tmp_path, "c.dat", rows))
    assert figures["period_move_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["period_dev_pct"] == pytest.approx(0.0, abs=1e-9)


def test_capacitance_light_cases_apart(tmp_path):
    rows = edge_rows([(0, 0.5e-6), (1, 0.5002e-6), (2, 0.4999e-6), (4, 0.5008e-6), (5, 0.4995e-6)], count=8)
    figures = lapmeas.capacitance(write(tmp_path, "c.dat", rows), light_from=4)
    assert figures["period_move_pct"] == pytest.approx(0.04, rel=1e-6)
    assert figures["period_move_light_pct"] == pytest.approx(0.16, rel=1e-6)


def test_capacitance_light_worst_in_both_orders(tmp_path):
    for periods in ((0.5006e-6, 0.4990e-6), (0.4990e-6, 0.5006e-6)):
        rows = edge_rows([(0, 0.5e-6), (1, 0.5001e-6), (4, periods[0]), (5, periods[1])], count=8)
        figures = lapmeas.capacitance(write(tmp_path, "c.dat", rows), light_from=4)
        assert figures["period_move_light_pct"] == pytest.approx(0.2, rel=1e-6)
        assert figures["period_move_pct"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("windows", [[(0, 0.5e-6), (1, 0.5e-6)], [(0, 0.5e-6), (4, 0.5e-6)]])
def test_capacitance_light_needs_both_kinds(tmp_path, windows):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.capacitance(write(tmp_path, "c.dat", edge_rows(windows)), light_from=4)


def test_capacitance_light_from_command_line(tmp_path, capsys):
    rows = edge_rows([(0, 0.5e-6), (1, 0.5e-6), (4, 0.5005e-6)], count=8)
    path = write(tmp_path, "c.dat", rows)
    assert lapmeas.main(["capacitance", str(path), "--light-from", "4"]) == 0
    assert "period_move_light_pct = 0.1" in capsys.readouterr().out


@pytest.mark.parametrize("windows", [[(0, 0.5e-6)], [(1, 0.5e-6), (2, 0.5e-6)]])
def test_capacitance_needs_reference_and_loaded_case(tmp_path, windows):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.capacitance(write(tmp_path, "c.dat", edge_rows(windows)))


@pytest.mark.parametrize("text", ["", "0 1 0\n0 2 0\nincomplete record\n", "0 1 0 2\n"])
def test_capacitance_garbled_input_fails(tmp_path, text):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.capacitance(write(tmp_path, "c.dat", text))


def test_capacitance_missing_file_fails(tmp_path):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.capacitance(str(tmp_path / "none.dat"))


# settling

def edges_with_step(step, early, late, count_early, count_late, bend=None):
    time, edges = 0.0, []
    for _ in range(count_early):
        edges.append(time)
        time += early
    for index in range(count_late):
        edges.append(time)
        period = late if bend is None else late * (1 + bend * math.exp(-index / 5))
        time += period
    return edges, step


def test_settling_clean_step_settles_on_first_period():
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 30)
    step = edges[10]
    time, final, held, deviation = lapmeas.settling_time(edges, step, 1e-3)
    assert time == pytest.approx(0.0, abs=1e-12)
    assert final == pytest.approx(5e-6, rel=1e-9)
    assert held == 29
    assert deviation < 1e-6


def test_settling_exponential_tail():
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 60, bend=-0.2)
    step = edges[10]
    time, _, _, _ = lapmeas.settling_time(edges, step, 1e-3)
    # 0.2 * exp(-n/5) < 1e-3 from n = 27, each period about 5 us
    assert 120e-6 < time < 140e-6


def test_settling_late_excursion_counts():
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 40)
    step = edges[10]
    edges[30] += 0.1e-6
    time, _, _, _ = lapmeas.settling_time(edges, step, 1e-3)
    assert time > edges[30] - step


def test_settling_needs_ten_periods_after_the_settled_point():
    # the tail settles near period 24, so a record of 33 periods holds nine after it
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 34, bend=-0.2)
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.settling_time(edges, edges[10], 1e-3)
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 35, bend=-0.2)
    _, _, held, _ = lapmeas.settling_time(edges, edges[10], 1e-3)
    assert held == 10


def test_settling_unsettled_record_fails():
    edges, _ = edges_with_step(0, 0.5e-6, 5e-6, 10, 12, bend=-0.2)
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.settling_time(edges, edges[10], 1e-3)


def test_settling_garbled_file_fails(tmp_path):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.settling(write(tmp_path, "e.dat", "1 0\n2 x\n"), 0, 1e-3)


# window noise

def test_white_noise_over_window():
    density = 1e-6
    window = 100e-6
    frequencies = [index * 50.0 for index in range(0, 40001)]
    vn = lapmeas.window_noise(frequencies, [density] * len(frequencies), window)
    # one-sided white noise through a window average: S / (2 T)
    assert vn == pytest.approx(density / math.sqrt(2 * window), rel=0.02)


def test_noise_scales_with_window():
    frequencies = [index * 100.0 for index in range(0, 20001)]
    short = lapmeas.window_noise(frequencies, [1e-6] * len(frequencies), 50e-6)
    long = lapmeas.window_noise(frequencies, [1e-6] * len(frequencies), 200e-6)
    assert short / long == pytest.approx(2.0, rel=0.05)


def test_sampled_noise_formula():
    value = lapmeas.sampled_noise(1.25e-12, 1.2, 128, 27)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 * 1.25e-12 * 128) / (128 * 1.25e-12 * 1.2)
    assert value == pytest.approx(expected, rel=1e-12)


def test_resistance_noise_gain(tmp_path):
    rows = "".join(f"{index * 100.0} 1e-6\n" for index in range(0, 20001))
    figures = lapmeas.resistance_noise(write(tmp_path, "n.dat", rows), 64, 3.125e-6, 1.8, 1.25e-12, 27)
    analog = 4.5 / 1.8 * 1e-6 / math.sqrt(2 * 200e-6) * 100
    assert figures["resolution_pct"] == pytest.approx(math.hypot(analog, figures["sampled_pct"]), rel=0.03)


def test_noise_window_is_sixty_four_periods(tmp_path):
    # 64 periods of 1.5 us make a 96 us window; a window of 192 us would read 1.41 times low
    rows = "".join(f"{index * 100.0} 1e-6\n" for index in range(0, 20001))
    figures = lapmeas.resistance_noise(write(tmp_path, "n.dat", rows), 64, 1.5e-6, 1.8, 1.25e-12, 27)
    assert figures["window_us"] == pytest.approx(96.0, rel=1e-12)
    assert figures["input_uv"] == pytest.approx(1.0 / math.sqrt(2 * 96e-6), rel=0.03)
    assert figures["sampled_pct"] == pytest.approx(lapmeas.sampled_noise(1.25e-12, 1.2, 128, 27) * 100, rel=1e-12)


@pytest.mark.parametrize("text", ["10 1e-6\n", "10 1e-6\n5 1e-6\n", "10 -1e-6\n20 1e-6\n", "10 1e-6 3\n20 1e-6 3\n"])
def test_noise_garbled_spectrum_fails(tmp_path, text):
    with pytest.raises(lapmeas.MeasureError):
        lapmeas.resistance_noise(write(tmp_path, "n.dat", text), 64, 1.5e-6, 1.8, 1.25e-12, 27)


def test_command_line_reports_failure(tmp_path, capsys):
    assert lapmeas.main(["linearity", str(tmp_path / "none.dat")]) == 1
    assert "lapmeas:" in capsys.readouterr().err

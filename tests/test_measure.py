import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

cases = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(cases, name)


# known tone

def test_tone_frequency_amplitude_and_phase():
    table = measure.read_table(case("tone.dat"))
    t, y = table["time"], table["i(vout)"]
    frequency, amplitude, phase, offset = measure.tone_fit(t, y)
    assert frequency == pytest.approx(1000, rel=1e-3)
    assert amplitude == pytest.approx(3e-9, rel=5e-3)
    assert phase == pytest.approx(math.degrees(0.3), abs=1.0)
    assert offset == pytest.approx(35e-9, rel=1e-3)


def test_tone_catches_factor_of_two_and_sign():
    table = measure.read_table(case("tone.dat"))
    t, y = table["time"], table["i(vout)"]
    _, amplitude, phase, _ = measure.tone_fit(t, y)
    _, doubled, _, _ = measure.tone_fit(t, 2 * y)
    _, _, flipped, _ = measure.tone_fit(t, -y)
    assert doubled == pytest.approx(2 * amplitude, rel=1e-3)
    assert abs((flipped - phase) % 360 - 180) < 1.0


def test_thd_of_known_tone():
    table = measure.read_table(case("tone.dat"))
    t, y = measure.window(table["time"], table["i(vout)"], 10e-3, 20e-3)
    assert measure.thd_pct(t, y, 1000) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-2)


def test_thd_catches_doubled_harmonic():
    table = measure.read_table(case("tone.dat"))
    t, y = measure.window(table["time"], table["i(vout)"], 10e-3, 20e-3)
    second = 0.03e-9 * np.cos(2 * math.pi * 2000 * t + 1.1)
    assert measure.thd_pct(t, y + second, 1000) == pytest.approx(100 * math.hypot(0.02, 0.005), rel=1e-2)


def test_window_past_the_run_fails():
    table = measure.read_table(case("tone.dat"))
    with pytest.raises(measure.MeasureError):
        measure.window(table["time"], table["i(vout)"], 20e-3, 30e-3)


# band-pass, noise, loop gain

def test_f0_and_q_of_known_bandpass():
    table = measure.read_table(case("bandpass.dat"))
    f0, q, top = measure.f0_q(table["frequency"], table["mag"])
    assert f0 == pytest.approx(975, rel=2e-3)
    assert q == pytest.approx(1.4, rel=5e-3)
    assert top == pytest.approx(1.4, rel=2e-3)


def test_f0_q_catch_factor_of_two():
    table = measure.read_table(case("bandpass.dat"))
    f0, q, _ = measure.f0_q(2 * table["frequency"], table["mag"])
    assert f0 == pytest.approx(1950, rel=2e-3)
    assert q == pytest.approx(1.4, rel=5e-3)


def test_bandpass_cut_off_sweep_fails():
    table = measure.read_table(case("bandpass.dat"))
    keep = table["frequency"] < 1200
    with pytest.raises(measure.MeasureError):
        measure.f0_q(table["frequency"][keep], table["mag"][keep])


def test_noise_integral_of_white_density():
    table = measure.read_table(case("noise.dat"))
    rms = measure.noise_rms(table["frequency"], table["inoise"], 700, 1400)
    assert rms == pytest.approx(1e-6 * math.sqrt(700), rel=1e-6)
    doubled = measure.noise_rms(table["frequency"], 2 * table["inoise"], 700, 1400)
    assert doubled == pytest.approx(2 * rms, rel=1e-9)


def test_noise_shares_by_block():
    shares = measure.block_shares(case("noise_parts.txt"))
    assert set(shares) == {"xcore", "xbias", "bench"}
    assert shares["xcore"] == pytest.approx((9 + 4) / 25)
    assert shares["xbias"] == pytest.approx(9 / 25)
    assert shares["bench"] == pytest.approx(1 / 25)


def test_noise_shares_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.block_shares(case("missing.txt"))


def test_noise_outside_sweep_fails():
    table = measure.read_table(case("noise.dat"))
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(table["frequency"], table["inoise"], 50, 1400)


def test_phase_margin_of_two_pole_loop():
    table = measure.read_table(case("loop.dat"))
    gain = table["re_main"] + 1j * table["im_main"]
    margin, crossover = measure.phase_margin(table["frequency"], gain)
    low, high = 1e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        value = abs(1000 / ((1 + 1j * middle / 10) * (1 + 1j * middle / 1e5)))
        low, high = (middle, high) if value > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 10) + math.atan(low / 1e5))
    assert crossover == pytest.approx(low, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_of_inverted_loop_differs():
    table = measure.read_table(case("loop.dat"))
    gain = table["re_main"] + 1j * table["im_main"]
    margin, _ = measure.phase_margin(table["frequency"], gain)
    flipped, _ = measure.phase_margin(table["frequency"], -gain)
    assert abs(abs(flipped - margin) - 180) < 1.0


def test_phase_margin_past_minus_180_is_negative():
    table = measure.read_table(case("loop3.dat"))
    gain = table["re_main"] + 1j * table["im_main"]
    margin, crossover = measure.phase_margin(table["frequency"], gain)
    expected_crossover = 10 * math.sqrt(1000 ** (2 / 3) - 1)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(expected_crossover / 10)), abs=0.5)
    assert margin < 0


def test_phase_margin_without_crossing_fails():
    table = measure.read_table(case("loop.dat"))
    gain = (table["re_main"] + 1j * table["im_main"]) * 1e-4
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(table["frequency"], gain)


# worst pick, start-up, selectivity

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_holds_in_either_order(order):
    values = {"a": 1.5, "b": 4.25}
    values = {name: values[name] for name in order}
    assert measure.worst(values, "max") == ("b", 4.25)
    assert measure.worst(values, "min") == ("a", 1.5)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")


def test_t_valid_takes_last_entry():
    table = measure.read_table(case("startup_a.dat"))
    assert measure.t_valid(table["time"], table["ok"] > 0.5) == pytest.approx(3.2e-3, abs=2e-5)


def test_t_valid_never_valid_gives_run_length():
    table = measure.read_table(case("startup_b.dat"))
    assert measure.t_valid(table["time"], table["ok"] > 0.5) == pytest.approx(10e-3)


def test_selectivity_of_known_envelopes():
    value = measure.selectivity_db(2.3e-9, 0.5e-9, 0.8e-9, 2.5e-3, 10e-3)
    expected = 20 * math.log10(2.3e-9 / 2.5e-3) - 20 * math.log10(0.8e-9 / 10e-3)
    assert value == pytest.approx(expected, rel=1e-9)
    swapped = measure.selectivity_db(2.3e-9, 0.8e-9, 0.5e-9, 2.5e-3, 10e-3)
    assert swapped == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_selectivity_voids_non_positive_envelope(bad):
    with pytest.raises(measure.MeasureError):
        measure.selectivity_db(2.3e-9, bad, 0.8e-9, 2.5e-3, 10e-3)


# missing or garbled output

@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "ragged.dat", "headless.dat", "nan.dat"])
def test_bad_output_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(case(name))


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat"])
def test_command_exits_non_zero_on_bad_output(name, capsys):
    status = measure.main(["thd", case(name), "--vector", "i(vout)", "--f0", "1000", "--start", "0"])
    assert status == 1
    assert "measure:" in capsys.readouterr().err


def test_command_prints_figure(capsys):
    status = measure.main(["thd", case("tone.dat"), "--vector", "i(vout)", "--f0", "1000",
                           "--start", "10e-3"])
    assert status == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-2)


def test_unknown_vector_fails(capsys):
    status = measure.main(["ac", case("bandpass.dat"), "--vector", "nothing"])
    assert status == 1


# full wave, state space

def test_full_wave_of_known_envelope():
    table = measure.read_table(case("chan_full.dat"))
    t, iout = measure.window(table["time"], table["iout"], 32e-3, 40e-3)
    assert measure.full_wave_db(2 / math.pi * 4e-9, t, iout) == pytest.approx(0.0, abs=0.05)


def test_full_wave_catches_half_wave():
    table = measure.read_table(case("chan_half.dat"))
    t, iout = measure.window(table["time"], table["iout"], 32e-3, 40e-3)
    assert measure.full_wave_db(1 / math.pi * 4e-9, t, iout) == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("bad", [0.0, -1e-9])
def test_full_wave_voids_non_positive_envelope(bad):
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.MeasureError):
        measure.full_wave_db(bad, t, np.sin(2 * math.pi * 1000 * t))


def test_chan_command_prints_full_wave(capsys):
    code = measure.main(["chan", case("chan_half.dat"), "--vector", "ienv", "--current", "iout",
                         "--windows", "10e-3:20e-3", "32e-3:40e-3", "32e-3:40e-3", "32e-3:40e-3"])
    assert code == 0
    out = capsys.readouterr().out
    value = float(out.split("fw_db = ")[1].split()[0])
    assert value == pytest.approx(-6.02, abs=0.05)


def test_one_crossing_is_one_equilibrium():
    points = measure.equilibria(*measure.read_grid(case("space_one.dat")))
    assert len(points) == 1
    assert points[0][0] == pytest.approx(0.82, abs=0.05)
    assert points[0][1] == pytest.approx(0.47, abs=0.05)


def test_two_crossings_are_two_equilibria():
    points = measure.equilibria(*measure.read_grid(case("space_two.dat")))
    assert len(points) == 2
    assert points[0][0] == pytest.approx(0.52, abs=0.05)
    assert points[1][0] == pytest.approx(0.82, abs=0.05)


def test_state_held_by_leakage_counts():
    points = measure.equilibria(*measure.read_grid(case("space_leak.dat")))
    assert len(points) == 3
    assert any(p[0] == pytest.approx(0.52, abs=0.05) and p[1] > 1.0 for p in points)


@pytest.mark.parametrize("order", [0, 1])
def test_union_merges_near_points_in_either_order(order):
    lists = [[(0.82, 0.47)], [(0.83, 0.46), (0.52, 1.3)]]
    if order:
        lists.reverse()
    assert len(measure.union(lists, 0.05)) == 2


def test_statespace_command_counts_both_directions(capsys):
    code = measure.main(["statespace", "--with-ope", case("space_one.dat"), case("space_two.dat"),
                         "--without-ope", case("space_leak.dat")])
    assert code == 0
    out = capsys.readouterr().out
    assert "n_equilibria = 2" in out
    assert "n_equilibria_without_ope = 3" in out


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "tone.dat"])
def test_bad_grid_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_grid(case(name))

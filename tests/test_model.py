import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import characterise  # noqa: E402
import fit  # noqa: E402
from incus_model import (PHASE, Bandpass, Channel, Lowpass, Ota, Rectifier,  # noqa: E402
                         thermal_voltage)

CASES = os.path.join(ROOT, "tests", "cases")
U_T = thermal_voltage(27.0)


# slope factor

@pytest.mark.parametrize("n", [1.45, 2.9])
def test_slope_factor_gives_n_back(n):
    v = np.arange(0.05, 0.9, 1e-3)
    current = 1e-13 * np.exp(v / (n * U_T))
    assert fit.slope_factor(v, current, 10e-9, U_T) == pytest.approx(n, rel=1e-3)


def test_slope_factor_rejects_a_current_outside_the_sweep():
    v = np.arange(0.05, 0.6, 1e-3)
    with pytest.raises(fit.FitError):
        fit.slope_factor(v, 1e-15 * np.exp(v / (1.5 * U_T)), 1.0, U_T)


def test_slope_factor_rejects_a_falling_current():
    v = np.arange(0.05, 0.6, 1e-3)
    with pytest.raises(fit.FitError):
        fit.slope_factor(v, 1e-6 * np.exp(-v / (1.5 * U_T)), 1e-9, U_T)


# ota

def test_tanh_range_gives_tail_and_range_back():
    v = np.arange(-0.2, 0.2001, 2e-3)
    current = 100e-9 * np.tanh(v / 0.08) + 0.5e-9
    i_tail, v_lin, offset = fit.tanh_range(v, current)
    assert i_tail == pytest.approx(100e-9, rel=1e-2)
    assert v_lin == pytest.approx(0.08, rel=2e-2)
    assert offset == pytest.approx(0.5e-9, abs=0.1e-9)


def test_tanh_range_with_the_tail_given():
    v = np.arange(-0.2, 0.2001, 2e-3)
    _, v_lin, _ = fit.tanh_range(v, 60e-9 * np.tanh(v / 0.04), 60e-9)
    assert v_lin == pytest.approx(0.04, rel=2e-2)


def test_tanh_range_rejects_a_swapped_pair():
    v = np.arange(-0.2, 0.2001, 2e-3)
    with pytest.raises(fit.FitError):
        fit.tanh_range(v, -100e-9 * np.tanh(v / 0.08))


def test_tail_unit_and_its_misfit():
    codes = np.arange(16)
    unit, misfit = fit.tail_unit(codes, (codes + 1) * 10e-9)
    assert unit == pytest.approx(10e-9)
    assert misfit < 1e-9
    _, misfit = fit.tail_unit(codes, (codes + 1) * 10e-9 + 5e-9)
    assert misfit > 0.05


# band-pass

def test_compression_current_gives_a_c_back():
    def gain(a):
        return 0.9 / math.sqrt(1 + (a / 150e-9) ** 2)
    assert fit.compression_current((2e-9, gain(2e-9)), (20e-9, gain(20e-9))) == pytest.approx(150e-9, rel=1e-6)


def test_compression_current_without_compression_is_infinite():
    assert fit.compression_current((2e-9, 0.9), (20e-9, 0.95)) == math.inf


def test_compression_current_rejects_levels_in_the_wrong_order():
    with pytest.raises(fit.FitError):
        fit.compression_current((20e-9, 0.9), (2e-9, 0.9))


def _bandpass(**change):
    values = dict(i_coupling_1=32e-9, i_coupling_2=42e-9, i_damping=25e-9, slope_n=1.5, c1=149e-12,
                  c2=149e-12, u_t=U_T, gain_peak=1.0, compression_current=math.inf, input_bias=34e-9)
    values.update(change)
    return Bandpass(**values)


def test_bandpass_f0_and_q_follow_their_equations():
    core = _bandpass()
    i0 = math.sqrt(32e-9 * 42e-9)
    assert core.f0 == pytest.approx(i0 / (2 * math.pi * 1.5 * U_T * 149e-12))
    assert core.q == pytest.approx(i0 / 25e-9)
    assert abs(core.response(core.f0)) == pytest.approx(1.0)
    assert _bandpass(c1=2 * 149e-12, c2=2 * 149e-12).f0 == pytest.approx(core.f0 / 2)


def test_bandpass_input_stops_at_minus_i_in():
    core = _bandpass()
    small = core.output_amplitude(1e-9, core.f0)
    assert small == pytest.approx(1e-9, rel=1e-3)
    assert core.output_amplitude(100e-9, core.f0) < 0.8 * 100e-9


# rectifier

def _half_means(rectifier, amplitudes):
    positive, negative = [], []
    for amplitude in amplitudes:
        x = amplitude * np.sin(PHASE)
        out = (rectifier.gain_positive * np.maximum(x - rectifier.offset - rectifier.dead_zone, 0)
               + rectifier.gain_negative * np.maximum(rectifier.offset - x - rectifier.dead_zone, 0)
               + rectifier.idle)
        upper = np.sin(PHASE) > 0
        positive.append(np.sum(out * upper) / len(x))
        negative.append(np.sum(out * ~upper) / len(x))
    return positive, negative


AMPLITUDES = np.array([0.0, 0.1, 0.25, 0.6, 1.5, 5, 20]) * 1e-9


def test_rectifier_gives_offset_dead_zone_and_gains_back():
    known = Rectifier(gain_positive=1.0, gain_negative=0.9, offset=50e-12, dead_zone=100e-12, idle=5e-12)
    got = fit.rectifier(AMPLITUDES, *_half_means(known, AMPLITUDES))
    assert got["offset"] == pytest.approx(50e-12, abs=5e-12)
    assert got["dead_zone"] == pytest.approx(100e-12, abs=5e-12)
    assert got["gain_positive"] == pytest.approx(1.0, rel=1e-2)
    assert got["gain_negative"] == pytest.approx(0.9, rel=1e-2)
    assert got["idle"] == pytest.approx(5e-12, abs=1e-12)


def test_rectifier_offset_sign():
    known = Rectifier(gain_positive=1.0, gain_negative=1.0, offset=-80e-12, dead_zone=0.0, idle=0.0)
    assert fit.rectifier(AMPLITUDES, *_half_means(known, AMPLITUDES))["offset"] == pytest.approx(-80e-12, abs=5e-12)


def test_rectifier_with_a_dead_half_gives_its_gain_back():
    known = Rectifier(gain_positive=1.0, gain_negative=0.0, offset=0.0, dead_zone=0.0, idle=0.0)
    got = fit.rectifier(AMPLITUDES, *_half_means(known, AMPLITUDES))
    assert got["gain_negative"] == pytest.approx(0.0, abs=0.02)
    assert got["gain_positive"] == pytest.approx(1.0, rel=0.02)


def test_rectifier_with_inverted_halves_fails():
    positive, negative = _half_means(Rectifier(1.0, 1.0, 0.0, 0.0, 0.0), AMPLITUDES)
    with pytest.raises(fit.FitError):
        fit.rectifier(AMPLITUDES, [-p for p in positive], [-n for n in negative])


def test_split_means_follows_the_lag():
    t = np.arange(0, 8e-3, 1e-6)
    lagged = np.abs(np.sin(2 * np.pi * 1e3 * t - math.radians(30)))
    positive, negative, lag = fit.split_means(t, lagged, 1e3)
    assert lag == pytest.approx(30, abs=1)
    assert positive == pytest.approx(negative, rel=1e-2)
    half = np.maximum(np.sin(2 * np.pi * 1e3 * t), 0)
    positive, negative, _ = fit.split_means(t, half, 1e3)
    assert positive == pytest.approx(1 / math.pi, rel=1e-2)
    assert negative == pytest.approx(0, abs=1e-3)


def test_split_means_needs_a_whole_period():
    t = np.arange(0, 0.5e-3, 1e-6)
    with pytest.raises(fit.FitError):
        fit.split_means(t, np.abs(np.sin(2 * np.pi * 1e3 * t)), 1e3)


# low-pass

def test_power_law_gives_its_parameters_back():
    x = np.geomspace(10e-12, 30e-9, 100)
    y = 1.02 * 1e-9 * (x / 1e-9) ** 0.985 + 2e-12
    gain, exponent, offset = fit.power_law(x, y)
    assert gain == pytest.approx(1.02, rel=1e-3)
    assert exponent == pytest.approx(0.985, abs=1e-3)
    assert offset == pytest.approx(2e-12, abs=0.2e-12)


def test_corner_frequency_of_a_first_order_pole():
    f = np.geomspace(1, 1e5, 201)
    assert fit.corner_frequency(f, 1 / np.sqrt(1 + (f / 430) ** 2)) == pytest.approx(430, rel=1e-2)


# the channel

def _channel(idle=0.0, dead_zone=0.0):
    network = [(100.0, 0.9), (1e3, 0.95), (1e4, 0.96)]
    return Channel(
        ota=Ota(tail_unit=10e-9, v_lin=0.08, network=network, noise_density={9: [(1e3, 1e-6)]}),
        bandpass=_bandpass(),
        rectifier=Rectifier(gain_positive=1.0, gain_negative=1.0, offset=0.0, dead_zone=dead_zone, idle=idle),
        lowpass=Lowpass(gain=1.0, exponent=1.0, offset=0.0, f_c=430.0))


def test_envelope_of_an_ideal_channel_is_proportional():
    channel = _channel()
    levels = np.geomspace(0.1e-3, 10e-3, 21)
    assert channel.envelope_deviation_db(levels) < 0.15
    assert channel.envelope(10e-3) < 10 * channel.envelope(1e-3)
    assert channel.envelope(1e-3) == pytest.approx(2 / math.pi * channel.core_amplitude(1e-3), rel=1e-6)


def test_envelope_deviation_sees_idle_and_dead_zone():
    levels = np.geomspace(0.1e-3, 10e-3, 21)
    assert _channel(idle=20e-12).envelope_deviation_db(levels) > 1.0
    assert _channel(dead_zone=100e-12).envelope_deviation_db(levels) > 1.0


# reading the simulator

def test_figures_reads_each_name_once():
    assert characterise.figures("a = 1.5\nb = -2e-9\n", ["a", "b"], "deck") == {"a": 1.5, "b": -2e-9}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\na = 2\nb = 1\n", "a = x\nb = 1\n", "a = nan\nb = 1\n"])
def test_figures_rejects_missing_repeated_or_garbled_values(text):
    with pytest.raises(characterise.ModelError):
        characterise.figures(text, ["a", "b"], "deck")


def test_missing_and_garbled_tables_fail(tmp_path):
    env = {"dir": str(tmp_path)}
    with pytest.raises(characterise.ModelError):
        characterise.table(env, "absent.dat")
    with pytest.raises(characterise.ModelError):
        characterise.table({"dir": CASES}, "garbled.dat")


def test_core_devices_and_selection(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bpf_core VDD VSS V1 V2\n"
                       "X1 VDD V1 V2 V2 sky130_fd_pr__nfet_01v8 w=10 l=4\n"
                       "X2 V2 V1 VDD V2 sky130_fd_pr__nfet_01v8 w=10\n+ l=4\n"
                       "C1 V1 VSS 1f\n.ends\n")
    devices = characterise.core_devices(str(netlist))
    assert [d[0] for d in characterise.select(devices, "v1", ("vdd", "v2"))] == ["x1", "x2"]
    assert devices[1][3]["l"] == "4"
    with pytest.raises(characterise.ModelError):
        characterise.select(devices, "gc1", ("v1", "v1c"))
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(characterise.ModelError):
        characterise.core_devices(str(netlist))


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.ModelError):
        characterise.environment()

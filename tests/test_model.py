# ---------------------------------------------------------------------------
# test_model.py   known answers and bad inputs of the Python model
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import leaf  # noqa: E402
from oscillator import (Compression, ModelError, Oscillator, Resonator, Side, fundamental,  # noqa: E402
                        leeson_dbc, oscillation_frequency, pull_ppm)

CASES = os.path.join(ROOT, "tests", "cases", "model")
FIT = 1.92e9
W_FIT = 2.0 * math.pi * FIT


def quiet_side(cnode, cc=0.0):
    """A side with no gain and no loss: a capacitor to ground."""
    return Side(gm=0.0, phase=0.0, go=0.0, cnode=cnode, cc=cc, rb=1e12, cg=0.0)


def working_side(gm=7e-3, cc=0.49e-12, rb=430.0):
    return Side(gm=gm, phase=-0.3, go=1.0e-3, cnode=80e-15, cc=cc, rb=rb, cg=0.35e-12)


# ---------------------------------------------------------------------------
# MBVD with a pure capacitor
# ---------------------------------------------------------------------------
def test_bench_resonator():
    resonator = Resonator()
    assert resonator.fs == pytest.approx(1.87788e9, rel=2e-6)
    assert pull_ppm(resonator, resonator.fp) == pytest.approx(27132, abs=2)


@pytest.mark.parametrize("load", [0.2e-12, 0.3e-12, 0.36e-12])
def test_pull_with_a_pure_capacitor(load):
    resonator = Resonator(r0=0.0)
    expected = (math.sqrt(1.0 + resonator.cm / (resonator.c0 + load)) - 1.0) * 1e6
    frequency = oscillation_frequency(resonator, lambda w: 1j * w * load)
    assert pull_ppm(resonator, frequency) == pytest.approx(expected, abs=0.5)


def test_pull_through_the_pair_equations():
    # Yc = (Cp + Cn)/4 across the pins, so 2 CL on each side gives CL
    load = 0.3e-12
    oscillator = Oscillator(quiet_side(2 * load), quiet_side(2 * load), W_FIT, resonator=Resonator(r0=0.0))
    expected = (math.sqrt(1.0 + 55e-15 / 1.3e-12) - 1.0) * 1e6
    assert pull_ppm(oscillator.resonator, oscillator.frequency()) == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(20935, abs=1)


def test_pin_capacitance_adds_in_full():
    oscillator = Oscillator(quiet_side(0.0), quiet_side(0.0), W_FIT, pin_c=0.3e-12, resonator=Resonator(r0=0.0))
    expected = (math.sqrt(1.0 + 55e-15 / 1.3e-12) - 1.0) * 1e6
    assert pull_ppm(oscillator.resonator, oscillator.frequency()) == pytest.approx(expected, abs=0.5)


# ---------------------------------------------------------------------------
# complex coupling transfer
# ---------------------------------------------------------------------------
def test_coupling_transfer():
    side = Side(gm=0.0, phase=0.0, go=0.0, cnode=0.0, cc=0.5e-12, rb=400.0, cg=0.1e-12)
    w = W_FIT
    transfer = side.coupling(w)
    magnitude = w * 0.5e-12 / math.hypot(1.0 / 400.0, w * 0.6e-12)
    lead = math.atan(1.0 / (w * 400.0 * 0.6e-12))
    assert abs(transfer) == pytest.approx(magnitude, rel=1e-9)
    assert np.angle(transfer) == pytest.approx(lead, rel=1e-9)
    assert abs(transfer) == pytest.approx(0.7877, abs=1e-3)
    assert math.degrees(lead) == pytest.approx(19.06, abs=0.05)


def test_coupling_load_is_cc_in_series_with_the_gate():
    side = Side(gm=0.0, phase=0.0, go=0.0, cnode=0.0, cc=0.5e-12, rb=400.0, cg=0.1e-12)
    w = W_FIT
    series = 1.0 / (1.0 / (1j * w * 0.5e-12) + 1.0 / (1.0 / 400.0 + 1j * w * 0.1e-12))
    assert side.coupling_load(w) == pytest.approx(series, rel=1e-12)


def test_transadmittance_phase_scales_as_a_delay():
    side = working_side()
    assert np.angle(side.transadmittance(W_FIT, W_FIT)) == pytest.approx(-0.3)
    assert np.angle(side.transadmittance(2 * W_FIT, W_FIT)) == pytest.approx(-0.6)


# ---------------------------------------------------------------------------
# the pair across the resonator
# ---------------------------------------------------------------------------
def test_negative_resistance_sign_and_size():
    oscillator = Oscillator(working_side(), working_side(), W_FIT)
    assert 3.0 < oscillator.negative_resistance() < 8.0
    weak = Oscillator(working_side(gm=3.5e-3), working_side(gm=3.5e-3), W_FIT)
    assert weak.negative_resistance() < 0.6 * oscillator.negative_resistance()


@pytest.mark.parametrize("order", ["p weak", "n weak"])
def test_unequal_sides_in_both_orders(order):
    strong, weak = working_side(), working_side(gm=5e-3, cc=0.40e-12, rb=380.0)
    sides = (weak, strong) if order == "p weak" else (strong, weak)
    oscillator = Oscillator(*sides, W_FIT)
    balanced = Oscillator(strong, strong, W_FIT)
    mirror = Oscillator(*reversed(sides), W_FIT)
    assert oscillator.negative_resistance() == pytest.approx(mirror.negative_resistance(), rel=1e-9)
    assert oscillator.frequency() == pytest.approx(mirror.frequency(), rel=1e-12)
    assert oscillator.negative_resistance() < balanced.negative_resistance()


def test_no_oscillation_point_fails():
    # with nothing across C0 the zero is at fp, 27,132 ppm, beyond a 2 % search
    with pytest.raises(ModelError):
        oscillation_frequency(Resonator(r0=0.0), lambda w: 0j, span=0.02, points=41)


# ---------------------------------------------------------------------------
# describing function and balance
# ---------------------------------------------------------------------------
def test_fundamental_of_a_sine_and_a_square():
    time = np.linspace(0.0, 4.0 / FIT, 4001)
    sine = 0.3 * np.cos(2 * math.pi * FIT * time + 0.5)
    assert fundamental(time, sine, FIT) == pytest.approx(0.3 * np.exp(0.5j), abs=1e-4)
    square = np.sign(np.sin(2 * math.pi * FIT * time))
    assert abs(fundamental(time, square, FIT)) == pytest.approx(4.0 / math.pi, rel=2e-2)


def test_fundamental_needs_whole_periods():
    time = np.linspace(0.0, 1.5 / FIT, 100)
    with pytest.raises(ModelError):
        fundamental(time, np.sin(2 * math.pi * FIT * time), FIT)


def hard_limit(amplitudes, limit):
    """Scale of a side whose fundamental current stops growing at a limit."""
    return np.array([1.0 if a <= limit else (2 / math.pi) * (math.asin(limit / a) + (limit / a) * math.sqrt(1 - (limit / a) ** 2))
                     for a in amplitudes], dtype=complex)


def test_balance_where_losses_meet_the_limited_pair():
    amplitudes = np.linspace(0.05, 2.0, 40)
    compression = Compression(amplitude=amplitudes, scale=hard_limit(amplitudes, 0.2))
    oscillator = Oscillator(working_side(), working_side(), W_FIT, compression=compression)
    amplitude, frequency = oscillator.balance()
    scale = compression(amplitude)
    loop = oscillator.loop(2 * math.pi * frequency, scale, scale)
    assert abs(loop) < 1e-3
    assert 0.2 < amplitude < 2.0
    # a pair twice as strong must swing further
    strong = Oscillator(working_side(gm=14e-3), working_side(gm=14e-3), W_FIT, compression=compression)
    assert strong.balance()[0] > 1.5 * amplitude


def test_balance_fails_when_the_pair_cannot_start():
    amplitudes = np.linspace(0.05, 2.0, 40)
    compression = Compression(amplitude=amplitudes, scale=hard_limit(amplitudes, 0.2))
    oscillator = Oscillator(working_side(gm=1e-3), working_side(gm=1e-3), W_FIT, compression=compression)
    with pytest.raises(ModelError):
        oscillator.balance()


def test_compression_outside_its_runs_fails():
    compression = Compression(amplitude=[0.1, 0.5], scale=[1.0, 0.8])
    assert compression(0.0) == 1.0
    assert compression(0.5) == pytest.approx(0.8)
    with pytest.raises(ModelError):
        compression(0.6)


# ---------------------------------------------------------------------------
# Leeson
# ---------------------------------------------------------------------------
def test_leeson_known_answer():
    # 2 F k T / Ps = 1.657e-16 and f0 / (2 QL df) = 16, so L = -133.71 dBc/Hz
    assert leeson_dbc(2.0, 300.0, 1e-4, 1.92e9, 600.0, 100e3) == pytest.approx(-133.708, abs=0.01)
    assert leeson_dbc(4.0, 300.0, 1e-4, 1.92e9, 600.0, 100e3) == pytest.approx(-130.698, abs=0.01)


def test_loaded_q_of_the_bench_resonator():
    # with no circuit loss the tank's Q is the resonator's own, near 1,000
    oscillator = Oscillator(quiet_side(0.6e-12), quiet_side(0.6e-12), W_FIT,
                            resonator=Resonator(r0=0.0),
                            compression=Compression(amplitude=[0.5, 1.0], scale=[1.0, 1.0]))
    frequency = oscillator.frequency()
    conductance, loaded_q = oscillator.tank(0.5, frequency)
    assert 900 < loaded_q < 1100
    assert conductance == pytest.approx(oscillator.resonator.admittance(2 * math.pi * frequency).real, rel=1e-9)


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("field, value", [("gm", float("nan")), ("rb", 0.0), ("cc", -1e-15), ("go", float("inf"))])
def test_garbled_side_fails(field, value):
    values = dict(gm=7e-3, phase=-0.3, go=1e-3, cnode=80e-15, cc=0.49e-12, rb=430.0, cg=0.35e-12)
    values[field] = value
    with pytest.raises(ModelError):
        Side(**values)


def test_garbled_compression_fails():
    with pytest.raises(ModelError):
        Compression(amplitude=[0.5, 0.3], scale=[1.0, 0.9])
    with pytest.raises(ModelError):
        Compression(amplitude=[0.1, 0.3], scale=[1.0, float("nan")])


def test_missing_port_data_fails(tmp_path):
    with pytest.raises(leaf.LeafError):
        leaf.read(str(tmp_path / "ports.dat"), ["y11_re"])


def test_garbled_port_data_fails():
    columns = [f"{name}_{part}" for name in leaf.PORTS for part in ("re", "im")]
    with pytest.raises(leaf.LeafError):
        leaf.read(os.path.join(CASES, "ports_garbled.dat"), columns)


def test_garbled_operating_point_fails():
    with pytest.raises(leaf.LeafError):
        leaf.read_single(os.path.join(CASES, "op_garbled.dat"), ["res_p", "vm"])


def test_port_data_gives_the_sides_back():
    """Port figures made from known sides must return those sides."""
    side_p = working_side()
    side_n = working_side(gm=6e-3, cc=0.45e-12, rb=410.0)
    pins = 2e-5 + 1j * W_FIT * 30e-15
    oscillator = Oscillator(side_p, side_n, W_FIT, pin_g=pins.real, pin_c=pins.imag / W_FIT)
    w = W_FIT
    row = {
        "y11": oscillator.self_admittance_p(w) + pins,
        "y22": oscillator.self_admittance_n(w) + pins,
        "y12": side_p.transadmittance(w, w) * side_p.coupling(w) - pins,
        "y21": side_n.transadmittance(w, w) * side_n.coupling(w) - pins,
        "hp": side_p.coupling(w),
        "hn": side_n.coupling(w),
        "gp": side_p.transadmittance(w, w),
        "gn": side_n.transadmittance(w, w),
        "ygp": side_p.gate_admittance(w) + 1j * w * side_p.cc,
        "ygn": side_n.gate_admittance(w) + 1j * w * side_n.cc,
    }
    table = {"scale": np.array([1.91e9, FIT, 1.93e9])}
    for name, value in row.items():
        table[f"{name}_re"] = np.full(3, value.real)
        table[f"{name}_im"] = np.full(3, value.imag)
    found_p, found_n, found_pins = leaf.sides(table, FIT)
    for found, known in ((found_p, side_p), (found_n, side_n)):
        for name in ("gm", "phase", "go", "cnode", "cc", "rb", "cg"):
            assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-6), name
    assert found_pins == pytest.approx(pins, rel=1e-9)


# ---------------------------------------------------------------------------
# deck composition
# ---------------------------------------------------------------------------
def test_compose_keeps_braced_expressions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n.param range_high=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cells/daubar.spice\n.param range_high=0\n"
                    ".param i_start={7.5m + 1.5m*range_high} out_p=0.4\n.end\n")
    text = leaf.compose(str(deck), str(header), "cells.spice", {"out_p": 0.41})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".param i_start={7.5m + 1.5m*range_high} out_p=0.41" in lines
    assert not any("range_high=0" in line for line in lines)
    assert lines[1:4] == [f".include {header}", ".include cells.spice",
                          f".include {os.path.join(ROOT, 'cells', 'daubar.spice')}"]

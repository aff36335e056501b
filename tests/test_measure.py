# ---------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

F_TEST = 1.92e9
PERIOD = 1.0 / F_TEST


def uneven_time(stop, step=2e-12, start=0.0, seed=7):
    """Simulator-like time points: steps between 0.3 and 1 times step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(time, duty, rise=20e-12, high=1.2):
    """Clock with finite edges, duty in percent, crossing high/2 at exact times."""
    phase = ((time / PERIOD + 0.25) % 1.0) - 0.25
    width = duty / 100.0
    edge = rise / PERIOD
    value = np.clip((phase + edge / 2) / edge, 0, 1) * np.clip((width + edge / 2 - phase) / edge, 0, 1)
    return high * value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# time domain
# ---------------------------------------------------------------------------
def test_frequency_of_a_sine():
    time = uneven_time(100e-9)
    value = 0.4 * np.sin(2 * math.pi * F_TEST * time + 0.3)
    assert measure.frequency(time, value) == pytest.approx(F_TEST, rel=1e-6)


def test_pull_sign_and_scale():
    assert measure.pull_ppm(measure.FS * 1.02) == pytest.approx(20000.0, rel=1e-9)
    assert measure.pull_ppm(measure.FS * 0.99) == pytest.approx(-10000.0, rel=1e-9)
    assert measure.FS == pytest.approx(1.87788e9, rel=1e-5)


def test_duty_cycle_and_swapped_edge():
    time = uneven_time(50e-9)
    clock = square(time, 40.0)
    assert measure.duty_cycle(time, clock, 0.6) == pytest.approx(40.0, abs=0.05)
    assert measure.duty_cycle(time, 1.2 - clock, 0.6) == pytest.approx(60.0, abs=0.05)


def test_period_means_find_an_offset():
    time = uneven_time(20e-9)
    value = 0.15 + 0.5 * np.sin(2 * math.pi * F_TEST * time)
    means = measure.period_means(time, value, PERIOD)
    assert np.all(np.abs(means - 0.15) < 2e-3)


def test_fourier_amplitude_picks_its_own_harmonic():
    time = uneven_time(100e-9)
    phase = 2 * math.pi * F_TEST * time
    value = 2.5e-3 + 0.1e-3 * np.sin(phase) + 0.3e-3 * np.cos(2 * phase + 0.7) + 0.05e-3 * np.cos(3 * phase)
    start, stop = 10 * PERIOD, 180 * PERIOD
    assert measure.fourier_amplitude(time, value, 2 * F_TEST, start, stop) == pytest.approx(0.3e-3, rel=2e-3)
    assert measure.fourier_amplitude(time, value, F_TEST, start, stop) == pytest.approx(0.1e-3, rel=2e-3)


def test_fourier_span_outside_the_record_fails():
    time = uneven_time(20e-9)
    with pytest.raises(measure.MeasureError):
        measure.fourier_amplitude(time, np.sin(2 * math.pi * F_TEST * time), F_TEST, 0.0, 25e-9)


def test_envelope_of_a_growing_sine():
    time = uneven_time(40e-9)
    value = 0.01 * np.exp(time / 20e-9) * np.sin(2 * math.pi * F_TEST * time)
    peaks = measure.envelope(time, value, PERIOD)
    assert peaks[-1] / peaks[0] == pytest.approx(math.exp((len(peaks) - 1) * PERIOD / 20e-9), rel=0.05)


# ---------------------------------------------------------------------------
# steady figures
# ---------------------------------------------------------------------------
def steady_table(amplitude, duties, growth_time=None, centres=(0.5, 0.5)):
    time = uneven_time(600e-9, start=490e-9)
    envelope = np.ones_like(time) if growth_time is None else np.exp((time - 490e-9) / growth_time)
    vd = amplitude * envelope * np.sin(2 * math.pi * F_TEST * time)
    return {
        "scale": time,
        "vd": vd,
        "resp": centres[0] + vd / 2,
        "resn": centres[1] - vd / 2,
        "vddi": np.full_like(time, 1.0),
        "supply": np.full_like(time, 1.2),
        "idd": np.full_like(time, 2.5e-3),
        "clkp": square(time, duties[0]),
        "clkn": square(time, duties[1]),
    }


def test_steady_known_answer():
    figures = measure.steady_figures(steady_table(0.4, (50.0, 50.0)), 600e-9)
    assert figures["swing_mvpp"] == pytest.approx(800.0, rel=1e-3)
    assert figures["pull_ppm"] == pytest.approx(measure.pull_ppm(F_TEST), abs=0.5)
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-9)
    assert figures["clk_swing_pct"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("duties", [(48.0, 53.0), (53.0, 48.0)])
def test_steady_duty_takes_the_worse_output(duties):
    figures = measure.steady_figures(steady_table(0.4, duties), 600e-9)
    assert figures["duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_steady_unsettled_swing_is_not_printed():
    figures = measure.steady_figures(steady_table(0.4, (50.0, 50.0), growth_time=2e-6), 600e-9)
    assert "swing_mvpp" not in figures


def test_steady_supply_current_at_twice_the_oscillation():
    table = steady_table(0.4, (50.0, 50.0))
    phase = 2 * math.pi * F_TEST * table["scale"]
    table["idd"] = 2.5e-3 + 0.4e-3 * np.sin(phase) + 0.15e-3 * np.cos(2 * phase + 0.7) + 0.08e-3 * np.cos(4 * phase)
    figures = measure.steady_figures(table, 600e-9)
    assert figures["idd_2f0_ma"] == pytest.approx(0.15, rel=5e-3)
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-3)


def test_steady_run_length_is_its_end():
    assert measure.steady_figures(steady_table(0.4, (50.0, 50.0)), 600e-9)["run_ns"] == pytest.approx(600.0)


def test_steady_record_shorter_than_100_ns_fails():
    table = steady_table(0.4, (50.0, 50.0))
    keep = table["scale"] >= 540e-9
    with pytest.raises(measure.MeasureError):
        measure.steady_figures({name: column[keep] for name, column in table.items()}, 600e-9)


@pytest.mark.parametrize("centres", [(0.53, 0.49), (0.49, 0.53)])
def test_rail_margins_take_the_closer_output(centres):
    figures = measure.steady_figures(steady_table(0.8, (50.0, 50.0), centres=centres), 600e-9)
    assert figures["peak_below_vddi_mv"] == pytest.approx(70.0, abs=0.2)
    assert figures["peak_above_vss_mv"] == pytest.approx(90.0, abs=0.2)
    assert figures["vddi_v"] == pytest.approx(1.0, rel=1e-9)


def test_rail_margins_follow_vddi_ripple():
    time = uneven_time(20e-9)
    phase = 2 * math.pi * F_TEST * time
    resp = 0.5 + 0.4 * np.sin(phase)
    vddi = 1.0 - 0.02 * np.sin(phase)
    below_vddi, above_vss = measure.rail_margins(resp, 1.0 - resp, vddi)
    assert below_vddi == pytest.approx(0.08, abs=2e-4)
    assert above_vss == pytest.approx(0.1, abs=2e-4)


def test_clock_swing_takes_the_smaller_output():
    table = steady_table(0.4, (50.0, 50.0))
    table["clkn"] = 0.3 + 0.5 * table["clkn"]
    assert measure.steady_figures(table, 600e-9)["clk_swing_pct"] == pytest.approx(50.0, rel=1e-3)
    table["clkp"], table["clkn"] = table["clkn"], table["clkp"]
    assert measure.steady_figures(table, 600e-9)["clk_swing_pct"] == pytest.approx(50.0, rel=1e-3)


# ---------------------------------------------------------------------------
# small signal
# ---------------------------------------------------------------------------
def test_oscillation_point_with_a_pure_capacitor():
    load = 1.3e-12
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    zload = 0.5 + 1.0 / (1j * 2 * math.pi * freq * load)
    fosc, rneg, _, _ = measure.oscillation_point(freq, zload)
    assert fosc == pytest.approx(measure.FS * math.sqrt(1 + measure.CM / load), rel=1e-7)
    assert rneg == pytest.approx(-0.5, rel=1e-6)


def test_oscillation_point_with_a_negative_resistance():
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    omega = 2 * math.pi * freq
    admittance = -1.0e-3 + 1j * omega * 1.3e-12
    fosc, rneg, _, _ = measure.oscillation_point(freq, 1.0 / admittance)
    omega_osc = 2 * math.pi * fosc
    expected = 1.0e-3 / (1.0e-6 + (omega_osc * 1.3e-12) ** 2)
    assert rneg == pytest.approx(expected, rel=1e-4)
    assert 3.5 < rneg < 4.5


def test_gain_margin_of_a_band_pass_loop():
    freq = np.logspace(6, 10.5, 400)
    s = 2j * math.pi * freq
    tau1, tau2 = 1e-8, 1e-10
    loop = 0.5 * s * tau1 / ((1 + s * tau1) * (1 + s * tau2))
    peak = 0.5 * tau1 / (tau1 + tau2)
    assert measure.gain_margin_db(freq, loop) == pytest.approx(-20 * math.log10(peak), abs=0.01)
    assert measure.gain_margin_db(freq, 4 * loop) == pytest.approx(-20 * math.log10(4 * peak), abs=0.01)


def test_gain_margin_takes_the_worse_crossing():
    freq = np.logspace(4, 10.5, 1300)
    s = 2j * math.pi * freq
    low = 0.3 * s * 1e-6 / ((1 + s * 1e-6) * (1 + s * 1e-8))
    high = 0.6 * s * 1e-10 / ((1 + s * 1e-10) * (1 + s * 1e-12))
    worse = -20 * math.log10(0.6 * 1e-10 / (1e-10 + 1e-12))
    assert measure.gain_margin_db(freq, low + high) == pytest.approx(worse, abs=0.05)
    assert measure.gain_margin_db(freq, 2 * low + 0.5 * high) == pytest.approx(-20 * math.log10(0.6 / 1.01), abs=0.05)


def test_phase_margin_of_one_and_two_poles():
    freq = np.logspace(5, 11, 2000)
    one = -10.0 / (1 + 1j * freq / 1e8)
    assert measure.phase_margin_deg(freq, one) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.1)
    two = -10.0 / (1 + 1j * freq / 1e7) / (1 + 1j * freq / 1e8)
    crossing = freq[np.argmin(np.abs(np.abs(two) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e7) + math.atan(crossing / 1e8))
    assert measure.phase_margin_deg(freq, two) == pytest.approx(expected, abs=0.5)
    assert measure.phase_margin_deg(freq, two) < measure.phase_margin_deg(freq, one)


# ---------------------------------------------------------------------------
# missing and garbled input
# ---------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"), ["vd"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "steady.dat"
    path.write_text("time vd\n0 1\n1e-9 nonsense\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["vd"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "steady.dat"
    path.write_text("time vd idd\n0 1 2\n1e-9 3\n2e-9 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["vd", "idd"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "steady.dat"
    path.write_text("time vd\n0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["vd", "idd"])


def test_bench_without_data_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in sorted(measure.BENCHES):
        assert measure.main(["measure.py", bench]) == 1
    assert capsys.readouterr().out == ""


def test_negres_from_a_written_table(tmp_path, monkeypatch, capsys):
    freq = np.linspace(1.85e9, 1.96e9, 1101)
    omega = 2 * math.pi * freq
    zload = 1.0 / (-1.0e-3 + 1j * omega * 1.3e-12)
    coupling = np.full_like(freq, math.cos(0.3)) + 1j * math.sin(0.3)
    write_table(str(tmp_path / "negres.dat"), ["z_re", "z_im", "h_re", "h_im", "y_re", "y_im"],
                [freq, zload.real, zload.imag, coupling.real, coupling.imag,
                 np.full_like(freq, -6e-3), np.zeros_like(freq)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "negres"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gside_ms"]) == pytest.approx(6.0, rel=1e-6)
    assert float(printed["lead_deg"]) == pytest.approx(math.degrees(0.3), rel=1e-5)
    assert 3.5 < float(printed["rneg_ohm"]) < 4.5


def test_quiet_counts_edges_of_the_worse_clock(tmp_path, monkeypatch, capsys):
    time = uneven_time(40e-9, start=15e-9)
    ringing = square(time, 50.0)
    flat = np.full_like(time, 1.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for first, second in ((flat, ringing), (ringing, flat)):
        write_table(str(tmp_path / "quiet.dat"), ["supply", "clkp", "clkn"], [time, np.full_like(time, 1.2), first, second])
        assert measure.main(["measure.py", "quiet"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert int(printed["clk_edges"]) == pytest.approx(25e-9 * F_TEST, abs=1)
    write_table(str(tmp_path / "quiet.dat"), ["supply", "clkp", "clkn"], [time, np.full_like(time, 1.2), flat, flat])
    assert measure.main(["measure.py", "quiet"]) == 0
    assert capsys.readouterr().out.strip() == "clk_edges = 0"


def test_rest_known_answer(tmp_path, monkeypatch, capsys):
    time = uneven_time(400e-9, start=40e-9)
    fosc = measure.FS * 1.021
    amplitude = 2e-2 * np.exp(np.minimum(time - 40e-9, 200e-9) / 100e-9)
    vd = 0.05 + amplitude * np.sin(2 * math.pi * fosc * time)
    write_table(str(tmp_path / "rest.dat"), ["vd"], [time, vd])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "rest"]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["split_mv"] == pytest.approx(50.0, abs=0.025 * 1e3 * amplitude.max())
    assert printed["pull_ppm"] == pytest.approx(21000.0, abs=1.0)
    start_exponent = (measure.KICK_END + 50e-9 - 40e-9) / 100e-9
    assert printed["growth_db"] == pytest.approx(20 * math.log10(math.exp(2.0 - start_exponent)), abs=0.3)


def test_rest_known_answer_at_200_ns(tmp_path, monkeypatch, capsys):
    time = uneven_time(200e-9, start=40e-9)
    fosc = measure.FS * 1.0215
    amplitude = 1e-3 * np.exp((time - 40e-9) / 90e-9)
    write_table(str(tmp_path / "rest.dat"), ["vd"], [time, amplitude * np.sin(2 * math.pi * fosc * time)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "rest"]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["pull_ppm"] == pytest.approx(21500.0, abs=1.0)
    start_middle = measure.KICK_END + 50e-9
    expected = 20 * math.log10(math.exp((190e-9 - start_middle) / 90e-9))
    assert printed["growth_db"] == pytest.approx(expected, abs=0.3)
    assert printed["split_mv"] < 0.025 * 1e3 * amplitude.max()


def test_rest_too_short_for_its_windows_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time(150e-9, start=40e-9)
    write_table(str(tmp_path / "rest.dat"), ["vd"], [time, 1e-3 * np.sin(2 * math.pi * F_TEST * time)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "rest"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [((1.020, 1.000), (1.021, 1.012)), ((1.021, 1.012), (1.020, 1.000))])
def test_push_is_a_magnitude_in_both_orders(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for level, (ratio, vddi) in zip(("low", "high"), order):
        time = uneven_time(280e-9, start=180e-9)
        phase = 2 * math.pi * measure.FS * ratio * time
        vd = 0.5 * np.sin(phase)
        ripple = vddi + 0.005 * np.sin(2 * phase)
        write_table(str(tmp_path / f"push_{level}.dat"), ["vd", "vddi"], [time, vd, ripple])
    assert measure.main(["measure.py", "push"]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["push_ppm"] == pytest.approx(1e6 * 0.001 / order[0][0], rel=1e-3)
    assert printed["vddi_change_mv"] == pytest.approx(1e3 * (order[1][1] - order[0][1]), abs=0.05)


def test_push_with_an_unsettled_run_prints_no_pushing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = uneven_time(280e-9, start=180e-9)
    for level, growth in (("low", None), ("high", 2e-6)):
        envelope = 1.0 if growth is None else np.exp((time - 180e-9) / growth)
        vd = 0.5 * envelope * np.sin(2 * math.pi * F_TEST * time)
        write_table(str(tmp_path / f"push_{level}.dat"), ["vd", "vddi"], [time, vd, np.full_like(time, 1.0)])
    assert measure.main(["measure.py", "push"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pull_low_ppm"}


def test_push_without_vddi_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = uneven_time(280e-9, start=180e-9)
    for level in ("low", "high"):
        write_table(str(tmp_path / f"push_{level}.dat"), ["vd"], [time, 0.5 * np.sin(2 * math.pi * F_TEST * time)])
    assert measure.main(["measure.py", "push"]) == 1


# ---------------------------------------------------------------------------
# steady bench from a written table
# ---------------------------------------------------------------------------
def test_steady_from_a_written_table(tmp_path, monkeypatch, capsys):
    table = steady_table(0.8, (49.0, 52.0), centres=(0.52, 0.50))
    names = ["resp", "resn", "vddi", "supply", "idd", "clkp", "clkn"]
    write_table(str(tmp_path / "steady.dat"), names, [table["scale"]] + [table[name] for name in names])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "steady"]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["swing_mvpp"] == pytest.approx(1600.0, rel=1e-3)
    assert printed["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert printed["peak_below_vddi_mv"] == pytest.approx(80.0, abs=0.2)
    assert printed["peak_above_vss_mv"] == pytest.approx(100.0, abs=0.2)


def test_steady_without_vddi_fails(tmp_path, monkeypatch):
    table = steady_table(0.8, (50.0, 50.0))
    names = ["resp", "resn", "supply", "idd", "clkp", "clkn"]
    write_table(str(tmp_path / "steady.dat"), names, [table["scale"]] + [table[name] for name in names])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "steady"]) == 1


# ---------------------------------------------------------------------------
# start bench
# ---------------------------------------------------------------------------
def rise(time, final, delay, tau):
    """Zero until delay after PD release, then an exponential approach to final."""
    since = np.maximum(time - measure.PD_RELEASE - delay, 0.0)
    return final * (1.0 - np.exp(-since / tau))


def start_columns(time, taus, currents=(0.56e-3, 1.04e-3), delay=2e-9):
    return [
        rise(time, 0.94, delay, taus[0]),
        rise(time, 1.05, delay, taus[1]),
        rise(time, currents[0], delay, taus[2]),
        rise(time, currents[1], delay, taus[3]),
    ]


def run_start(tmp_path, monkeypatch, capsys, columns, time):
    write_table(str(tmp_path / "start.dat"), ["vddi_low", "vddi_high", "icore_low", "icore_high"], [time] + columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = measure.main(["measure.py", "start"])
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    return code, printed


@pytest.mark.parametrize("taus", [(2e-9, 3e-9, 4e-9, 6e-9), (6e-9, 4e-9, 3e-9, 2e-9), (3e-9, 6e-9, 2e-9, 4e-9)])
def test_start_takes_the_slowest_quantity(tmp_path, monkeypatch, capsys, taus):
    time = uneven_time(100e-9, step=20e-12)
    code, printed = run_start(tmp_path, monkeypatch, capsys, start_columns(time, taus), time)
    assert code == 0
    assert printed["start_ns"] == pytest.approx(2.0 + 6.0 * math.log(10.0), abs=0.02)
    assert printed["icore_low_ma"] == pytest.approx(0.56, rel=1e-3)
    assert printed["icore_high_ma"] == pytest.approx(1.04, rel=1e-3)
    assert printed["range_ratio"] == pytest.approx(0.56 / 1.04, rel=1e-3)


def test_start_waits_for_a_ringing_quantity_to_stay_in_band():
    time = uneven_time(100e-9, step=20e-12)
    since = np.maximum(time - measure.PD_RELEASE, 0.0)
    value = 1.0 - np.exp(-since / 8e-9) * np.cos(2 * math.pi * since / 10e-9)
    outside = time[np.abs(value - 1.0) > 0.1]
    settle = measure.settling_time(time, value, 0.1, 5e-9)
    assert settle == pytest.approx(outside[-1], abs=40e-12)
    first_inside = time[(time > measure.PD_RELEASE) & (np.abs(value - 1.0) <= 0.1)][0]
    assert settle > first_inside + 5e-9


def test_start_with_a_reversed_core_current_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time(100e-9, step=20e-12)
    columns = start_columns(time, (2e-9, 3e-9, 4e-9, 6e-9), currents=(0.56e-3, -1.04e-3))
    code, printed = run_start(tmp_path, monkeypatch, capsys, columns, time)
    assert code == 1 and printed == {}


def test_start_that_has_not_settled_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time(100e-9, step=20e-12)
    columns = start_columns(time, (2e-9, 3e-9, 40e-9, 6e-9))
    code, printed = run_start(tmp_path, monkeypatch, capsys, columns, time)
    assert code == 1 and printed == {}


def test_start_already_settled_before_release_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time(100e-9, step=20e-12)
    columns = start_columns(time, (2e-9, 3e-9, 4e-9, 6e-9))
    columns[1] = np.full_like(time, 1.05)
    code, printed = run_start(tmp_path, monkeypatch, capsys, columns, time)
    assert code == 1 and printed == {}


def test_start_from_a_truncated_table_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(os.path.dirname(__file__), "cases", "start_truncated"))
    assert measure.main(["measure.py", "start"]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# loops bench
# ---------------------------------------------------------------------------
LOOP_FREQ = np.logspace(3, math.log10(30e9), 300)


def two_pole(gain, first, second):
    """Negative-feedback return ratio with two real poles."""
    s = 1j * LOOP_FREQ
    return -gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    magnitude = np.abs(two_pole(gain, first, second))
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    crossing = LOOP_FREQ[k] + (magnitude[k] - 1) / (magnitude[k] - magnitude[k + 1]) * (LOOP_FREQ[k + 1] - LOOP_FREQ[k])
    return 180.0 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def loop_set(worst):
    """Return ratios of every loop, with the one named worst given the smallest margin."""
    s = 1j * LOOP_FREQ
    loops = {"latch": 0.5 * (s / 1e8) / ((1 + s / 1e8) * (1 + s / 1e9))}
    for name in measure.LOOPS:
        if name != "ref":
            loops[name] = two_pole(30.0, 1e6, 2e8)
    loops["ref"] = 0.4 / ((1 + s / 3e7) * (1 + s / 3e8))
    if worst == "ref":
        loops["ref"] = 0.4 / (1 + s / 3e7) + 4.0 * (s / 1e9) ** 2 / (1 + s / 1e9) ** 3
    else:
        loops[worst] = two_pole(30.0, 1e6, 3e7)
    return loops


def run_loops(tmp_path, monkeypatch, capsys, loops):
    names = []
    columns = [LOOP_FREQ]
    for name, value in loops.items():
        names += [f"{name}_re", f"{name}_im"]
        columns += [value.real, value.imag]
    write_table(str(tmp_path / "loops.dat"), names, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = measure.main(["measure.py", "loops"])
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    return code, printed


@pytest.mark.parametrize("worst", ["vddi_1v08", "stage1", "vddi_1v32"])
def test_loops_take_the_worst_margin(tmp_path, monkeypatch, capsys, worst):
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loop_set(worst))
    assert code == 0
    expected = two_pole_margin(30.0, 1e6, 3e7)
    assert printed[measure.LOOPS[worst]] == pytest.approx(expected, abs=0.5)
    assert printed["pm_deg"] == pytest.approx(expected, abs=0.5)
    others = [printed[figure] for name, figure in measure.LOOPS.items() if name not in (worst, "ref")]
    assert min(others) == pytest.approx(two_pole_margin(30.0, 1e6, 2e8), abs=0.5)
    regulator = expected if worst.startswith("vddi") else two_pole_margin(30.0, 1e6, 2e8)
    assert printed["pm_regulator_deg"] == pytest.approx(regulator, abs=0.5)
    assert printed["pm_ref_deg"] == 180.0
    assert printed["ref_margin_db"] == pytest.approx(-20 * math.log10(0.4), abs=0.01)
    assert printed["latch_margin_db"] == pytest.approx(-20 * math.log10(0.5 * 1e9 / 1.1e9), abs=0.05)


def test_loops_reference_crossing_sets_its_margin(tmp_path, monkeypatch, capsys):
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loop_set("ref"))
    assert code == 0
    assert printed["ref_margin_db"] < 0
    assert printed["pm_ref_deg"] < 180.0
    assert printed["pm_deg"] == printed["pm_ref_deg"]


def test_loops_with_a_reference_gain_above_one_fail(tmp_path, monkeypatch, capsys):
    loops = loop_set("vddi")
    loops["ref"] = 3.0 * loops["ref"]
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loops)
    assert code == 1 and printed == {}


def test_loops_reference_below_one_holds_its_margin_in_either_sign(tmp_path, monkeypatch, capsys):
    loops = loop_set("vddi")
    loops["ref"] = -loops["ref"]
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loops)
    assert code == 0
    assert printed["ref_margin_db"] == pytest.approx(-20 * math.log10(0.4), abs=0.01)
    assert printed["pm_ref_deg"] == 180.0


def test_loops_with_a_reversed_regulator_fail(tmp_path, monkeypatch, capsys):
    loops = loop_set("vddi")
    loops["vddi_1v32"] = -loops["vddi_1v32"]
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loops)
    assert code == 1 and printed == {}


def test_loops_without_the_regulator_fail(tmp_path, monkeypatch, capsys):
    loops = loop_set("vddi")
    del loops["vddi_1v08"]
    code, printed = run_loops(tmp_path, monkeypatch, capsys, loops)
    assert code == 1 and printed == {}


# ---------------------------------------------------------------------------
# tuning bank
# ---------------------------------------------------------------------------
def bank_loads(freq, unit, weights=(1, 2, 4), base=1.23e-12, conductance=-1.0e-3):
    """Pin load of each code: C0 and the circuit, plus one unit per weight of a high bit."""
    omega = 2 * math.pi * freq
    loads = []
    for code in range(8):
        units = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        loads.append(1.0 / (conductance + 1j * omega * (base + units * unit)))
    return loads


def expected_pull(capacitance):
    return (math.sqrt(1 + measure.CM / capacitance) - 1) * 1e6


def test_tune_range_and_steps_of_an_even_bank():
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    figures = measure.tune_figures(freq, bank_loads(freq, 5.3e-15, conductance=-1e-7))
    span = expected_pull(1.23e-12) - expected_pull(1.23e-12 + 7 * 5.3e-15)
    assert figures["range_ppm"] == pytest.approx(span, rel=2e-3)
    assert figures["step_ppm"] == pytest.approx(span / 7, rel=2e-3)
    assert 0.95 < figures["step_min_ratio"] <= 1.0 <= figures["step_max_ratio"] < 1.05
    double = measure.tune_figures(freq, bank_loads(freq, 10.6e-15, conductance=-1e-7))
    assert double["range_ppm"] > 1.9 * figures["range_ppm"]


def test_tune_steps_of_a_bank_with_a_wrong_weight():
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    figures = measure.tune_figures(freq, bank_loads(freq, 5.3e-15, weights=(1, 2, 2), conductance=-1e-7))
    assert figures["step_min_ratio"] == pytest.approx(-1.4, rel=0.03)
    assert figures["step_max_ratio"] == pytest.approx(1.4, rel=0.03)


def test_tune_code_7_resistance_is_the_last_load():
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    loads = bank_loads(freq, 5.3e-15)
    loads[-1] = bank_loads(freq, 5.3e-15, conductance=-0.5e-3)[-1]
    figures = measure.tune_figures(freq, loads)
    omega = 2 * math.pi * 1e9 * 1.92
    assert figures["rneg_code7_ohm"] == pytest.approx(0.5e-3 / (0.5e-3 ** 2 + (omega * 1.267e-12) ** 2), rel=0.05)
    assert figures["rneg_code7_ohm"] < measure.oscillation_point(freq, loads[0])[1]


def test_tune_codes_in_reverse_order_fail():
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    with pytest.raises(measure.MeasureError):
        measure.tune_figures(freq, bank_loads(freq, 5.3e-15)[::-1])


def test_tune_needs_every_code(tmp_path, monkeypatch):
    freq = np.linspace(1.85e9, 1.96e9, 201)
    loads = bank_loads(freq, 5.3e-15)
    names = [f"z{code}_{part}" for code in range(7) for part in ("re", "im")]
    columns = [freq] + [part for load in loads[:7] for part in (load.real, load.imag)]
    write_table(str(tmp_path / "tune.dat"), names, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "tune"]) == 1


# tune_steady bench
# ---------------------------------------------------------------------------
def write_tune_ac(folder, code, unit):
    """The .ac load of one code of an even bank, as the deck writes it."""
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    load = bank_loads(freq, unit)[code]
    write_table(str(folder / f"tune_ac{code}.dat"), ["z_re", "z_im"], [freq, load.real, load.imag])


def write_tune_run(folder, code, ratio, ripple, growth_time=None, duty=50.0, gate=1.1):
    time = uneven_time(330e-9, start=230e-9, seed=code + 11)
    phase = 2 * math.pi * measure.FS * ratio * time
    envelope = 1.0 if growth_time is None else np.exp((time - 230e-9) / growth_time)
    vd = 0.7 * envelope * np.sin(phase)
    idd = 1.8e-3 + 0.3e-3 * np.sin(phase + 0.2) + ripple * np.cos(2 * phase + 1.1)
    supply = np.full_like(time, 1.2)
    clock = square(time * measure.FS * ratio / F_TEST, duty)
    gates = [gate - 0.25 + 0.25 * np.sin(phase + sign * math.pi / 2) - 0.01 * bit
             for bit in range(3) for sign in (1, -1)]
    names = measure.TUNE_COLUMNS
    write_table(str(folder / f"tune_code{code}.dat"), names, [time, vd, idd, supply, clock, clock] + gates)


def write_tune_bench(folder, ratios=(1.0225, 1.0205), ripples=(0.12e-3, 0.05e-3), options=None):
    for code, ratio, ripple in zip(measure.TUNE_CODES, ratios, ripples):
        write_tune_ac(folder, code, 5.3e-15)
        write_tune_run(folder, code, ratio, ripple, **(options or {}).get(code, {}))


def run_tune(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = measure.main(["measure.py", "tune_steady"])
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    return code, printed


@pytest.mark.parametrize("ratios", [(1.0225, 1.0205), (1.0205, 1.0225)])
def test_tune_range_is_code0_minus_code7(tmp_path, monkeypatch, capsys, ratios):
    write_tune_bench(tmp_path, ratios)
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["pull_code0_ppm"] == pytest.approx(1e6 * (ratios[0] - 1), abs=1.0)
    assert printed["pull_code7_ppm"] == pytest.approx(1e6 * (ratios[1] - 1), abs=1.0)
    assert printed["range_ppm"] == pytest.approx(1e6 * (ratios[0] - ratios[1]), abs=1.0)
    assert (printed["range_ppm"] > 0) == (ratios[1] < ratios[0])
    assert printed["idd_2f0_code0_ma"] == pytest.approx(0.12, rel=5e-3)
    assert printed["idd_2f0_code7_ma"] == pytest.approx(0.05, rel=5e-3)


def test_tune_ratio_is_steady_range_over_ac_range(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path)
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 0
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    loads = bank_loads(freq, 5.3e-15)
    ac = [measure.oscillation_point(freq, loads[code])[0] for code in measure.TUNE_CODES]
    ac_range = measure.pull_ppm(ac[0]) - measure.pull_ppm(ac[1])
    assert printed["ac_range_ppm"] == pytest.approx(ac_range, rel=1e-6)
    assert printed["range_ratio"] == pytest.approx(printed["range_ppm"] / ac_range, rel=1e-6)


def test_tune_duty_and_gate_peak(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path, options={0: {"duty": 47.0, "gate": -0.1}, 7: {"duty": 53.5, "gate": 1.1}})
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["duty_code0_pct"] == pytest.approx(47.0, abs=0.1)
    assert printed["duty_code7_pct"] == pytest.approx(53.5, abs=0.1)
    assert printed["gate_peak_v"] == pytest.approx(1.1, abs=2e-3)
    assert printed["off_gate_peak_v"] == pytest.approx(-0.1, abs=2e-3)


def test_tune_code_that_has_not_settled_prints_no_figures(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path, options={7: {"growth_time": 2e-6}})
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert set(printed) == {"ac_range_ppm", "pull_code0_ppm", "duty_code0_pct", "idd_2f0_code0_ma",
                            "off_gate_peak_v"}


def test_tune_without_a_code_fails(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path)
    (tmp_path / "tune_code7.dat").unlink()
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_tune_without_its_ac_run_fails(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path)
    (tmp_path / "tune_ac7.dat").unlink()
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_tune_without_supply_current_fails(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path)
    time = uneven_time(330e-9, start=230e-9)
    write_table(str(tmp_path / "tune_code7.dat"), ["vd"], [time, 0.7 * np.sin(2 * math.pi * F_TEST * time)])
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_tune_from_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_tune_bench(tmp_path)
    lines = (tmp_path / "tune_code7.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    (tmp_path / "tune_code7.dat").write_text("\n".join(lines) + "\n")
    code, printed = run_tune(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


# ---------------------------------------------------------------------------
# coupling bench
# ---------------------------------------------------------------------------
COUPLING_START = 100e-9
COUPLING_STOP  = 320e-9
OFFSET         = 5000e-6


def pulled_channel(time, freq, beat, terms=(), drift=None):
    """Sine at freq whose phase swings at harmonics of the beat, each term (lock range in ppm, harmonic, phase)."""
    phase = 2 * math.pi * freq * time
    for lock_ppm, harmonic, start in terms:
        beta = lock_ppm * 1e-6 * freq / (harmonic * beat)
        phase = phase + beta * np.sin(2 * math.pi * harmonic * beat * time + start)
    if drift is not None:
        phase = phase + drift(time, freq)
    return 0.8 * np.sin(phase)


def coupling_table(terms_s=(), terms_r=(), offset=OFFSET, start=COUPLING_START, drift=None):
    time = uneven_time(COUPLING_STOP, start=start)
    freq_r = F_TEST * (1 + offset)
    beat = freq_r - F_TEST
    return {
        "scale": time,
        "vs": pulled_channel(time, F_TEST, beat, terms_s, drift),
        "vr": pulled_channel(time, freq_r, beat, terms_r),
    }


def adler_table(lock_s, lock_r, offset=OFFSET):
    """Both channels pulled by each other as Adler's equation has it, far from lock."""
    time = uneven_time(COUPLING_STOP, start=COUPLING_START)
    omega_s = 2 * math.pi * F_TEST
    omega_r = omega_s * (1 + offset)
    pull_s = 1e-6 * lock_s * omega_s
    pull_r = 1e-6 * lock_r * omega_s
    lock = pull_s + pull_r
    detuning = omega_r - omega_s
    beat = math.sqrt(detuning ** 2 - lock ** 2)

    # psi' = detuning - lock sin(psi) in closed form, and the integral of
    # sin(psi) that each channel's phase takes from it
    half = beat * time / 2
    psi = np.unwrap(2 * np.arctan2(lock * np.cos(half) + beat * np.sin(half), detuning * np.cos(half)))
    swing = detuning * time - psi
    return {
        "scale": time,
        "vs": 0.8 * np.sin(omega_s * time + pull_s / lock * swing),
        "vr": 0.8 * np.sin(omega_r * time - pull_r / lock * swing),
    }


def test_lock_range_of_one_term_is_beta_times_offset():
    beat = OFFSET * F_TEST
    beta = 4e-3
    timing = beta / (2 * math.pi * F_TEST)
    assert measure.lock_range_ppm(F_TEST, beat, (timing, 0.0)) == pytest.approx(1e6 * beta * OFFSET, rel=1e-12)
    assert measure.lock_range_ppm(F_TEST, beat, (0.0, timing)) == pytest.approx(2e6 * beta * OFFSET, rel=1e-12)


@pytest.mark.parametrize("harmonic", [1, 2])
def test_coupling_known_phase_modulation(harmonic):
    beat, freqs, fits, locks = measure.coupling_channels(coupling_table([(20.0, harmonic, 0.4)]))
    assert beat == pytest.approx(OFFSET * F_TEST, rel=1e-3)
    assert freqs["s"] == pytest.approx(F_TEST, rel=1e-6)
    assert locks["s"] == pytest.approx(20.0, rel=0.02)
    assert locks["r"] < 0.01
    beta = 20e-6 * F_TEST / (harmonic * beat)
    amplitudes = fits["s"].amplitudes
    assert amplitudes[harmonic - 1] == pytest.approx(beta / (2 * math.pi * F_TEST), rel=0.02)
    assert amplitudes[2 - harmonic] < 0.01 * amplitudes[harmonic - 1]


def test_coupling_adds_the_beat_and_twice_the_beat():
    _, _, _, locks = measure.coupling_channels(coupling_table([(12.0, 1, 0.4), (8.0, 2, 2.5)]))
    assert locks["s"] == pytest.approx(20.0, rel=0.02)


@pytest.mark.parametrize("offset", [OFFSET, 0.05])
@pytest.mark.parametrize("pair", [(30.0, 8.0), (8.0, 30.0)])
def test_coupling_gives_each_channel_its_own_lock_range(pair, offset):
    table = coupling_table([(pair[0], 1, 0.4)], [(pair[1], 1, 2.1)], offset=offset)
    _, freqs, _, locks = measure.coupling_channels(table)
    assert freqs["r"] / freqs["s"] == pytest.approx(1 + offset, abs=3e-6)
    assert locks["s"] == pytest.approx(pair[0], rel=0.01)
    assert locks["r"] == pytest.approx(pair[1], rel=0.01)


@pytest.mark.parametrize("pair", [(20.0, 5.0), (5.0, 20.0)])
def test_coupling_reads_adler_lock_ranges(pair):
    _, _, _, locks = measure.coupling_channels(adler_table(*pair))
    assert locks["s"] == pytest.approx(pair[0], rel=0.01)
    assert locks["r"] == pytest.approx(pair[1], rel=0.01)


def exponential_drift(time, freq):
    """Pull settling by 100 ppm with a 200 ns time constant from the start of the record."""
    tau = 200e-9
    return 2 * math.pi * freq * 100e-6 * tau * (1 - np.exp(-(time - COUPLING_START) / tau))


def quadratic_drift(time, freq):
    """Pull rising as the square of time by 500 ppm over the record."""
    span = COUPLING_STOP - COUPLING_START
    return 2 * math.pi * freq * 500e-6 * span * ((time - COUPLING_START) / span) ** 3 / 3


@pytest.mark.parametrize("drift", [exponential_drift, quadratic_drift])
def test_coupling_slow_drift_reads_near_zero(drift):
    _, _, _, still = measure.coupling_channels(coupling_table(drift=drift))
    _, _, _, pulled = measure.coupling_channels(coupling_table([(20.0, 1, 0.4)], drift=drift))
    assert still["s"] < 1.0
    assert pulled["s"] == pytest.approx(20.0, rel=0.03)


def test_coupling_of_a_locked_pair_fails():
    with pytest.raises(measure.MeasureError):
        measure.coupling_channels(coupling_table(offset=0.0))


def test_coupling_with_a_silent_channel_fails():
    table = coupling_table()
    table["vr"] = np.zeros_like(table["scale"])
    with pytest.raises(measure.MeasureError):
        measure.coupling_channels(table)


@pytest.mark.parametrize("column, start", [("vs", 250e-9), ("vr", 105e-9)])
def test_coupling_with_a_channel_that_drops_cycles_fails(column, start):
    table = coupling_table([(20.0, 1, 0.4)])
    gap = (table["scale"] > start) & (table["scale"] < start + 3e-9)
    table[column][gap] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.coupling_channels(table)


def test_coupling_with_too_few_crossings_in_two_beat_periods_fails():
    with pytest.raises(measure.MeasureError):
        measure.coupling_channels(coupling_table(offset=0.15))


def test_coupling_record_shorter_than_two_beat_periods_fails():
    with pytest.raises(measure.MeasureError):
        measure.coupling_channels(coupling_table([(20.0, 1, 0.4)], start=140e-9))


def write_coupling(folder, wire, table):
    write_table(str(folder / f"coupling_wire{wire}.dat"), ["vs", "vr"], [table["scale"], table["vs"], table["vr"]])


@pytest.fixture(scope="module")
def coupling_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupling")
    write_coupling(folder, 1, coupling_table([(24.0, 1, 0.4)], [(9.0, 1, 2.1)]))
    write_coupling(folder, 0, coupling_table())
    return folder


def run_coupling(folder, monkeypatch, capsys, bench="coupling"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = measure.main(["measure.py", bench])
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    return code, printed


def test_coupling_from_written_tables(coupling_folder, monkeypatch, capsys):
    code, printed = run_coupling(coupling_folder, monkeypatch, capsys)
    assert code == 0
    assert printed["k_s_ppm"] == pytest.approx(24.0, rel=0.01)
    assert printed["k_r_ppm"] == pytest.approx(9.0, rel=0.01)
    assert printed["lock_range_ppm"] == pytest.approx(33.0, rel=0.01)
    assert 0.0 < printed["floor_ppm"] < 0.01
    expected_margin = 20 * math.log10(printed["lock_range_ppm"] / printed["floor_ppm"])
    assert printed["floor_margin_db"] == pytest.approx(expected_margin, abs=1e-3)
    assert printed["beat_mhz"] == pytest.approx(OFFSET * F_TEST / 1e6, rel=1e-3)
    assert printed["offset_ppm"] == pytest.approx(1e6 * OFFSET, abs=3.0)
    assert printed["pull_s_ppm"] == pytest.approx(measure.pull_ppm(F_TEST), abs=3.0)
    assert printed["pull_r_ppm"] == pytest.approx(measure.pull_ppm(F_TEST * (1 + OFFSET)), abs=3.0)


def test_pulling_reads_the_shared_run_alone(coupling_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(coupling_folder / "coupling_wire1.dat", tmp_path)
    code, printed = run_coupling(tmp_path, monkeypatch, capsys, bench="pulling")
    assert code == 0
    assert printed["lock_range_ppm"] == pytest.approx(33.0, rel=0.01)
    assert "floor_ppm" not in printed and "floor_margin_db" not in printed


def test_pulling_without_the_shared_run_fails(coupling_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(coupling_folder / "coupling_wire0.dat", tmp_path)
    code, printed = run_coupling(tmp_path, monkeypatch, capsys, bench="pulling")
    assert code == 1 and printed == {}


def test_coupling_fits_hold_the_fitted_beat(coupling_folder):
    beat = OFFSET * F_TEST
    for channel, lock in (("s", 24.0), ("r", 9.0)):
        freq = F_TEST if channel == "s" else F_TEST * (1 + OFFSET)
        fit = measure.coupling_run(str(coupling_folder), 1)[2][channel]
        times, residuals, beat_terms = fit.times, fit.residuals, fit.beat_terms
        timing = lock * 1e-6 / (2 * math.pi * beat)
        assert times[0] >= COUPLING_STOP - 2 / beat - 1e-12
        assert len(times) == pytest.approx(2 * freq / beat, abs=1)
        assert np.abs(beat_terms).max() == pytest.approx(timing, rel=0.02)
        assert np.abs(residuals - beat_terms).max() < 0.01 * timing
    floor_terms = measure.coupling_run(str(coupling_folder), 0)[2]["s"].beat_terms
    assert np.abs(floor_terms).max() < 1e-3 * 9e-6 / (2 * math.pi * beat)


def test_coupling_without_the_floor_run_fails(coupling_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(coupling_folder / "coupling_wire1.dat", tmp_path)
    code, printed = run_coupling(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_coupling_from_a_garbled_table_fails(coupling_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(coupling_folder / "coupling_wire1.dat", tmp_path)
    lines = (coupling_folder / "coupling_wire0.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    (tmp_path / "coupling_wire0.dat").write_text("\n".join(lines) + "\n")
    code, printed = run_coupling(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_coupling_from_a_short_record_fails(coupling_folder, tmp_path, monkeypatch, capsys):
    write_coupling(tmp_path, 1, coupling_table([(24.0, 1, 0.4)], [(9.0, 1, 2.1)], start=140e-9))
    shutil.copy(coupling_folder / "coupling_wire0.dat", tmp_path)
    code, printed = run_coupling(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


# ---------------------------------------------------------------------------
# two channels
# ---------------------------------------------------------------------------
SUPPLY_NAMES = ["s_re", "s_im", "r_re", "r_im", "rail_re", "rail_im", "source_re", "source_im"]


def write_supply(path, transfers, rail=5.0, current=0.2e-3, stop=4.0e9):
    """An .ac table whose VDDI ripples are transfers (ohm, one per channel) times the source current."""
    freq = np.linspace(1.7e9, stop, 401)
    source = np.full_like(freq, current) * np.exp(0.4j)
    columns = [freq]
    for transfer in transfers + (rail,):
        ripple = transfer * source * np.exp(-0.9j)
        columns += [ripple.real, ripple.imag]
    columns += [source.real, source.imag]
    write_table(path, SUPPLY_NAMES, columns)


@pytest.mark.parametrize("transfers", [(3.0, 1.0), (1.0, 3.0)])
def test_supply_takes_the_worse_channel(tmp_path, transfers):
    write_supply(str(tmp_path / "supply.dat"), transfers)
    figures = measure.supply(str(tmp_path))
    assert figures["transfer_2f0_ohm"] == pytest.approx(3.0, rel=1e-9)
    assert figures["transfer_f0_ohm"] == pytest.approx(3.0, rel=1e-9)
    assert figures["rail_2f0_ohm"] == pytest.approx(5.0, rel=1e-9)
    assert figures["ripple_2f0_mv"] == pytest.approx(0.6, rel=1e-9)


def test_supply_sweep_short_of_2f0_fails(tmp_path):
    write_supply(str(tmp_path / "supply.dat"), (1.0, 1.0), stop=3.5e9)
    with pytest.raises(measure.MeasureError, match="2 f0"):
        measure.supply(str(tmp_path))


def test_supply_without_source_current_fails(tmp_path):
    write_supply(str(tmp_path / "supply.dat"), (1.0, 1.0), current=0.0)
    with pytest.raises(measure.MeasureError, match="source"):
        measure.supply(str(tmp_path))


def write_offset(path, loads):
    """Each channel's load a pure capacitor, so its pull is FS sqrt(1 + CM/C)."""
    freq = np.linspace(1.85e9, 1.96e9, 2201)
    columns = [freq]
    for load in loads:
        zload = 0.5 + 1.0 / (1j * 2 * math.pi * freq * load)
        columns += [zload.real, zload.imag]
    write_table(path, ["zs_re", "zs_im", "zr_re", "zr_im"], columns)


def capacitor_pull(load):
    return (math.sqrt(1 + measure.CM / load) - 1.0) * 1e6


@pytest.mark.parametrize("same", [(1.30e-12, 1.3001e-12), (1.3001e-12, 1.30e-12)])
def test_offset_same_code_is_a_magnitude_and_step_is_signed(tmp_path, same):
    write_offset(str(tmp_path / "offset_code4.dat"), same)
    write_offset(str(tmp_path / "offset_code3.dat"), (1.30e-12, 1.32e-12))
    figures = measure.offset(str(tmp_path))
    expected = capacitor_pull(same[1]) - capacitor_pull(same[0])
    assert figures["same_signed_ppm"] == pytest.approx(expected, rel=1e-3)
    assert figures["same_ppm"] == pytest.approx(abs(expected), rel=1e-3)
    # a larger load on R lowers its pull: the step reads negative here
    step = capacitor_pull(1.32e-12) - capacitor_pull(1.30e-12)
    assert figures["step_ppm"] == pytest.approx(step, rel=1e-3)
    assert figures["step_ppm"] < 0
    assert figures["pull_s_ppm"] == pytest.approx(capacitor_pull(same[0]), rel=1e-6)


def test_offset_without_the_step_run_fails(tmp_path):
    write_offset(str(tmp_path / "offset_code4.dat"), (1.3e-12, 1.3e-12))
    with pytest.raises(measure.MeasureError, match="offset_code3.dat"):
        measure.offset(str(tmp_path))


def test_offset_with_a_garbled_line_fails(tmp_path):
    write_offset(str(tmp_path / "offset_code4.dat"), (1.3e-12, 1.3e-12))
    write_offset(str(tmp_path / "offset_code3.dat"), (1.3e-12, 1.3e-12))
    with open(tmp_path / "offset_code3.dat", "a") as handle:
        handle.write("1.9e9 nan? 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))

# ---------------------------------------------------------------------------
# measure.py   figures of the daubar benches from ngspice data
# ---------------------------------------------------------------------------

import math
import os
import sys
from typing import NamedTuple

import numpy as np

# ---------------------------------------------------------------------------
# bench resonator
# ---------------------------------------------------------------------------
LM = 130.6e-9
CM = 55e-15
RM = 1.54
FS = 1.0 / (2.0 * math.pi * math.sqrt(LM * CM))


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def read_table(path, names):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    table["scale"] = data[:, 0]
    return table


# ---------------------------------------------------------------------------
# time domain
# ---------------------------------------------------------------------------
def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    v0 = value[index]
    v1 = value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def whole_periods(time, value, level=0.0):
    """First and last rising crossing, and the number of whole periods between them."""
    rising = crossings(time, value, level, "rise")
    if len(rising) < 3:
        raise MeasureError("fewer than three rising crossings")
    return rising[0], rising[-1], len(rising) - 1


def frequency(time, value, level=0.0):
    """Mean frequency over whole periods between the first and last rising crossing."""
    start, stop, periods = whole_periods(time, value, level)
    return periods / (stop - start)


def fourier_amplitude(time, value, freq, start, stop):
    """Amplitude of the component of value at freq, over start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("Fourier span outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    phasor = np.trapezoid(values * np.exp(-2j * math.pi * freq * points), points)
    return 2.0 * abs(phasor) / (stop - start)


def pull_ppm(freq):
    return (freq / FS - 1.0) * 1e6


def duty_cycle(time, value, level):
    """High time over whole periods, in percent."""
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    if len(rising) < 3:
        raise MeasureError("fewer than three rising edges")
    span = rising[-1] - rising[0]
    inside = falling[(falling > rising[0]) & (falling < rising[-1])]
    if len(inside) != len(rising) - 1:
        raise MeasureError("edges do not alternate")
    high = np.sum(inside - rising[:-1])
    return 100.0 * high / span


def time_average(time, value):
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty time window")
    return np.trapezoid(value, time) / span


def window(table, start, stop):
    """Rows of a table with start <= time <= stop."""
    keep = (table["scale"] >= start) & (table["scale"] <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than ten points between {start} and {stop}")
    return {name: column[keep] for name, column in table.items()}


def period_means(time, value, period):
    """Mean of value over each whole period from the start of the record."""
    edges = np.arange(time[0], time[-1] + 1e-18, period)
    if len(edges) < 2:
        raise MeasureError("record shorter than one period")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / period


def envelope(time, value, period):
    """Peak-to-peak of value over each whole period."""
    edges = np.arange(time[0], time[-1] + 1e-18, period)
    if len(edges) < 2:
        raise MeasureError("record shorter than one period")
    slot = np.searchsorted(edges, time, side="right") - 1
    peaks = []
    for number in range(len(edges) - 1):
        part = value[slot == number]
        if len(part) < 2:
            raise MeasureError("too few points in one period")
        peaks.append(part.max() - part.min())
    return np.array(peaks)


# ---------------------------------------------------------------------------
# small signal
# ---------------------------------------------------------------------------
def motional_impedance(freq):
    omega = 2.0 * math.pi * freq
    return RM + 1j * (omega * LM - 1.0 / (omega * CM))


def oscillation_point(freq, zload):
    """Frequency where Im[Zm + Zload] = 0 and the series negative resistance there."""
    reactance = np.imag(motional_impedance(freq) + zload)
    change = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if len(change) != 1:
        raise MeasureError(f"{len(change)} zero crossings of the loop reactance")
    k = change[0]
    share = -reactance[k] / (reactance[k + 1] - reactance[k])
    fosc = freq[k] + share * (freq[k + 1] - freq[k])
    resistance = np.interp(fosc, freq[k:k + 2], np.real(zload[k:k + 2]))
    return fosc, -resistance, k, share


def at_point(values, k, share):
    return values[k] + share * (values[k + 1] - values[k])


def gain_margin_db(freq, loop):
    """Margin below 0 dB where the return ratio is real and positive (phase 0 mod 360)."""
    phase = np.angle(loop)
    change = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0) & (np.abs(phase[:-1]) < 1.5))[0]
    if len(change) == 0:
        change = np.nonzero((phase[:-1] < 0) & (phase[1:] >= 0) & (np.abs(phase[:-1]) < 1.5))[0]
    if len(change) == 0:
        raise MeasureError("the return ratio is never real and positive in the sweep")
    margins = []
    for k in change:
        share = phase[k] / (phase[k] - phase[k + 1])
        magnitude = abs(loop[k]) + share * (abs(loop[k + 1]) - abs(loop[k]))
        margins.append(-20.0 * math.log10(magnitude))
    return min(margins)


def phase_margin_deg(freq, loop):
    """Phase margin of a negative-feedback return ratio at its unity-gain crossing.

    loop is the return ratio T with the loop's own inversion included, so a
    stable loop has T near -|T| at low frequency; the margin is
    180 - |phase lag of -T| at |T| = 1. A loop that never reaches 0 dB has
    no crossing, and its margin is reported as 180."""
    magnitude = np.abs(loop)
    if magnitude[0] >= 1.0 and loop[0].real > 0.0:
        raise MeasureError("positive feedback above 0 dB at the bottom of the sweep")
    down = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    up = np.nonzero((magnitude[:-1] < 1.0) & (magnitude[1:] >= 1.0))[0]
    if len(down) + len(up) == 0:
        if magnitude.max() < 1.0:
            return 180.0
        raise MeasureError("the return ratio stays above 0 dB across the sweep")
    worst = 180.0
    for k in np.concatenate((down, up)):
        share = (magnitude[k] - 1.0) / (magnitude[k] - magnitude[k + 1])
        value = loop[k] + share * (loop[k + 1] - loop[k])
        lag = abs(math.degrees(np.angle(-value)))
        worst = min(worst, 180.0 - lag)
    return worst


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------
def negres(folder):
    table = read_table(os.path.join(folder, "negres.dat"),
                       ["z_re", "z_im", "h_re", "h_im", "y_re", "y_im"])
    freq = table["scale"]
    zload = table["z_re"] + 1j * table["z_im"]
    fosc, rneg, k, share = oscillation_point(freq, zload)
    coupling = at_point(table["h_re"] + 1j * table["h_im"], k, share)
    transadmittance = at_point(table["y_re"] + 1j * table["y_im"], k, share)
    return {
        "rneg_ohm": rneg,
        "fosc_ghz": fosc / 1e9,
        "pull_ppm": pull_ppm(fosc),
        "gside_ms": abs(transadmittance) * 1e3,
        "lead_deg": math.degrees(np.angle(coupling)),
    }


CODES = 8


def code_points(freq, zloads):
    """Pull and negative resistance at the oscillation point of each code, code 0 first."""
    if len(zloads) != CODES:
        raise MeasureError(f"{len(zloads)} codes, expected {CODES}")
    pulls = []
    rneg = []
    for zload in zloads:
        fosc, resistance, k, share = oscillation_point(freq, zload)
        pulls.append(pull_ppm(fosc))
        rneg.append(resistance)
    return pulls, rneg


def tune_figures(freq, zloads):
    """Range, steps and code-7 negative resistance from one load per code, code 0 first."""
    pulls, rneg = code_points(freq, zloads)
    steps = -np.diff(pulls)
    span = pulls[0] - pulls[-1]
    if span <= 0.0:
        raise MeasureError(f"code 7 pulls {-span:.1f} ppm above code 0, not below")
    mean = span / (CODES - 1)
    return {
        "range_ppm": span,
        "step_ppm": mean,
        "step_min_ratio": steps.min() / mean,
        "step_max_ratio": steps.max() / mean,
        "pull_code0_ppm": pulls[0],
        "pull_code7_ppm": pulls[-1],
        "rneg_code7_ohm": rneg[-1],
    }


def tune_loads(folder):
    """Frequency and the load of each code from a tune run."""
    names = [f"z{code}_{part}" for code in range(CODES) for part in ("re", "im")]
    table = read_table(os.path.join(folder, "tune.dat"), names)
    return table["scale"], [table[f"z{code}_re"] + 1j * table[f"z{code}_im"] for code in range(CODES)]


def tune(folder):
    return tune_figures(*tune_loads(folder))


SETTLE_TOLERANCE = 0.01
SETTLE_WINDOW    = 50e-9
RECORD           = 100e-9
MAX_STEP         = 2e-12


def rail_margins(resp, resn, vddi):
    """Closest approach of either output to VDDI and to VSS, in volts."""
    below_vddi = min(np.min(vddi - resp), np.min(vddi - resn))
    above_vss = min(np.min(resp), np.min(resn))
    return below_vddi, above_vss


def last_record(table, stop):
    """The last 100 ns of a steady run ending at stop, which the table must hold whole."""
    if table["scale"][0] > stop - RECORD + MAX_STEP:
        raise MeasureError(f"record starts {1e9 * (stop - table['scale'][0]):.1f} ns before its end, not 100 ns")
    return window(table, stop - RECORD, stop)


def swing_settled(table, stop):
    """Swings of the last two 50 ns windows, and whether they agree within the tolerance."""
    late = np.ptp(window(table, stop - SETTLE_WINDOW, stop)["vd"])
    early = np.ptp(window(table, stop - 2 * SETTLE_WINDOW, stop - SETTLE_WINDOW)["vd"])
    return early, late, abs(late - early) <= SETTLE_TOLERANCE * late


def idd_2f0(last):
    """Supply current's component at twice the oscillation, over whole periods of vd."""
    start, stop, periods = whole_periods(last["scale"], last["vd"])
    freq = periods / (stop - start)
    return fourier_amplitude(last["scale"], last["idd"], 2.0 * freq, start, stop)


def worst_duty(last, supply):
    """Duty cycle of the clock farther from 50 percent, each crossing half the supply."""
    duties = [duty_cycle(last["scale"], last[name], supply / 2) for name in ("clkp", "clkn")]
    return max(duties, key=lambda duty: abs(duty - 50.0))


def steady_figures(table, stop):
    """Figures of a steady run whose last 100 ns end at stop."""
    last = last_record(table, stop)
    swing_early, swing_late, settled = swing_settled(table, stop)
    figures = {}
    figures["pull_ppm"] = pull_ppm(frequency(last["scale"], last["vd"]))
    if settled:
        figures["swing_mvpp"] = 1e3 * np.ptp(last["vd"])
    else:
        print(f"swing not settled: {1e3 * swing_early:.1f} then {1e3 * swing_late:.1f} mVpp", file=sys.stderr)
    supply = time_average(last["scale"], last["supply"])
    figures["duty_pct"] = worst_duty(last, supply)
    figures["clk_swing_pct"] = min(100.0 * np.ptp(last[name]) / supply for name in ("clkp", "clkn"))
    figures["idd_ma"] = 1e3 * time_average(last["scale"], last["idd"])
    figures["idd_2f0_ma"] = 1e3 * idd_2f0(last)
    below_vddi, above_vss = rail_margins(last["resp"], last["resn"], last["vddi"])
    figures["peak_below_vddi_mv"] = 1e3 * below_vddi
    figures["peak_above_vss_mv"] = 1e3 * above_vss
    figures["vddi_v"] = time_average(last["scale"], last["vddi"])
    figures["run_ns"] = 1e9 * stop
    return figures


def steady(folder):
    table = read_table(os.path.join(folder, "steady.dat"), ["resp", "resn", "vddi", "supply", "idd", "clkp", "clkn"])
    table["vd"] = table["resp"] - table["resn"]
    return steady_figures(table, table["scale"][-1])


def settled_record(path, names):
    """Last 100 ns of one steady run's table, or None where its swing has not settled."""
    table = read_table(path, names)
    stop = table["scale"][-1]
    last = last_record(table, stop)
    swing_early, swing_late, settled = swing_settled(table, stop)
    if not settled:
        print(f"{os.path.basename(path)}: swing not settled: {1e3 * swing_early:.1f} then "
              f"{1e3 * swing_late:.1f} mVpp", file=sys.stderr)
        return None
    return last


def push(folder):
    pulls = {}
    vddi = {}
    for level in ("low", "high"):
        last = settled_record(os.path.join(folder, f"push_{level}.dat"), ["vd", "vddi"])
        if last is not None:
            pulls[level] = pull_ppm(frequency(last["scale"], last["vd"]))
            vddi[level] = time_average(last["scale"], last["vddi"])
    figures = {}
    if len(pulls) == 2:
        figures["push_ppm"] = abs(pulls["high"] - pulls["low"]) * 1e6 / (1e6 + pulls["low"])
    for level, pull in pulls.items():
        figures[f"pull_{level}_ppm"] = pull
    if len(vddi) == 2:
        figures["vddi_change_mv"] = 1e3 * (vddi["high"] - vddi["low"])
    return figures


TUNE_CODES = (0, 7)
TUNE_COLUMNS = ["vd", "idd", "supply", "clkp", "clkn", "gc0p", "gc0n", "gc1p", "gc1n", "gc2p", "gc2n"]


def tune_ac_pull(folder, code):
    """Small-signal pull of one code, from the .ac run of the same deck."""
    table = read_table(os.path.join(folder, f"tune_ac{code}.dat"), ["z_re", "z_im"])
    fosc, resistance, k, share = oscillation_point(table["scale"], table["z_re"] + 1j * table["z_im"])
    return pull_ppm(fosc)


def tune_steady(folder):
    """Large-signal range, duty and gate voltage at the lightest and the heaviest code."""
    ac = {code: tune_ac_pull(folder, code) for code in TUNE_CODES}
    lightest, heaviest = TUNE_CODES
    figures = {"ac_range_ppm": ac[lightest] - ac[heaviest]}
    if figures["ac_range_ppm"] <= 0.0:
        raise MeasureError(f"code {heaviest} pulls {-figures['ac_range_ppm']:.1f} ppm above code {lightest} in .ac")

    pulls = {}
    for code in TUNE_CODES:
        last = settled_record(os.path.join(folder, f"tune_code{code}.dat"), TUNE_COLUMNS)
        if last is None:
            continue
        pulls[code] = pull_ppm(frequency(last["scale"], last["vd"]))
        figures[f"pull_code{code}_ppm"] = pulls[code]
        figures[f"duty_code{code}_pct"] = worst_duty(last, time_average(last["scale"], last["supply"]))
        figures[f"idd_2f0_code{code}_ma"] = 1e3 * idd_2f0(last)
        gate = max(np.max(last[name]) for name in TUNE_COLUMNS[5:])
        if code == heaviest:
            figures["gate_peak_v"] = gate
        else:
            figures["off_gate_peak_v"] = gate

    if len(pulls) == len(TUNE_CODES):
        figures["range_ppm"] = pulls[lightest] - pulls[heaviest]
        figures["range_ratio"] = figures["range_ppm"] / figures["ac_range_ppm"]
    return figures


FULL_SWING = 0.9


def full_swing_amplitude(time, pin, clock, supply):
    """Smallest pin amplitude from which every later cycle swings the clock to 90 % of the supply."""
    period = 1.0 / 1.92e9
    edges = np.arange(time[0], time[-1] - period, period)
    amplitudes = []
    full = []
    for start in edges:
        inside = (time >= start) & (time < start + period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"cycle at {1e9 * start:.2f} ns holds too few points")
        amplitudes.append(np.ptp(pin[inside]) / 2)
        full.append(np.ptp(clock[inside]) >= FULL_SWING * np.mean(supply[inside]))
    full = np.array(full)
    if not full[-1]:
        raise MeasureError("the clock never reaches full swing")
    first = len(full) - np.argmin(full[::-1]) if not full.all() else 0
    return amplitudes[first]


def buffer_drive(folder):
    table = read_table(os.path.join(folder, "buffer_drive.dat"),
                       ["supply", "osc_pin", "osc_clk", "drv_pin", "drv_clk"])
    time = table["scale"]
    return {
        "resonator_full_swing_mv": 1e3 * full_swing_amplitude(time, table["osc_pin"], table["osc_clk"], table["supply"]),
        "driven_full_swing_mv": 1e3 * full_swing_amplitude(time, table["drv_pin"], table["drv_clk"], table["supply"]),
    }


KICK_END = 21.1e-9


def rest(folder):
    table = read_table(os.path.join(folder, "rest.dat"), ["vd"])
    time = table["scale"]

    # Means are taken over the series-resonance period, not the measured one,
    # so that a pair relaxing at a few hundred MHz cannot average itself
    # away. A clean sine 2 % above fs then leaves about 2 % of its amplitude.
    period = 1.0 / FS
    means = period_means(time, table["vd"], period)

    # The pull is taken only where the kick has died away, as the growth is.
    if time[-1] - 100e-9 < KICK_END + 40e-9:
        raise MeasureError(f"record ends at {1e9 * time[-1]:.1f} ns, too soon for its last 100 ns to follow the kick")
    start = window(table, KICK_END + 40e-9, KICK_END + 60e-9)
    end = window(table, time[-1] - 20e-9, time[-1])
    last = window(table, time[-1] - 100e-9, time[-1])
    growth = np.mean(envelope(end["scale"], end["vd"], period)) / np.mean(envelope(start["scale"], start["vd"], period))
    return {
        "split_mv": 1e3 * np.abs(means).max(),
        "pull_ppm": pull_ppm(frequency(last["scale"], last["vd"])),
        "growth_db": 20.0 * math.log10(growth),
    }


def quiet(folder):
    table = read_table(os.path.join(folder, "quiet.dat"), ["supply", "clkp", "clkn"])
    level = time_average(table["scale"], table["supply"]) / 2
    edges = [len(crossings(table["scale"], table[name], level, "rise")) for name in ("clkp", "clkn")]
    return {"clk_edges": max(edges)}


def powerdown(folder):
    table = read_table(os.path.join(folder, "pd.dat"), ["idd", "clkp", "clkn"])
    return {
        "idd_ua": 1e6 * time_average(table["scale"], table["idd"]),
        "clk_high_mv": 1e3 * max(table["clkp"].max(), table["clkn"].max()),
    }


PD_RELEASE = 20e-9
SETTLED_SPAN = 5e-9
START_BAND = 0.1


def settled_value(time, value, span):
    """Mean over the last span of the record, which must itself be steady."""
    keep = time >= time[-1] - span
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than ten points in the last {span * 1e9:g} ns")
    settled = time_average(time[keep], value[keep])
    if settled == 0.0:
        raise MeasureError("settles at zero")
    if np.ptp(value[keep]) > 0.01 * abs(settled):
        raise MeasureError(f"still moving over the last {span * 1e9:g} ns")
    return settled


def settling_time(time, value, band, span):
    """Time from which value stays within band (a fraction) of its settled value."""
    settled = settled_value(time, value, span)
    excess = np.abs(value - settled) - band * abs(settled)
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return time[0]
    k = outside[-1]
    if time[k] >= time[-1] - span:
        raise MeasureError(f"not within {100 * band:g} % before the last {span * 1e9:g} ns")
    return time[k] + excess[k] / (excess[k] - excess[k + 1]) * (time[k + 1] - time[k])


def start(folder):
    table = read_table(os.path.join(folder, "start.dat"), ["vddi_low", "vddi_high", "icore_low", "icore_high"])
    time = table["scale"]
    delays = []
    current = {}
    for copy in ("low", "high"):
        current[copy] = settled_value(time, table[f"icore_{copy}"], SETTLED_SPAN)
        if current[copy] <= 0.0:
            raise MeasureError(f"settled core current of the {copy} range copy is {current[copy]:.3g} A, not positive")
        for name in (f"vddi_{copy}", f"icore_{copy}"):
            settle = settling_time(time, table[name], START_BAND, SETTLED_SPAN)
            if settle < PD_RELEASE:
                raise MeasureError(f"{name} settled before PD was released")
            delays.append(settle - PD_RELEASE)
    return {
        "start_ns": 1e9 * max(delays),
        "icore_low_ma": 1e3 * current["low"],
        "icore_high_ma": 1e3 * current["high"],
        "range_ratio": current["low"] / current["high"],
    }


# ---------------------------------------------------------------------------
# two channels
# ---------------------------------------------------------------------------
F0 = FS * 1.022                  # near the pull of every corner
CHANNELS = {"s": "vs", "r": "vr"}  # each channel and its clock column in a coupling run


def supply(folder):
    """Ripple between each channel's VDDI and VSS from the other channel's supply current."""
    names = [f"{net}_{part}" for net in tuple(CHANNELS) + ("rail", "source") for part in ("re", "im")]
    table = read_table(os.path.join(folder, "supply.dat"), names)
    freq = table["scale"]
    if not (freq[0] < F0 and 2.0 * F0 < freq[-1]):
        raise MeasureError("the sweep does not hold f0 and 2 f0")
    source = table["source_re"] + 1j * table["source_im"]
    if np.any(np.abs(source) == 0.0):
        raise MeasureError("no source current")
    figures = {}
    for harmonic, name in ((1, "f0"), (2, "2f0")):
        at = harmonic * F0
        ripple = max(np.interp(at, freq, np.abs(table[f"{net}_re"] + 1j * table[f"{net}_im"])) for net in CHANNELS)
        current = np.interp(at, freq, np.abs(source))
        rail = np.interp(at, freq, np.abs(table["rail_re"] + 1j * table["rail_im"]))
        figures[f"transfer_{name}_ohm"] = ripple / current
        figures[f"rail_{name}_ohm"] = rail / current
        if harmonic == 2:
            figures["ripple_2f0_mv"] = 1e3 * ripple
    return figures


def channel_pulls(path):
    """Small-signal pull of each channel from one offset run."""
    table = read_table(path, [f"z{channel}_{part}" for channel in CHANNELS for part in ("re", "im")])
    freq = table["scale"]
    return [pull_ppm(oscillation_point(freq, table[f"z{channel}_re"] + 1j * table[f"z{channel}_im"])[0])
            for channel in CHANNELS]


def offset(folder):
    """Offset of the reference channel from the sensing channel, same code and one step apart."""
    same_s, same_r = channel_pulls(os.path.join(folder, "offset_code4.dat"))
    step_s, step_r = channel_pulls(os.path.join(folder, "offset_code3.dat"))
    return {
        "same_ppm": abs(same_r - same_s),
        "same_signed_ppm": same_r - same_s,
        "step_ppm": step_r - step_s,
        "pull_s_ppm": same_s,
    }


LOOPS = {
    "cm": "pm_cm_deg",
    "stage1": "pm_buffer1_deg",
    "stage2": "pm_buffer2_deg",
    "vddi": "pm_vddi_deg",
    "vddi_1v08": "pm_vddi_1v08_deg",
    "vddi_1v32": "pm_vddi_1v32_deg",
    "ref": "pm_ref_deg",
}


def loops(folder):
    names = ["latch"] + list(LOOPS)
    table = read_table(os.path.join(folder, "loops.dat"), [f"{name}_{part}" for name in names for part in ("re", "im")])
    freq = table["scale"]
    loop = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    figures = {
        "latch_margin_db": gain_margin_db(freq, loop["latch"]),
        "latch_peak_db": 20.0 * math.log10(np.abs(loop["latch"]).max()),
    }

    # The reference's own loop is positive feedback, so its margin is the
    # small-gain one. Where the start-up device stays on, its path through
    # bias_p can outweigh the beta multiplier and turn the sign of T.
    figures["ref_margin_db"] = -20.0 * math.log10(np.abs(loop["ref"]).max())

    for name, figure in LOOPS.items():
        figures[figure] = phase_margin_deg(freq, loop[name])
    figures["pm_deg"] = min(figures[figure] for figure in LOOPS.values())
    figures["pm_regulator_deg"] = min(figures["pm_vddi_1v08_deg"], figures["pm_vddi_1v32_deg"])
    return figures


# ---------------------------------------------------------------------------
# coupling between the channels
# ---------------------------------------------------------------------------
BEAT_PERIODS     = 2
BEAT_HARMONICS   = (1, 2)
DRIFT_ORDER      = 3
CROSSINGS_A_TERM = 3


class BeatFit(NamedTuple):
    times: np.ndarray        # rising crossings over the last two beat periods, s
    residuals: np.ndarray    # crossing times less the fitted cubic, s
    beat_terms: np.ndarray   # fitted terms at the beat and twice the beat, s
    amplitudes: tuple        # timing amplitude at each harmonic of the beat, s


def running_crossings(time, value):
    """Rising crossings of a channel that runs without a break, one a period."""
    rising = crossings(time, value)
    if len(rising) < 3:
        raise MeasureError("fewer than three rising crossings")
    periods = np.diff(rising)
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise MeasureError("rising crossings skip or repeat a period")
    return rising


def beat_fit(time, value, beat):
    """Timing residuals of the rising crossings over the last two beat periods, and their beat terms."""
    start = time[-1] - BEAT_PERIODS / beat
    if start < time[0]:
        raise MeasureError(f"two beat periods of {1e9 * BEAT_PERIODS / beat:.1f} ns start before the record, "
                           f"which holds {1e9 * (time[-1] - time[0]):.1f} ns")

    # A break anywhere in the record fails, not only one inside the window,
    # because the mean frequencies that set the beat span the whole record.
    rising = running_crossings(time, value)
    times = rising[rising >= start]
    terms = DRIFT_ORDER + 1 + 2 * len(BEAT_HARMONICS)
    if len(times) < CROSSINGS_A_TERM * terms:
        raise MeasureError(f"{len(times)} rising crossings in two beat periods, too few to fit {terms} terms")

    # The cubic in the crossing number takes the slow drift of the pull while
    # the amplitude settles. The number runs from -1 to 1, which keeps the
    # matrix well conditioned and spans the same cubics as k itself.
    count = np.linspace(-1.0, 1.0, len(times))
    drift = [count ** n for n in range(DRIFT_ORDER + 1)]

    # The terms at twice the beat take the supply's 2 f0 ripple, which the
    # switching pair mixes down as an injection-locked divider does.
    phase = 2 * math.pi * beat * times
    harmonics = [wave(n * phase) for n in BEAT_HARMONICS for wave in (np.cos, np.sin)]
    matrix = np.column_stack(drift + harmonics)

    # least squares
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < terms or not np.all(np.isfinite(solution)):
        raise MeasureError(f"beat fit singular, rank {rank} of {terms}")
    split = DRIFT_ORDER + 1
    residuals = times - matrix[:, :split] @ solution[:split]
    beat_terms = matrix[:, split:] @ solution[split:]
    pairs = solution[split:].reshape(len(BEAT_HARMONICS), 2)
    amplitudes = tuple(math.hypot(cosine, sine) for cosine, sine in pairs)
    return BeatFit(times, residuals, beat_terms, amplitudes)


def lock_range_ppm(freq, beat, amplitudes):
    """One-sided lock range from the timing amplitude at each harmonic of the beat.

    Each amplitude A_n gives a phase deviation beta_n = 2 pi f A_n, whose
    peak frequency deviation is beta_n n fb, and the harmonics add. Far from
    lock this is Adler's K = beta offset for the beat term alone."""
    deviation = sum(2 * math.pi * freq * amplitude * n * beat for n, amplitude in zip(BEAT_HARMONICS, amplitudes))
    return deviation / freq * 1e6


def coupling_channels(table):
    """Beat, and each channel's mean frequency, beat fit and lock range in ppm, of one coupling run."""
    time = table["scale"]
    freqs = {channel: frequency(time, table[column]) for channel, column in CHANNELS.items()}
    beat = abs(freqs["s"] - freqs["r"])
    if beat == 0.0:
        raise MeasureError("both channels at one frequency, no beat")

    fits = {}
    locks = {}
    for channel, column in CHANNELS.items():
        try:
            fits[channel] = beat_fit(time, table[column], beat)
        except MeasureError as error:
            raise MeasureError(f"channel {channel.upper()}: {error}") from None
        locks[channel] = lock_range_ppm(freqs[channel], beat, fits[channel].amplitudes)
        if not locks[channel] > 0.0 or not math.isfinite(locks[channel]):
            raise MeasureError(f"channel {channel.upper()}: lock range reads {locks[channel]:.3g} ppm")
    return beat, freqs, fits, locks


def coupling_run(folder, wire):
    path = os.path.join(folder, f"coupling_wire{wire}.dat")
    table = read_table(path, list(CHANNELS.values()))
    try:
        return coupling_channels(table)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} reads {value}")
    return figures


def pulling(folder):
    """Lock range of the shared-package run alone."""
    beat, freqs, _, locks = coupling_run(folder, 1)
    return finite({
        "k_s_ppm":        locks["s"],
        "k_r_ppm":        locks["r"],
        "lock_range_ppm": locks["s"] + locks["r"],
        "beat_mhz":       beat / 1e6,
        "offset_ppm":     (freqs["r"] / freqs["s"] - 1.0) * 1e6,
        "pull_s_ppm":     pull_ppm(freqs["s"]),
        "pull_r_ppm":     pull_ppm(freqs["r"]),
    })


def coupling(folder):
    """Lock range of the shared-package run, and its margin over the floor run."""
    figures = pulling(folder)
    floor = sum(coupling_run(folder, 0)[3].values())
    figures["floor_ppm"] = floor
    figures["floor_margin_db"] = 20.0 * math.log10(figures["lock_range_ppm"] / floor)
    return finite(figures)


BENCHES = {
    "buffer_drive": buffer_drive,
    "negres": negres,
    "tune": tune,
    "loops": loops,
    "steady": steady,
    "pd": powerdown,
    "quiet": quiet,
    "push": push,
    "tune_steady": tune_steady,
    "rest": rest,
    "start": start,
    "supply": supply,
    "offset": offset,
    "coupling": coupling,
    "pulling": pulling,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

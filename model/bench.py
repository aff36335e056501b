# ---------------------------------------------------------------------------
# bench.py   model bench against one steady transistor run
# ---------------------------------------------------------------------------

import json
import math
import os
import sys

import leaf
from oscillator import ModelError, Oscillator, leeson_dbc, pull_ppm

import measure

# Port figures are taken near the oscillation of both ranges; the model
# carries them to other frequencies as constant G and C and a pure delay.
FIT_FREQUENCY = 1.92e9
OFFSET = 100e3
DRIVE_COPIES = 6
KELVIN = 273.15


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise leaf.LeafError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_TEMP"]) + KELVIN)


def deck(name):
    return os.path.join(leaf.DECKS, f"{name}.sp")


def characterise(folder, header, netlist):
    """Block-level figures of both sides at the corner of this run."""

    # ports and operating point
    leaf.simulate("ports", leaf.compose(deck("ports"), header, netlist), folder)
    op = leaf.read_single(os.path.join(folder, "op.dat"), ["res_p", "res_n", "gate_p", "gate_n", "vm", "vddi"])
    columns = [f"{name}_{part}" for name in leaf.PORTS for part in ("re", "im")]
    ports = leaf.read(os.path.join(folder, "ports.dat"), columns)
    side_p, side_n, pins = leaf.sides(ports, FIT_FREQUENCY)
    small = Oscillator(side_p, side_n, 2.0 * math.pi * FIT_FREQUENCY, pin_g=pins.real,
                       pin_c=pins.imag / (2.0 * math.pi * FIT_FREQUENCY))

    # large-signal drive about the operating point
    bias = {"out_p": op["res_p"], "out_n": op["res_n"], "fit": FIT_FREQUENCY}
    leaf.simulate("drive", leaf.compose(deck("drive"), header, netlist, bias), folder)
    amplitude, admittance = leaf.drive(os.path.join(folder, "drive.dat"), DRIVE_COPIES, FIT_FREQUENCY)
    w = 2.0 * math.pi * FIT_FREQUENCY
    compression = leaf.compression(amplitude, admittance, small.circuit_admittance(w), small.loss_admittance(w))

    # noise current across the pins
    leaf.simulate("noise", leaf.compose(deck("noise"), header, netlist), folder)
    table = leaf.read(os.path.join(folder, "noise.dat"), ["current_density"])
    index = int(abs(table["scale"] - FIT_FREQUENCY).argmin())
    noise = table["current_density"][index] ** 2

    oscillator = Oscillator(side_p, side_n, w, pin_g=small.pin_g, pin_c=small.pin_c, compression=compression)
    return oscillator, noise, op


def transistors(folder, header, netlist):
    """One steady run of the IP with the bench resonator."""
    leaf.simulate("steady", leaf.compose(os.path.join(leaf.ROOT, "benches", "steady.sp"), header, netlist), folder)
    try:
        return measure.steady(folder)
    except measure.MeasureError as error:
        raise leaf.LeafError(f"steady: {error}") from None


def main():
    folder, header, netlist, temperature = environment()
    oscillator, noise, op = characterise(folder, header, netlist)
    resonator = oscillator.resonator

    # small signal
    small = oscillator.frequency()
    negative = oscillator.negative_resistance()

    # large signal and noise
    amplitude, frequency = oscillator.balance()
    conductance, loaded_q = oscillator.tank(amplitude, frequency)
    factor = oscillator.noise_factor(amplitude, frequency, noise, temperature)
    power = amplitude ** 2 * conductance / 2.0
    phase_noise = leeson_dbc(factor, temperature, power, frequency, loaded_q, OFFSET)

    steady = transistors(folder, header, netlist)
    model = pull_ppm(resonator, frequency)
    error = 100.0 * abs(model - steady["pull_ppm"]) / steady["pull_ppm"]

    w = 2.0 * math.pi * FIT_FREQUENCY
    figures = {
        "pull_err_pct":        error,
        "model_pull_ppm":      model,
        "pull_ppm":            steady["pull_ppm"],
        "small_signal_pull_ppm": pull_ppm(resonator, small),
        "model_swing_mvpp":    2e3 * amplitude,
        "swing_mvpp":          steady.get("swing_mvpp", float("nan")),
        "rneg_ohm":            negative,
        "pn100k_dbc":          phase_noise,
        "loaded_q":            loaded_q,
        "noise_factor":        factor,
        "tank_ohm":            1.0 / conductance,
        "gm_p_ms":             1e3 * oscillator.side_p.gm,
        "gm_n_ms":             1e3 * oscillator.side_n.gm,
        "cc_p_ff":             1e15 * oscillator.side_p.cc,
        "cc_n_ff":             1e15 * oscillator.side_n.cc,
        "rb_p_ohm":            oscillator.side_p.rb,
        "rb_n_ohm":            oscillator.side_n.rb,
        "cnode_p_ff":          1e15 * oscillator.side_p.cnode,
        "cnode_n_ff":          1e15 * oscillator.side_n.cnode,
        "coupling_p":          abs(oscillator.side_p.coupling(w)),
        "coupling_n":          abs(oscillator.side_n.coupling(w)),
        "pin_c_ff":            1e15 * oscillator.pin_c,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: not measured", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")

    compression = oscillator.compression
    record = {"op": op, "noise_a2_per_hz": noise, "temperature_k": temperature,
              "side_p": {name: float(value) for name, value in vars(oscillator.side_p).items()},
              "side_n": {name: float(value) for name, value in vars(oscillator.side_n).items()},
              "pins": {"g": oscillator.pin_g, "c": oscillator.pin_c},
              "compression": {"amplitude": compression.amplitude.tolist(),
                              "scale_re": compression.scale.real.tolist(),
                              "scale_im": compression.scale.imag.tolist()},
              "figures": figures}
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (leaf.LeafError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

# ---------------------------------------------------------------------------
# oscillator.py   design equations of the daubar oscillator
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """Parameters that the model cannot use, or an oscillation it cannot find."""


def _check_finite(record):
    for item in fields(record):
        value = getattr(record, item.name)
        if isinstance(value, float) and not math.isfinite(value):
            raise ModelError(f"{type(record).__name__}.{item.name} is not finite: {value}")


# ---------------------------------------------------------------------------
# resonator (MBVD)
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Resonator:
    rm: float = 1.54
    lm: float = 130.6e-9
    cm: float = 55e-15
    c0: float = 1.0e-12
    r0: float = 0.5

    def __post_init__(self):
        _check_finite(self)
        if min(self.lm, self.cm, self.c0) <= 0 or min(self.rm, self.r0) < 0:
            raise ModelError(f"resonator values out of range: {self}")

    @property
    def fs(self):
        return 1.0 / (2.0 * math.pi * math.sqrt(self.lm * self.cm))

    @property
    def fp(self):
        return self.fs * math.sqrt(1.0 + self.cm / self.c0)

    def motional(self, w):
        return self.rm + 1j * w * self.lm + 1.0 / (1j * w * self.cm)

    def static(self, w):
        return 1.0 / (self.r0 + 1.0 / (1j * w * self.c0))

    def admittance(self, w):
        return 1.0 / self.motional(w) + self.static(w)


def pull_ppm(resonator, frequency):
    return (frequency / resonator.fs - 1.0) * 1e6


# ---------------------------------------------------------------------------
# one side of the pair
# ---------------------------------------------------------------------------
# gm and phase give the inverter's short-circuit transadmittance at w_fit,
# taken as a pure delay elsewhere. go and cnode hold every other load of the
# output node except the coupling branch into the other side's gate.
@dataclass(frozen=True)
class Side:
    gm:    float            # |Gside| at w_fit, S
    phase: float            # arg Gside at w_fit, rad
    go:    float            # output conductance with its losses, S
    cnode: float            # output node capacitance, F
    cc:    float            # coupling capacitor into this side's gate, F
    rb:    float            # gate node resistance, ohm
    cg:    float            # gate node capacitance, F

    def __post_init__(self):
        _check_finite(self)
        if self.gm < 0 or self.cc < 0 or self.rb <= 0 or self.cg < 0 or self.cnode < 0:
            raise ModelError(f"side values out of range: {self}")

    def transadmittance(self, w, w_fit):
        return self.gm * np.exp(1j * self.phase * w / w_fit)

    def gate_admittance(self, w):
        return 1.0 / self.rb + 1j * w * self.cg

    def coupling(self, w):
        """Gate voltage over the driving node's voltage, Cc into Rb and Cg."""
        ycc = 1j * w * self.cc
        return ycc / (ycc + self.gate_admittance(w))

    def coupling_load(self, w):
        """Admittance that the Cc branch puts on the node driving it."""
        ycc = 1j * w * self.cc
        yg = self.gate_admittance(w)
        return ycc * yg / (ycc + yg)


# ---------------------------------------------------------------------------
# describing function
# ---------------------------------------------------------------------------
def fundamental(time, value, frequency, periods=2):
    """Phasor of the fundamental over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / frequency
    if time[-1] - time[0] < periods * period * (1.0 - 1e-9):
        raise ModelError(f"the record is shorter than {periods} periods")
    start = time[-1] - periods * period
    grid = start + (np.arange(64 * periods) + 0.5) * period / 64
    sample = np.interp(grid, time, value)
    return 2.0 * np.mean(sample * np.exp(-2j * math.pi * frequency * grid))


# The pins are driven in antiphase at the fit frequency and the fundamental
# of the differential current gives the circuit's large-signal admittance.
# Its active part over the small-signal one is the effective scale of both
# sides' Gside, complex because the fundamental's phase moves as well.
@dataclass(frozen=True)
class Compression:
    amplitude: np.ndarray   # differential peak, V, rising
    scale:     np.ndarray   # complex, 1 at small amplitude

    def __post_init__(self):
        amplitude = np.asarray(self.amplitude, dtype=float)
        scale = np.asarray(self.scale, dtype=complex)
        if amplitude.ndim != 1 or amplitude.shape != scale.shape or len(amplitude) < 2:
            raise ModelError("compression needs matching amplitude and scale arrays of 2 points or more")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(scale))):
            raise ModelError("compression has non-finite values")
        if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
            raise ModelError("compression amplitudes must be positive and rise")
        object.__setattr__(self, "amplitude", amplitude)
        object.__setattr__(self, "scale", scale)

    def reach(self):
        return float(self.amplitude[-1])

    def __call__(self, amplitude):
        if not 0 <= amplitude <= self.reach():
            raise ModelError(f"amplitude {amplitude:.4g} V outside the drive runs (reach {self.reach():.4g} V)")
        points = np.concatenate(([0.0], self.amplitude))
        scale = np.concatenate(([1.0 + 0j], self.scale))
        return complex(PchipInterpolator(points, scale.real)(amplitude) + 1j * PchipInterpolator(points, scale.imag)(amplitude))


# ---------------------------------------------------------------------------
# the oscillator
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Oscillator:
    side_p:      Side
    side_n:      Side
    w_fit:       float
    pin_g:       float = 0.0              # straight between the pins, S
    pin_c:       float = 0.0              # straight between the pins, F
    resonator:   Resonator = Resonator()
    compression: Compression = None

    # Side P's gate is driven from res_n through side P's Cc, and res_p
    # drives side N's gate, so each node carries the other side's Cc branch.
    def self_admittance_p(self, w):
        return self.side_p.go + 1j * w * self.side_p.cnode + self.side_n.coupling_load(w)

    def self_admittance_n(self, w):
        return self.side_n.go + 1j * w * self.side_n.cnode + self.side_p.coupling_load(w)

    def loss_admittance(self, w):
        """Every part of the circuit's admittance but the gates' drive."""
        pins = self.pin_g + 1j * w * self.pin_c
        return (self.self_admittance_p(w) + self.self_admittance_n(w)) / 4.0 + pins

    def active_admittance(self, w, scale_p=1.0, scale_n=1.0):
        drive_p = self.side_p.transadmittance(w, self.w_fit) * self.side_p.coupling(w)
        drive_n = self.side_n.transadmittance(w, self.w_fit) * self.side_n.coupling(w)
        return -(scale_p * drive_p + scale_n * drive_n) / 4.0

    def circuit_admittance(self, w, scale_p=1.0, scale_n=1.0):
        """Differential admittance of the pair across res_p and res_n."""
        return self.loss_admittance(w) + self.active_admittance(w, scale_p, scale_n)

    def load(self, w, scale_p=1.0, scale_n=1.0):
        """Zload seen by the motional branch: C0 and R0 beside the circuit."""
        return 1.0 / (self.resonator.static(w) + self.circuit_admittance(w, scale_p, scale_n))

    def loop(self, w, scale_p=1.0, scale_n=1.0):
        return self.resonator.motional(w) + self.load(w, scale_p, scale_n)

    # -----------------------------------------------------------------------
    # small signal
    # -----------------------------------------------------------------------
    def frequency(self, scale_p=1.0, scale_n=1.0):
        """Lowest frequency above fs where Im[Zm + Zload] = 0."""
        return oscillation_frequency(self.resonator, lambda w: self.circuit_admittance(w, scale_p, scale_n))

    def negative_resistance(self):
        w = 2.0 * math.pi * self.frequency()
        return -self.load(w).real

    # -----------------------------------------------------------------------
    # large signal
    # -----------------------------------------------------------------------
    def scales(self, amplitude):
        """Effective scale of each side's Gside at a differential peak amplitude."""
        if self.compression is None:
            raise ModelError("the large-signal solution needs the drive runs")
        scale = self.compression(amplitude)
        return scale, scale

    def balance(self):
        """Differential peak amplitude and frequency where Zm + Zload = 0."""
        def residual(amplitude):
            frequency = self._frequency_at(amplitude)
            w = 2.0 * math.pi * frequency
            return self.loop(w, *self.scales(amplitude)).real

        low = 1e-3
        high = self.compression.reach()
        if residual(low) >= 0:
            raise ModelError("the pair does not start: Re[Zm + Zload] is not negative at small amplitude")
        if residual(high) <= 0:
            raise ModelError(f"no balance below {high:.3g} V, the largest drive")
        amplitude = brentq(residual, low, high, xtol=1e-6)
        return amplitude, self._frequency_at(amplitude)

    def _frequency_at(self, amplitude):
        def admittance(w):
            return self.circuit_admittance(w, *self.scales(amplitude))
        return oscillation_frequency(self.resonator, admittance)

    # -----------------------------------------------------------------------
    # phase noise (Leeson)
    # -----------------------------------------------------------------------
    def tank(self, amplitude, frequency):
        """Total loss conductance and loaded Q at the oscillation point."""
        w = 2.0 * math.pi * frequency
        conductance = self.resonator.admittance(w).real + self.loss_admittance(w).real

        def susceptance(x):
            return (self.resonator.admittance(x) + self.circuit_admittance(x, *self.scales(amplitude))).imag

        step = 1e-6 * w
        slope = (susceptance(w + step) - susceptance(w - step)) / (2.0 * step)
        return conductance, w * slope / (2.0 * conductance)

    def noise_factor(self, amplitude, frequency, circuit_noise, temperature):
        """Total noise current over that of the tank's losses alone."""
        w = 2.0 * math.pi * frequency
        conductance, _ = self.tank(amplitude, frequency)
        thermal = 4.0 * BOLTZMANN * temperature
        resonator_noise = thermal * self.resonator.admittance(w).real
        return (circuit_noise + resonator_noise) / (thermal * conductance)


def oscillation_frequency(resonator, admittance, span=0.035, points=701):
    """First zero of Im[Zm + 1/(Y0 + Yc)] above fs, Yc given as a function of w."""
    def reactance(frequency):
        w = 2.0 * math.pi * frequency
        return (resonator.motional(w) + 1.0 / (resonator.static(w) + admittance(w))).imag

    grid = resonator.fs * (1.0 + np.linspace(1e-5, span, points))
    values = np.array([reactance(f) for f in grid])
    if not np.all(np.isfinite(values)):
        raise ModelError("non-finite loop reactance")
    change = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(change) == 0:
        raise ModelError(f"no oscillation point between fs and {span * 1e6:.0f} ppm above it")
    k = change[0]
    return brentq(reactance, grid[k], grid[k + 1], xtol=1e-3)


def leeson_dbc(noise_factor, temperature, power, f0, loaded_q, offset):
    """Single-sideband phase noise in dBc/Hz at an offset, Leeson's form."""
    if min(noise_factor, temperature, power, f0, loaded_q, offset) <= 0:
        raise ModelError("Leeson needs positive F, T, Ps, f0, QL and offset")
    corner = f0 / (2.0 * loaded_q * offset)
    return 10.0 * math.log10(2.0 * noise_factor * BOLTZMANN * temperature / power * (1.0 + corner ** 2))

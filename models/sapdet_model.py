# ==============================================================================
# sapdet_model.py                      model of the channel's errors and noise
# ==============================================================================

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
SOURCE    = 50.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ------------------------------------------------------------------------------
# Diode under a held current
# ------------------------------------------------------------------------------

PHASES = np.cos(2.0 * np.pi * (np.arange(128) + 0.5) / 128)


@dataclass(frozen=True)
class Diode:
    """A diode-connected device at its held current, from its own I-V curve.

    log_current is ln(I/current) at offsets (V) about the bias point, read at
    temp_c. The mirror holds the current, so a sine of amplitude a moves the
    DC voltage down by s, where the current averaged over the cycle stays at
    its held value. On an exponential curve of slope n V_T the fall is
    n V_T ln I0(x) and the fundamental conductance F(x) g0, with
    F(x) = 2 I1(x)/(x I0(x)) and x = a/(n V_T). The devices here sit in
    moderate inversion, so the model averages their own curve instead.
    Voltages on the curve scale with absolute temperature (n held).
    rectification is the fall at 41 GHz over the curve's quasi-static fall,
    which the channel's non-quasi-static charge raises by several percent.
    """
    current:       float
    offsets:       tuple
    log_current:   tuple
    temp_c:        float
    rectification: float = 1.0

    def __post_init__(self):
        offsets = np.asarray(self.offsets, dtype=float)
        if offsets.size < 5 or np.any(np.diff(offsets) <= 0):
            raise ValueError("the curve needs five or more rising offsets")
        if np.any(np.diff(self.log_current) <= 0):
            raise ValueError("the current must rise with voltage")
        object.__setattr__(self, "spline", CubicSpline(offsets, np.asarray(self.log_current)))

    def scale(self, temp_c):
        return (temp_c + KELVIN) / (self.temp_c + KELVIN)

    def relative_current(self, offset, temp_c):
        """I/current at an offset. Below the swept range the curve goes on
        as the exponential of its lowest decade, which is weak inversion."""
        offset = np.asarray(offset, dtype=float) / self.scale(temp_c)
        if offset.max() > self.offsets[-1]:
            raise ValueError("the swing runs off the top of the device's curve")
        low, tail = self.offsets[0], (self.log_current[4] - self.log_current[0]) / (self.offsets[4] - self.offsets[0])
        return np.exp(np.where(offset < low, self.log_current[0] + tail * (offset - low),
                               self.spline(np.maximum(offset, low))))

    def conductance(self, temp_c):
        """Small-signal dI/dV at the bias point."""
        return self.current * float(self.spline(0.0, 1)) / self.scale(temp_c)

    def slope(self, temp_c):
        """I'/I'' at the bias point, n V_T on an exponential curve."""
        first, second = float(self.spline(0.0, 1)), float(self.spline(0.0, 2))
        return first / (first**2 + second) * self.scale(temp_c)

    def quasi_static_shift(self, amplitude, temp_c):
        """Fall of the DC voltage that holds the cycle's mean current."""
        if amplitude == 0:
            return 0.0
        balance = lambda fall: np.mean(self.relative_current(amplitude * PHASES - fall, temp_c)) - 1.0
        return brentq(balance, 0.0, amplitude, xtol=1e-12)

    def shift(self, amplitude, temp_c):
        """Fall of the DC voltage under a 41 GHz sine of this amplitude."""
        return self.rectification * self.quasi_static_shift(amplitude, temp_c)

    def fundamental(self, amplitude, temp_c):
        """Conductance at the fundamental under a sine of this amplitude."""
        if amplitude < 1e-6:
            return self.conductance(temp_c)
        fall = self.quasi_static_shift(amplitude, temp_c)
        current = self.current * self.relative_current(amplitude * PHASES - fall, temp_c)
        return 2.0 * np.mean(current * PHASES) / amplitude


# ------------------------------------------------------------------------------
# Node equation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Network:
    """The 41 GHz network at its operating point, linear in both diodes.

    swing[k] is the phasor across diode k for 1 V of open-circuit source
    behind 50 ohm, and impedance[j, k] the voltage across diode j for 1 A
    driven across diode k. Diode 0 is the PTC diode, diode 1 the detector.
    """
    swing:     np.ndarray
    impedance: np.ndarray


def source_amplitude(power_w):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return np.sqrt(8.0 * SOURCE * power_w)


def diode_swings(network, diodes, power_w, temp_c, iterations=200, tolerance=1e-12):
    """Solve the node with each diode's conductance moved to F(x) g0(T).

    The linear network holds g0 at its own temperature, so the move of each
    diode from there is a conductance in parallel, and
    (1 + Z diag(dg)) v = v0 is solved for the fundamental phasors.
    """
    linear = network.swing * source_amplitude(power_w)
    held = np.array([diode.conductance(diode.temp_c) for diode in diodes])
    swings = linear.copy()
    for _ in range(iterations):
        moved = np.array([d.fundamental(abs(v), temp_c) for d, v in zip(diodes, swings)]) - held
        system = np.eye(len(diodes)) + network.impedance * moved[np.newaxis, :]
        update = np.linalg.solve(system, linear)
        if np.max(np.abs(update - swings)) < tolerance:
            return update
        swings = 0.5 * (swings + update)
    raise RuntimeError("node equation did not converge")


# ------------------------------------------------------------------------------
# Readout
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Readout:
    """Non-inverting gain of 10 returned to the replica.

    The feedback current flows into the replica (r_replica) and the common
    foot (r_foot), so vref moves with the output. gain() is d(vout - vref)
    over the detector's own shift. range_v is the largest detector shift
    that the output passes within 1% of that gain, from the channel's own
    DC sweep. Past it the output stage leaves saturation, and the model
    holds the output at the edge of that window.
    """
    open_loop:  float
    feedback:   float
    r_string:   float
    r_replica:  float
    r_foot:     float
    range_v:    float = np.inf

    def gain(self):
        load = (self.open_loop * self.r_replica + self.r_foot + self.r_replica) / self.r_string
        return self.open_loop / (1.0 + self.open_loop * self.feedback + load)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    network:    Network
    ptc:        Diode
    detector:   Diode
    readout:       Readout
    supply_gain:   float = 0.0
    noise_density: float = 0.0
    noise_total:   float = 0.0
    temp_c:        float = field(default=27.0)

    def detector_shift(self, power_w, temp_c=None):
        temp_c = self.temp_c if temp_c is None else temp_c
        swings = diode_swings(self.network, (self.ptc, self.detector), power_w, temp_c)
        return self.detector.shift(abs(swings[1]), temp_c)

    def responsivity(self, power_w, temp_c=None):
        """Detector-to-replica shift over available power, V/W."""
        return self.detector_shift(power_w, temp_c) / power_w

    def nep(self, power_w, temp_c=None):
        """Noise-equivalent power, W/rtHz, from the output noise density."""
        return self.noise_density / (self.readout.gain() * self.responsivity(power_w, temp_c))

    def drift_pct(self, power_w, temps_c=(0.0, 100.0), reference_c=27.0):
        """Largest responsivity change from its value at the reference."""
        reference = self.responsivity(power_w, reference_c)
        return max(abs(100.0 * (self.responsivity(power_w, t) / reference - 1.0)) for t in temps_c)

    def output(self, power_w, temp_c=None, offset_v=0.0, gain_error=0.0, ripple_v=0.0,
               noise_v=0.0):
        """Change of vout - vref from dark, which falls with power.

        offset_v is the input-referred dark offset left after the stored
        27 C reading, gain_error the readout's relative gain error, ripple_v
        the supply ripple at the output's bandwidth, and noise_v the output's
        own noise in the reading.
        """
        gain = self.readout.gain() * (1.0 + gain_error)
        signal = max(-self.detector_shift(power_w, temp_c), -self.readout.range_v)
        return gain * (signal + offset_v) + self.supply_gain * ripple_v + noise_v

    def in_range(self, power_w, temp_c=None):
        """Whether the detector's shift at this power lies inside the readout's window."""
        return self.detector_shift(power_w, temp_c) <= self.readout.range_v

    def estimate(self, output_v, calibration_vpw):
        """Power estimate from an output change and one stored responsivity."""
        return -output_v / (self.readout.gain() * calibration_vpw)

    def estimate_error(self, power_w, temp_c=None, calibration=(10 ** (-2.5) * 1e-3, 27.0),
                       offset_v=0.0, gain_error=0.0, ripple_v=0.0, noise_v=0.0):
        """Relative error of the power estimate, the responsivity stored at
        one power and temperature (-25 dBm, 27 C by default)."""
        stored = self.responsivity(*calibration)
        reading = self.output(power_w, temp_c, offset_v, gain_error, ripple_v, noise_v)
        return self.estimate(reading, stored) / power_w - 1.0


def dbm_to_watt(dbm):
    return 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0)


# ------------------------------------------------------------------------------
# Modulated input
# ------------------------------------------------------------------------------

def envelope_shift(channel, envelope_w, temp_c=None, floor_w=1e-8, points=48):
    """Detector shift under a modulated input, taken quasi-static.

    envelope_w is the instantaneous available power (W) sampled evenly over
    whole envelope periods. The detector and the PTC diode are taken to
    follow the envelope, so the shift is the static shift averaged over the
    samples. The static responsivity is solved at points powers from
    floor_w to the peak, log-spaced, and interpolated. Below floor_w it is
    held at the floor's value, where the detector is square-law and the
    node solve loses its precision.
    """
    envelope = np.asarray(envelope_w, dtype=float)
    if envelope.ndim != 1 or envelope.size < 2:
        raise ValueError("the envelope needs two or more samples")
    if not np.all(np.isfinite(envelope)) or np.any(envelope < 0):
        raise ValueError("the envelope's power must be finite and not negative")
    if not envelope.max() > 0:
        raise ValueError("the envelope carries no power")

    top = max(envelope.max(), floor_w)
    grid = np.geomspace(floor_w, top, points) if top > floor_w else np.array([floor_w])
    responsivity = np.array([channel.detector_shift(p, temp_c) / p for p in grid])
    if grid.size == 1:
        return float(np.mean(responsivity[0] * envelope))
    curve = CubicSpline(np.log(grid), responsivity)
    held = curve(np.log(np.maximum(envelope, floor_w)))
    return float(np.mean(held * envelope))

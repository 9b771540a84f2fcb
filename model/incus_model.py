"""Behavioural model of one Incus channel: microphone voltage in, mean envelope current out.

Every parameter is fitted from block simulations (model/characterise.py); nothing here is a
measured number. Currents in A, voltages in V, frequencies in Hz.
"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fundamental(samples):
    """Amplitude of the first harmonic of one period sampled evenly."""
    count = len(samples)
    phase = 2 * np.pi * np.arange(count) / count
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


PHASE = 2 * np.pi * (np.arange(720) + 0.5) / 720


@dataclass
class Ota:
    """Weak-inversion pair: i = I_tail(code) tanh(v_d / V_lin)."""

    tail_unit: float          # tail per code step: I_tail = (code + 1) tail_unit
    v_lin: float              # tanh range, 2 n_p U_T
    network: list             # [(f, |v_d / v_mic|)]: the microphone's 4 kOhm and the off-chip RC
    noise_density: dict = field(default_factory=dict)   # code -> [(f, V/rtHz at v_d)]

    def tail(self, code):
        return (code + 1) * self.tail_unit

    def noise(self, code):
        """[(f, V/rtHz at v_d)] at a code; between the simulated codes the power goes
        linearly with 1 / I_tail, as the pair's shot noise referred to its input does."""
        known = sorted(int(c) for c in self.noise_density)
        if code in known:
            return np.array(self.noise_density[code])
        low = max(c for c in known if c < code)
        high = min(c for c in known if c > code)
        weight = (1 / (code + 1) - 1 / (high + 1)) / (1 / (low + 1) - 1 / (high + 1))
        below, above = np.array(self.noise_density[low]), np.array(self.noise_density[high])
        return np.column_stack([below[:, 0], np.sqrt(weight * below[:, 1] ** 2 + (1 - weight) * above[:, 1] ** 2)])

    def gm(self, code):
        return self.tail(code) / self.v_lin

    def rc_gain(self, f):
        table = np.array(self.network)
        return float(np.interp(math.log(f), np.log(table[:, 0]), table[:, 1]))

    def output_amplitude(self, v_rms, code, f=1e3):
        """Fundamental of the output current for a tone of v_rms at the microphone."""
        v_peak = math.sqrt(2) * v_rms * self.rc_gain(f)
        return fundamental(self.tail(code) * np.tanh(v_peak * np.sin(PHASE) / self.v_lin))


@dataclass
class Bandpass:
    """Log-domain biquad: w0 = I0 / (n U_T C), w0 / Q = I_q / (n U_T C1)."""

    i_coupling_1: float       # current of the v2 -> v1 coupling device
    i_coupling_2: float       # current of the v1 -> v2 coupling device
    i_damping: float          # damping sink on v1
    slope_n: float            # weak-inversion slope factor of the state devices
    c1: float                 # state node capacitances
    c2: float
    u_t: float
    gain_peak: float          # |i_out / i_in| at f0
    compression_current: float  # input amplitude at which the gain falls by 3 dB
    input_bias: float         # I_IN: the input device carries I_IN + i, so i stops at -I_IN

    @property
    def i0(self):
        return math.sqrt(self.i_coupling_1 * self.i_coupling_2)

    @property
    def f0(self):
        return self.i0 / (2 * math.pi * self.slope_n * self.u_t * math.sqrt(self.c1 * self.c2))

    @property
    def q(self):
        return self.i0 / self.i_damping * math.sqrt(self.c1 / self.c2)

    def response(self, f):
        x = np.asarray(f) / self.f0
        return self.gain_peak * (1j * x / self.q) / (1 - x * x + 1j * x / self.q)

    def compression(self, amplitude):
        return 1 / math.sqrt(1 + (amplitude / self.compression_current) ** 2)

    def output_amplitude(self, amplitude, f=1e3):
        clipped = fundamental(np.maximum(amplitude * np.sin(PHASE), -self.input_bias))
        return clipped * abs(self.response(f)) * self.compression(amplitude)


def half_wave_means(amplitude, offset, dead_zone):
    """Means over one period of max(x - o - d, 0) and max(o - x - d, 0), x = A sin(phase)."""
    x = amplitude * np.sin(PHASE)
    positive = np.maximum(x - offset - dead_zone, 0.0)
    negative = np.maximum(offset - x - dead_zone, 0.0)
    return positive.mean(), negative.mean()


@dataclass
class Rectifier:
    """out = g+ max(i - o - d, 0) + g- max(o - i - d, 0) + idle, i the core's output tone."""

    gain_positive: float
    gain_negative: float
    offset: float
    dead_zone: float
    idle: float

    def mean_output(self, amplitude):
        positive, negative = half_wave_means(amplitude, self.offset, self.dead_zone)
        return self.gain_positive * positive + self.gain_negative * negative + self.idle


@dataclass
class Lowpass:
    """First-order log-domain low-pass: out = G I_ref (in / I_ref)^p + offset, pole f_c."""

    gain: float
    exponent: float
    offset: float
    f_c: float
    i_ref: float = 1e-9

    def mean_output(self, mean_input):
        return self.gain * self.i_ref * (max(mean_input, 0.0) / self.i_ref) ** self.exponent + self.offset


@dataclass
class Channel:
    ota: Ota
    bandpass: Bandpass
    rectifier: Rectifier
    lowpass: Lowpass
    code: int = 9
    core_noise: list = field(default_factory=list)      # [(f, A/rtHz at the core input)]
    envelope_noise: list = field(default_factory=list)  # [(f, A/rtHz at IENV)]

    def core_amplitude(self, v_rms, f=1e3):
        return self.bandpass.output_amplitude(self.ota.output_amplitude(v_rms, self.code), f)

    def envelope(self, v_rms):
        """Mean IENV for a 1 kHz tone of v_rms, idle included, nothing subtracted."""
        rectified = self.rectifier.mean_output(self.core_amplitude(v_rms))
        return self.lowpass.mean_output(rectified)

    def envelope_deviation_db(self, levels, reference=1e-3):
        """Worst |20 log(E(v) / (k v))| over levels, k fitted at the reference level."""
        k = self.envelope(reference) / reference
        return max(abs(20 * math.log10(self.envelope(v) / (k * v))) for v in levels)

    def input_noise(self, code=None):
        """Input-referred density at the microphone, [(f, V/rtHz)]: ota and core in power."""
        code = self.code if code is None else code
        ota = self.ota.noise(code)
        core = np.array(self.core_noise)
        f = ota[:, 0]
        core_at = np.exp(np.interp(np.log(f), np.log(core[:, 0]), np.log(core[:, 1])))
        gm = self.ota.gm(code)
        density = np.sqrt(ota[:, 1] ** 2 + (core_at / gm) ** 2)
        return [(float(x), float(d / self.ota.rc_gain(x))) for x, d in zip(f, density)]

    def noise_rms(self, low=700.0, high=1400.0, code=None):
        points = np.array([p for p in self.input_noise(code) if low <= p[0] <= high])
        if len(points) < 3:
            raise ValueError("noise density does not cover the band")
        return math.sqrt(np.trapezoid(points[:, 1] ** 2, points[:, 0]))

    def parameters(self):
        return asdict(self)

    @classmethod
    def from_parameters(cls, values):
        ota = dict(values["ota"])
        ota["noise_density"] = {int(code): density for code, density in ota["noise_density"].items()}
        return cls(ota=Ota(**ota), bandpass=Bandpass(**values["bandpass"]),
                   rectifier=Rectifier(**values["rectifier"]), lowpass=Lowpass(**values["lowpass"]),
                   code=values["code"], core_noise=values["core_noise"], envelope_noise=values["envelope_noise"])

"""Model of the readout channel: front-end transfer, nonlinearity, noise, trim and calibration."""

from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize, signal, stats

from model.measure import inl_percent

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# Silicon. The pair energy is that of Physics and Engineering of Radiation Detection, Section 5.1,
# Semiconductor Detectors; the Fano factor is the specification's value.
PAIR_ENERGY_EV = 3.62
FANO = 0.115
AMERICIUM_KEV = 59.5

LEAKAGE = 1e-9                       # strip leakage of the benches
PZ_COPIES = 10                       # Mpz copies of Mf
FIT_BAND = (1e3, 2e6)                # band of the transfer fits
TIME_STEP = 1e-9
TIME_SPAN = 30e-6
FAR_ROOT = 1e10                      # rad/s


# Front-end transfer, per charge that enters through Ctest
#
#   charge amplifier  K(s) = k (1 + e / (1 + s tf)) / (1 + s td + s^2 tl^2)
#   shaper stage 1    Z1(s) = r / (1 + s t1) / (1 + s ta)
#   shaper stage 2    A2(s) = a (1 + s tz) w0^2 / (s^2 + s w0/q + w0^2) / (1 + s t2)
#   H(s) = K(s) Z1(s) A2(s), volts at vsh per coulomb for an impulse of charge
#
# k is the current gain Cpz/Cf seen by the shaper, e the pole-zero error against the reset's
# time constant tf (zero when Mpz copies Mf exactly), and td, tl the closed charge-amplifier loop.

def second_order(s, frequency, quality):
    return frequency ** 2 / (s ** 2 + s * frequency / quality + frequency ** 2)


def second_order_poles(frequency, quality):
    return list(np.roots([1, frequency / quality, frequency ** 2]))


@dataclass
class ChargeAmplifier:
    charge_gain: float
    pole_zero_error: float
    reset_time: float
    loop_damping_time: float
    loop_time: float

    signed = ("charge_gain", "pole_zero_error")

    def loop(self, s):
        return 1 / (1 + s * self.loop_damping_time + (s * self.loop_time) ** 2)

    def response(self, s):
        return self.charge_gain * (1 + self.pole_zero_error / (1 + s * self.reset_time)) * self.loop(s)

    def zpk(self):
        zero = -(1 + self.pole_zero_error) / self.reset_time
        poles = [-1 / self.reset_time] + list(np.roots([self.loop_time ** 2, self.loop_damping_time, 1]))
        return [zero], poles, self.charge_gain / self.loop_time ** 2


@dataclass
class FirstStage:
    transimpedance: float
    time_constant: float
    amplifier_time: float

    signed = ("transimpedance",)

    def response(self, s):
        return self.transimpedance / (1 + s * self.time_constant) / (1 + s * self.amplifier_time)

    def zpk(self):
        return [], [-1 / self.time_constant, -1 / self.amplifier_time], \
            self.transimpedance / (self.time_constant * self.amplifier_time)


@dataclass
class SecondStage:
    gain: float
    natural_frequency: float
    quality: float
    zero_time: float
    pole_time: float

    signed = ("gain", "zero_time")

    def response(self, s):
        return (self.gain * (1 + s * self.zero_time) * second_order(s, self.natural_frequency, self.quality)
                / (1 + s * self.pole_time))

    def zpk(self):
        poles = second_order_poles(self.natural_frequency, self.quality) + [-1 / self.pole_time]
        return [-1 / self.zero_time], poles, self.gain * self.zero_time * self.natural_frequency ** 2 / self.pole_time


def fit_block(block, frequency, measured, start):
    """Least-squares fit of a block's response to a measured one, on the log of their ratio.

    Parameters named in the block's signed tuple are fitted as they are, the others, which must be
    positive, as their logarithms. Returns the block and its largest error over the band in percent."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    s = 2j * np.pi * frequency[band]
    names = list(block.__dataclass_fields__)
    signed = np.array([name in block.signed for name in names])

    def build(x):
        return block(*np.where(signed, x, np.exp(np.where(signed, 0, x))))

    def residual(x):
        # trial steps of the solver may overflow; such a step is rejected by its cost
        with np.errstate(all="ignore"):
            ratio = np.log(build(x).response(s) / measured[band])
            values = np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])
        return np.nan_to_num(values, nan=1e3, posinf=1e3, neginf=-1e3)

    x0 = np.array([value if name in block.signed else np.log(abs(value)) for name, value in zip(names, start)])
    result = optimize.least_squares(residual, x0, method="lm", max_nfev=20000)
    fitted = build(result.x)
    error = np.abs(fitted.response(s) / measured[band] - 1)
    return fitted, float(np.max(error) * 100)


@dataclass
class FrontEnd:
    charge_amplifier: ChargeAmplifier
    first_stage: FirstStage
    second_stage: SecondStage
    fit_error_pct: dict

    def response(self, s):
        return self.charge_amplifier.response(s) * self.first_stage.response(s) * self.second_stage.response(s)

    def impulse(self):
        """Shaped voltage against time for a unit charge."""
        zeros, poles, gain = [], [], 1.0
        for block in (self.charge_amplifier, self.first_stage, self.second_stage):
            z, p, k = block.zpk()
            zeros, poles, gain = zeros + list(z), poles + list(p), gain * k
        # A root far above the band acts as a constant; it is folded into the gain, because the
        # impulse solver loses its precision on it.
        far = FAR_ROOT
        gain *= np.prod([-z for z in zeros if abs(z) > far]) / np.prod([-p for p in poles if abs(p) > far])
        zeros = [z for z in zeros if abs(z) <= far]
        poles = [p for p in poles if abs(p) <= far]
        time = np.arange(0, TIME_SPAN, TIME_STEP)
        time, voltage = signal.impulse(signal.ZerosPolesGain(zeros, poles, gain), T=time)
        return time, np.real(voltage)


def fit_front_end(frequency, charge_amplifier, first_stage, second_stage):
    """The three blocks fitted to their measured transfers, each started from its low-frequency value."""
    low = np.argmin(np.abs(frequency - FIT_BAND[0]))
    mid = np.argmin(np.abs(frequency - 100e3))
    sign = lambda value: float(np.sign(value.real))
    csa, csa_error = fit_block(ChargeAmplifier, frequency, charge_amplifier,
                               [charge_amplifier[mid].real, 0.0, 10e-6, 50e-9, 30e-9])
    stage1, stage1_error = fit_block(FirstStage, frequency, first_stage,
                                     [first_stage[low].real, 1e-6, 20e-9])
    stage2, stage2_error = fit_block(SecondStage, frequency, second_stage,
                                     [second_stage[low].real, 2 * np.pi * 160e3, 0.6, 10e-9, 10e-9])
    return FrontEnd(csa, stage1, stage2, {"charge_amplifier": csa_error, "first_stage": stage1_error,
                                          "second_stage": stage2_error})


# Static compression of the shaper
#
#   v(Q) = G Q c(G Q), with c(x) = dv / (Z0 I) read from a DC sweep of current into the shaper at
#   the linear excursion x = Z0 I. The pulse and the DC sweep are taken to compress alike at the
#   same excursion at vsh.

@dataclass
class Compression:
    excursion: np.ndarray
    factor: np.ndarray
    transimpedance: float

    @classmethod
    def from_sweep(cls, current, voltage):
        current, voltage = np.asarray(current, float), np.asarray(voltage, float)
        rise = voltage - voltage[0]
        if np.max(np.abs(rise)) < 0.5:
            raise ValueError("the static sweep moved vsh by less than 0.5 V")
        # slope at zero from a cubic through the points below 0.8 V of excursion
        small = np.abs(rise) < 0.8
        if small.sum() < 5:
            raise ValueError("fewer than five sweep points below 0.8 V")
        transimpedance = np.polyfit(current[small], rise[small], 3)[-2]
        excursion = transimpedance * current[1:]
        order = np.argsort(np.abs(excursion))
        return cls(np.abs(excursion[order]), (rise[1:] / excursion)[order], float(transimpedance))

    def __call__(self, excursion):
        excursion = np.abs(np.asarray(excursion, float))
        if np.any(excursion > self.excursion[-1]):
            raise ValueError(f"an excursion beyond the sweep's {self.excursion[-1]:.2f} V")
        return np.interp(excursion, np.concatenate([[0], self.excursion]), np.concatenate([[1], self.factor]))


# Noise, as an equivalent current at the input referred to the test charge
#
#   S(f, C) = ip^2 + w^2 (C + Ca)^2 (ew^2 + af / f),  shaped by |H|^2,  plus r(f) at vsh
#
# ip^2 is the white parallel floor (leakage shot, reset shot, the shaper's feedback resistor), ew
# and af the white and 1/f series noise of the input device on C + Ca, and r(f) the rest, which
# does not grow with C: the bias filters at low frequency and the shaper's own stages at high
# frequency. r(f) is kept as simulated, at vsh, because much of it lies above the band where H is
# fitted.

@dataclass
class Noise:
    parallel: float              # ip^2, A^2/Hz
    series_white: float          # ew^2, V^2/Hz
    series_flicker: float        # af, V^2
    amplifier_capacitance: float  # Ca, F
    frequency: np.ndarray        # grid of r(f)
    rest: np.ndarray             # r(f) at vsh, V^2/Hz

    def terms(self, frequency, capacitance):
        """Input-referred densities of the terms that the front-end transfer shapes."""
        omega = 2 * np.pi * frequency
        total = capacitance + self.amplifier_capacitance
        return {"parallel": np.full_like(frequency, self.parallel),
                "series_white": omega ** 2 * total ** 2 * self.series_white,
                "series_flicker": omega ** 2 * total ** 2 * self.series_flicker / frequency}

    def output_rest(self, frequency):
        """r(f) at vsh."""
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.rest)))


def equivalent_input(output_noise, per_charge):
    """Output noise density referred to an input current through the charge transfer."""
    return np.abs(output_noise) ** 2 / np.abs(per_charge) ** 2


def fit_noise(frequency, spectra, weight, strip):
    """Noise parameters from the equivalent input noise at three or more capacitances.

    At each frequency the noise is a0 + a1 C + a2 C^2. The series noise is a2 / w^2, fitted to
    ew^2 + af / f, and Ca = a1 / 2 a2, both weighted by each frequency's share of the shaped
    noise (weight, the squared transfer). The parallel floor is the least of what is left over
    the shaper's band, and the rest is taken to vsh through the transfer at the strip's
    capacitance."""
    if len(spectra) < 3:
        raise ValueError("the noise fit needs three capacitances or more")
    capacitances = np.array(sorted(spectra))
    measured = np.array([equivalent_input(*spectra[capacitance]) for capacitance in capacitances])
    picofarads = capacitances * 1e12
    design = np.vstack([np.ones_like(picofarads), picofarads, picofarads ** 2]).T
    a0, a1, a2 = np.linalg.lstsq(design, measured, rcond=None)[0] * np.array([1, 1e12, 1e24])[:, None]
    omega = 2 * np.pi * frequency

    share = weight * a2
    amplifier_capacitance = float(np.trapezoid(weight * a1, frequency) / (2 * np.trapezoid(share, frequency)))
    band = (frequency >= 3e3) & (frequency <= 1e6)
    rows = np.sqrt(share[band] / share[band].max())
    series = a2[band] / omega[band] ** 2
    (white, flicker), *_ = np.linalg.lstsq(np.vstack([np.ones(band.sum()), 1 / frequency[band]]).T * (rows / series)[:, None],
                                           rows, rcond=None)
    # a term that the fit drives below zero is taken as absent
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    left = a0 - omega ** 2 * amplifier_capacitance ** 2 * (white + flicker / frequency)
    flat = (frequency >= 1e3) & (frequency <= 300e3)
    parallel = float(np.min(left[flat]))
    rest = np.maximum(left - parallel, parallel * 1e-6) * np.abs(spectra[strip][1]) ** 2
    return Noise(parallel, float(white), float(flicker), amplifier_capacitance, frequency, rest)


def transistor_enc(frequency, output_noise, per_charge, gain_per_charge):
    """ENC from the output noise of .noise and the gain per charge of the transient, in electrons."""
    return float(np.sqrt(np.trapezoid(np.abs(output_noise) ** 2, frequency)) / abs(gain_per_charge) / ELECTRON)


# The channel

class Channel:
    def __init__(self, front_end, compression, noise, temperature_c=27.0):
        self.front_end = front_end
        self.compression = compression
        self.noise = noise
        self.temperature = temperature_c + 273.15
        time, voltage = front_end.impulse()
        top = np.argmax(np.abs(voltage))
        self.peak_per_charge = float(voltage[top])
        self.peak_time = float(time[top])

    def gain_mv_fc(self):
        return self.peak_per_charge * 1e-15 * 1e3

    def peaking_time(self):
        return self.peak_time

    def amplitude(self, charge):
        linear = self.peak_per_charge * charge
        return float(linear * self.compression(linear))

    def inl_percent(self, charges):
        return inl_percent(charges * 1e15, np.array([self.amplitude(q) for q in charges]))

    def frequencies(self):
        return self.noise.frequency

    def _shaped_variance(self, density):
        frequency = self.frequencies()
        weight = np.abs(self.front_end.response(2j * np.pi * frequency)) ** 2
        return np.trapezoid(density * weight, frequency)

    def _electrons(self, variance):
        return float(np.sqrt(variance) / abs(self.peak_per_charge) / ELECTRON)

    def enc(self, capacitance):
        """ENC in electrons at an input capacitance."""
        frequency = self.frequencies()
        shaped = self._shaped_variance(sum(self.noise.terms(frequency, capacitance).values()))
        return self._electrons(shaped + np.trapezoid(self.noise.output_rest(frequency), frequency))

    def enc_terms(self, capacitance):
        """ENC of each noise term at a capacitance, and of the shot and resistor noise it expects."""
        frequency = self.frequencies()
        terms = {name: self._electrons(self._shaped_variance(density))
                 for name, density in self.noise.terms(frequency, capacitance).items()}
        terms["rest"] = self._electrons(np.trapezoid(self.noise.output_rest(frequency), frequency))
        # expected white parallel sources, referred to the input through the charge gain
        gain = abs(self.front_end.charge_amplifier.charge_gain)
        flat = np.ones_like(frequency)
        expected = {"leakage_shot": 2 * ELECTRON * LEAKAGE,
                    "reset_shot": 2 * ELECTRON * LEAKAGE,
                    "pz_copies_shot": 2 * ELECTRON * PZ_COPIES * LEAKAGE / gain ** 2,
                    "first_stage_resistor": 4 * BOLTZMANN * self.temperature
                    / abs(self.front_end.first_stage.transimpedance) / gain ** 2}
        for name, density in expected.items():
            terms[name] = self._electrons(self._shaped_variance(density * flat))
        return terms

    def parameters(self):
        front = self.front_end
        return {"charge_amplifier": asdict(front.charge_amplifier), "first_stage": asdict(front.first_stage),
                "second_stage": asdict(front.second_stage), "fit_error_pct": front.fit_error_pct,
                "noise": {key: value for key, value in asdict(self.noise).items() if np.ndim(value) == 0},
                "static_transimpedance": self.compression.transimpedance,
                "peak_per_charge": self.peak_per_charge, "peak_time": self.peak_time}


# Gain trim: 4-bit code, about 2 % a step, code 8 nominal, a higher code lowers the gain

GAIN_STEP = 0.02
GAIN_TARGET = 20.0


def gain_code(gain_code8):
    code = int(np.clip(8 + round((gain_code8 / GAIN_TARGET - 1) / GAIN_STEP), 0, 15))
    return code, gain_code8 / (1 + GAIN_STEP * (code - 8))


# Threshold trim
#
# A 4-bit successive-approximation search over codes 0 to 15 of 2.5 mV at vsh, code 8 at the
# middle. In trim mode the decision level of a code lies half an LSB below its event threshold, so
# the search ends on the code whose event threshold is within half an LSB of the offset. Each bit
# is kept when the majority of N samples of disc is high, each sample with the noise at vsh. The
# event threshold also sits STATIC_PULSED_LSB from the static decision.

LSB_MV = 2.5
CODES = 16
MIDDLE_CODE = 8
BASELINE_SPREAD_MV = 5.0
STATIC_PULSED_LSB = 0.2
THRESHOLD_MV = 20.0                  # 1 fC at the designed 20 mV/fC
SAMPLES = 2000
SEED = 20


def search(offset_mv, noise_mv, majority, generator):
    """Trim codes found for offsets of the threshold at vsh, with noisy majority decisions."""
    code = np.zeros(len(offset_mv), int)
    for bit in (8, 4, 2, 1):
        trial = code + bit
        level = (trial - MIDDLE_CODE) * LSB_MV - LSB_MV / 2
        high = stats.norm.sf(level - offset_mv, scale=noise_mv) if noise_mv > 0 else (offset_mv > level).astype(float)
        votes = generator.binomial(majority, high)
        code = np.where(votes > majority / 2, trial, code)
    return code


def trim_residual(gain_mv_fc, noise_mv, majority, samples=SAMPLES, seed=SEED):
    """Threshold error after trim over the baseline spread, in fC."""
    generator = np.random.default_rng(seed)
    offset = generator.normal(0, BASELINE_SPREAD_MV, samples)
    code = search(offset, noise_mv, majority, generator)
    residual_mv = offset - (code - MIDDLE_CODE) * LSB_MV + STATIC_PULSED_LSB * LSB_MV
    error = (THRESHOLD_MV + residual_mv) / gain_mv_fc - 1
    return {"worst_fc": float(np.max(np.abs(error[:20]))), "rms_fc": float(np.sqrt(np.mean(error ** 2))),
            "decision_noise_fc": float(noise_mv / gain_mv_fc * np.sqrt(np.pi / (2 * majority)))}


# Calibration
#
# The pedestal is the intercept of the line through two test-pulse heights, each the mean of
# TEST_PULSES events. The MIM corner scales both test charges alike, which moves the slope and not
# the intercept. The gain is then (line centroid - pedestal) / 2.63 fC, from LINE_COUNTS events of
# the americium line with Fano and electronic noise.

TEST_HEIGHTS_FC = (2.0, 20.0)
TEST_PULSES = 256
LINE_COUNTS = 10000
CALIBRATION_SAMPLES = 200


def americium_charge():
    return AMERICIUM_KEV * 1e3 / PAIR_ENERGY_EV * ELECTRON


def calibration_error(model, trim_ratio, noise_mv, samples=CALIBRATION_SAMPLES, seed=SEED):
    """Gain error left by the calibration over the mismatch spread, in percent."""
    generator = np.random.default_rng(seed + 1)
    line = americium_charge()
    fano_mv = np.sqrt(FANO * line / ELECTRON) * ELECTRON * 1e15 * model.gain_mv_fc() * trim_ratio
    errors = []
    for _ in range(samples):
        pedestal = generator.normal(0, BASELINE_SPREAD_MV) * 1e-3
        spread = 1 + generator.uniform(-GAIN_STEP / 2, GAIN_STEP / 2)
        capacitor = 1 + generator.uniform(-0.1, 0.1)
        response = lambda charge: pedestal + trim_ratio * spread * model.amplitude(charge)
        heights = [np.mean(response(capacitor * height * 1e-15)
                           + generator.normal(0, noise_mv * 1e-3, TEST_PULSES)) for height in TEST_HEIGHTS_FC]
        low, high = TEST_HEIGHTS_FC
        intercept = heights[0] - low * (heights[1] - heights[0]) / (high - low)
        counts = response(line) + generator.normal(0, np.hypot(noise_mv, fano_mv) * 1e-3, LINE_COUNTS)
        gain = (np.mean(counts) - intercept) / (line * 1e15)
        true_gain = trim_ratio * spread * model.gain_mv_fc() * 1e-3
        errors.append((gain / true_gain - 1) * 100)
    errors = np.array(errors)
    return {"worst_pct": float(np.max(np.abs(errors))), "rms_pct": float(np.sqrt(np.mean(errors ** 2)))}


# Americium line

def americium_fwhm_kev(enc_electrons):
    """FWHM of the 59.5 keV line: Fano spread of the pairs and the electronic noise in quadrature."""
    pairs = AMERICIUM_KEV * 1e3 / PAIR_ENERGY_EV
    sigma_pairs = np.sqrt(FANO * pairs + enc_electrons ** 2)
    return float(2 * np.sqrt(2 * np.log(2)) * sigma_pairs * PAIR_ENERGY_EV * 1e-3)

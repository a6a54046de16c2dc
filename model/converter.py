import collections
import dataclasses

import numpy as np

# LEVELS
FULL_SCALE = 1.2  # volts, the magnitude of the differential range
UNIT = FULL_SCALE / 64  # one FE unit at the input
LSB = 2 * FULL_SCALE / 1024  # LSB_10 at the input
HALF_LSB = LSB / 2  # one count of DOUT
BE_LSB = 9.375e-3  # one LSB_10 on the BE top plates when A = 4
RATE = 5e6
OSR = 16

# FRONT END
ELEMENTS = ("e0", "e1", "e2", "e3", "e4", "e5", "e6")
GROUPS = ELEMENTS + ("g4", "g2", "g1", "r2")
NOMINAL_UNITS = {**{element: 8.0 for element in ELEMENTS}, "g4": 4.0, "g2": 2.0, "g1": 1.0, "r2": 2.0}
STEP_UNITS = (32, 16, 8, 4, 2, 2, 1)  # steps 1 to 7, step 6 is the redundant r2

# BACK END
BE_COUNTS = (16, 8, 4, 2, 1)  # half-LSB counts of B1 to B5

# DOUT
CODE_LOW, CODE_HIGH = -1024, 1023


class ModelError(ValueError):
    """A parameter set or an input that the model cannot convert."""


# codes in half-LSB counts, and in volts at the input: the error left on the BE top plates, the FE
# residue and the FE input with its injection
Record = collections.namedtuple("Record", "codes stored residues signals")


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Every figure the model takes, in volts unless named otherwise.

    Offsets and comparator noise sit at the comparator's own inputs. The path gains g2, g1a and g1b
    run from the FE residue to the next injections, as the coupling bench reads them, so they carry
    the interstage ratio. The other noise terms are input-referred rms values per conversion, the
    pairs' own as an error on the charge that each pair stores."""

    fe_units: dict = dataclasses.field(default_factory=lambda: dict(NOMINAL_UNITS))
    be_counts: tuple = BE_COUNTS  # B1 is 16 by the definition of the ratio
    alpha: float = 64 / 120  # FE top-plate attenuation with K2 and one K1 attached
    ratio: float = 1.0
    curvature: tuple = ()  # c1, c2, ... of the relative gain 1 + c1 r + c2 r^2 + ..., r in volts
    g2: float = 1.0
    g1a: float = 1.0
    g1b: float = 1.0
    be_lsb_v: float = BE_LSB
    fe_offset_v: float = 0.0
    be_offset_v: float = 0.0
    fe_noise_v: float = 0.0
    be_noise_v: float = 0.0
    integ_noise_v: float = 0.0
    array_noise_v: float = 0.0
    k2_noise_v: float = 0.0
    k1_noise_v: float = 0.0
    rotate: bool = True

    def check(self):
        missing = set(GROUPS) - set(self.fe_units)
        if missing:
            raise ModelError(f"no weight for {', '.join(sorted(missing))}")
        numbers = [*self.fe_units.values(), *self.be_counts, self.alpha, self.ratio, *self.curvature,
                   self.g2, self.g1a, self.g1b, self.be_lsb_v, self.fe_offset_v, self.be_offset_v,
                   *self.noise_terms()]
        if not np.all(np.isfinite(np.array(numbers, dtype=float))):
            raise ModelError("a parameter is not a finite number")
        if len(self.be_counts) != len(BE_COUNTS):
            raise ModelError(f"{len(self.be_counts)} BE weights, {len(BE_COUNTS)} expected")
        if self.alpha <= 0 or self.ratio <= 0 or self.be_lsb_v <= 0:
            raise ModelError("alpha, the ratio and the BE LSB must be positive")
        if min(self.noise_terms()) < 0:
            raise ModelError("a noise term is negative")

    NOISE = ("fe_noise_v", "be_noise_v", "integ_noise_v", "array_noise_v", "k2_noise_v", "k1_noise_v")

    def noise_terms(self):
        return [getattr(self, name) for name in self.NOISE]

    def noiseless(self):
        return dataclasses.replace(self, **{name: 0.0 for name in self.NOISE})


def step_groups(rotation):
    """Groups switched at steps 1 to 7 when step 1 starts at element `rotation`, as rtl/ctrl.sv."""
    elements = [ELEMENTS[(rotation + index) % 7] for index in range(7)]
    return [elements[0:4], elements[4:6], elements[6:7], ["g4"], ["g2"], ["r2"], ["g1"]]


def merge(fe_decisions, be_decisions):
    """DOUT in half-LSB counts: 16 sum(d_i w_i) + sum(b_j v_j), saturated."""
    code = 16 * sum(d * w for d, w in zip(fe_decisions, STEP_UNITS))
    code += sum(b * v for b, v in zip(be_decisions, BE_COUNTS))
    return min(CODE_HIGH, max(CODE_LOW, code))


def decide(difference, threshold):
    """+1 when the input lies at or above the estimate plus the threshold, else -1."""
    return 1 if difference >= threshold else -1


def convert(inputs, parameters, rng=None):
    """The record of a run from reset, one conversion for each input sample in volts.

    With rng None every noise term is left out, whatever its value."""
    p = parameters
    p.check()
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("the input is not a finite sequence of volts")
    count = len(inputs)

    # NOISE
    def draw(sigma, shape):
        if rng is None or sigma == 0:
            return np.zeros(shape)
        return sigma * rng.standard_normal(shape)

    sampled = inputs + draw(p.array_noise_v, count)
    integrated = draw(p.integ_noise_v, count)
    pair2 = draw(p.k2_noise_v, count)
    pair1 = draw(p.k1_noise_v, count)

    # Thresholds at the input. The comparators give 1 for d = -1, and the FE top plates carry
    # -alpha times the input (the BE top plates -be_lsb_v/LSB times it), so a positive offset
    # lowers the input at which a decision turns to +1.
    be_gain = p.be_lsb_v / LSB
    fe_thresholds = (-(p.fe_offset_v + draw(p.fe_noise_v, (count, 7))) / p.alpha).tolist()
    be_thresholds = (-(p.be_offset_v + draw(p.be_noise_v, (count, 5))) / be_gain).tolist()

    # DAC STEPS
    step_volts = [[UNIT * sum(p.fe_units[group] for group in groups) for groups in step_groups(rotation)]
                  for rotation in range(7)]
    be_volts = [HALF_LSB * weight for weight in p.be_counts]

    # PATH
    couple2 = p.g2 / p.ratio
    couple1 = (p.g1a / p.ratio, p.g1b / p.ratio)
    curvature = tuple(p.curvature)

    codes = np.empty(count, dtype=int)
    stored = np.empty(count)
    residues = np.empty(count)
    signals = np.empty(count)
    held2 = 0.0
    held1 = [0.0, 0.0]  # K1a, K1b
    for n in range(count):
        pair = n % 2  # K1a is active in conversion 0
        rotation = n % 7 if p.rotate else 0
        signal = sampled[n] + 2 * couple2 * held2 - couple1[pair] * held1[pair]

        # FE SEARCH
        estimate = 0.0
        fe = [0] * 7
        steps = step_volts[rotation]
        thresholds = fe_thresholds[n]
        for step in range(7):
            fe[step] = decide(signal - estimate, thresholds[step])
            estimate += fe[step] * steps[step]
        residue = signal - estimate
        signals[n] = signal
        residues[n] = residue

        # INTEGRATOR
        gain = 1.0
        power = 1.0
        for coefficient in curvature:
            power *= residue
            gain += coefficient * power
        held = p.ratio * (residue * gain + integrated[n])

        # BE SEARCH
        be = [0] * 5
        thresholds = be_thresholds[n]
        for step in range(5):
            be[step] = decide(held, thresholds[step])
            held -= be[step] * be_volts[step]

        codes[n] = merge(fe, be)
        stored[n] = held
        held2 = held + pair2[n]
        held1[pair] = held + pair1[n]
    return Record(codes, stored, residues, signals)


def sine(amplitude, cycles, conversions, skipped=0):
    """Input samples in volts of a sine with `cycles` periods in the last `conversions` samples."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(-skipped, conversions) / conversions)


def dc_mean(parameters, vin, conversions=24, kept=16):
    """Mean of the last `kept` codes of a noise-free DC run from reset, in volts."""
    codes = convert(np.full(conversions, float(vin)), parameters.noiseless()).codes
    return float(np.mean(codes[-kept:])) * HALF_LSB

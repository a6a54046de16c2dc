import dataclasses
import importlib
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from model import converter, runs, spectrum
from . import coupling, measure, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK_BENCHES = ("feweights", "fecomp", "beoffset")
WEIGHT_NAMES = {f"w_{group}": group for group in converter.GROUPS}
UNTRIMMED = 16
PRINTED = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    """A block simulation or a parameter that cannot feed the model."""


# BLOCK SIMULATIONS

def block_deck(name, conditions):
    """A mismatch deck of benches/ behind signoff's header and netlist, as signoff would run it."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    return f"{title}\n{coupling.header(conditions)}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}"


def printed_values(text):
    """Every "name = number" line of an ngspice log. A name printed twice must fail."""
    values = {}
    for name, value in PRINTED.findall(text):
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = float(value)
    return values


def run_block(folder, name, conditions):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(block_deck(name, conditions))
    coupling.run_ngspice(folder)
    return printed_values((folder / "run.log").read_text(errors="replace"))


def front_end_weights(values):
    """Units of each switched group, read from the w_<group> lines of the feweights deck."""
    missing = [name for name in WEIGHT_NAMES if name not in values]
    if missing:
        raise BenchError(f"feweights printed no {', '.join(missing)}")
    units = {group: values[name] for name, group in WEIGHT_NAMES.items()}
    for group, value in units.items():
        if not abs(value - converter.NOMINAL_UNITS[group]) < 0.1 * converter.NOMINAL_UNITS[group]:
            raise BenchError(f"weight of {group} reads {value}, not near {converter.NOMINAL_UNITS[group]}")
    return units


def offset_v(values, bench):
    if "offset_mv" not in values:
        raise BenchError(f"{bench} found no trip point")
    return values["offset_mv"] * 1e-3


def blocks(folder, conditions):
    """FE weights and both comparator offsets of this corner and sample."""
    # Without signoff's init file ngspice runs without the kit's compatibility mode, and the MOS
    # mismatch of a sample does not act (note Mismatch decks outside signoff).
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so the decks would run without signoff's init file")
    found = {name: run_block(folder, name, conditions) for name in BLOCK_BENCHES}
    return {"fe_units": front_end_weights(found["feweights"]),
            "fe_offset_v": offset_v(found["fecomp"], "fecomp"),
            "be_offset_v": offset_v(found["beoffset"], "beoffset")}


# ERROR-FEEDBACK PATH

def pairs_module():
    try:
        return importlib.import_module("tinshade.pairs")
    except ImportError as error:
        raise BenchError(f"the path measurements are missing ({error})") from None


def number(figures, name):
    if name not in figures:
        raise BenchError(f"the path measurement gives no {name}")
    value = float(figures[name])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def path_parameters(path):
    """Model parameters from the dict of tinshade.pairs.path.

    The curvature is either one polynomial (curvature) or the fitted terms of
    y = A (r + k2 r^2 + k3 r^3)."""
    gain1 = number(path, "g1")
    if "curvature" in path:
        curvature = np.atleast_1d(np.asarray(path["curvature"], dtype=float))
        if not np.all(np.isfinite(curvature)):
            raise BenchError("the curvature is not finite")
        curvature = tuple(curvature)
    else:
        curvature = (number(path, "curvature_k2_per_v"), number(path, "curvature_k3_per_v2"))
    ratio, a_int, be_lsb = number(path, "ratio"), number(path, "a_int"), number(path, "be_lsb_v")
    if ratio <= 0 or a_int <= 0 or be_lsb <= 0:
        raise BenchError(f"ratio {ratio}, A_int {a_int} and BE LSB {be_lsb} must all be positive")
    # A_int alpha is the BE top-plate step per input volt, ratio be_lsb / LSB
    alpha = number(path, "alpha") if "alpha" in path else ratio * be_lsb / (converter.LSB * a_int)
    return {"g2": number(path, "g2"), "g1a": number(path, "g1a") if "g1a" in path else gain1,
            "g1b": number(path, "g1b") if "g1b" in path else gain1, "ratio": ratio, "curvature": curvature,
            "be_lsb_v": be_lsb, "alpha": alpha}


NOISE_KEYS = {
    "fe_noise_v": "fe_comp_noise_v",
    "be_noise_v": "be_comp_noise_v",
    "array_noise_v": "array_sampling_noise_v",
    "k2_noise_v": "k2_sampling_noise_v",
    "k1_noise_v": "k1_sampling_noise_v",
}


def noise_parameters(noise):
    """Model noise terms from the dict of tinshade.pairs.noise. Integrator noise is optional."""
    found = {parameter: number(noise, name) for parameter, name in NOISE_KEYS.items()}
    if "integ_noise_v" in noise:
        found["integ_noise_v"] = number(noise, "integ_noise_v")
    if min(found.values()) < 0:
        raise BenchError("a noise estimate is negative")
    return found


def trim(pairs, folder):
    if "SIGNOFF_TRIM" in os.environ:
        return round(float(os.environ["SIGNOFF_TRIM"]))
    chosen = pairs.trim_code(folder)
    code = chosen[0] if isinstance(chosen, tuple) else chosen
    if isinstance(chosen, tuple):
        for tried, ratio in sorted(chosen[1].items()):
            print(f"trim_ratio_code{tried} = {ratio:.5f}")
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 31):
        raise BenchError(f"trim code {code!r} is not a code")
    return int(code)


# TERMS

def terms_alone(parameters):
    """Each group of terms alone on an otherwise ideal converter. The ratio's own leak is taken
    with the pairs' couplings at nominal (G = rho), and the couplings with the ratio at 1."""
    p, ideal = parameters, converter.Parameters()
    coupling = {"g2": p.g2 / p.ratio, "g1a": p.g1a / p.ratio, "g1b": p.g1b / p.ratio}
    return {
        "sampling": dataclasses.replace(ideal, array_noise_v=p.array_noise_v, k2_noise_v=p.k2_noise_v,
                                        k1_noise_v=p.k1_noise_v),
        "integrator_noise": dataclasses.replace(ideal, integ_noise_v=p.integ_noise_v),
        "comparators": dataclasses.replace(ideal, fe_offset_v=p.fe_offset_v, be_offset_v=p.be_offset_v,
                                           fe_noise_v=p.fe_noise_v, be_noise_v=p.be_noise_v, alpha=p.alpha,
                                           be_lsb_v=p.be_lsb_v),
        "mismatch": dataclasses.replace(ideal, fe_units=p.fe_units),
        "ratio": dataclasses.replace(ideal, ratio=p.ratio, g2=p.ratio, g1a=p.ratio, g1b=p.ratio),
        "curvature": dataclasses.replace(ideal, curvature=p.curvature),
        "coupling": dataclasses.replace(ideal, **coupling),
    }


def in_band_uv(parameters, seed):
    record = runs.sine_record(parameters, seed)
    _, noise_power = spectrum.in_band(record, runs.CYCLES)
    return 1e6 * math.sqrt(noise_power)


def term_noise(parameters, seed):
    """In-band noise in uV of each group alone, over the quantization of the ideal loop."""
    ideal_power = in_band_uv(converter.Parameters(), seed) ** 2
    terms = {"quantization": math.sqrt(ideal_power)}
    for name, alone in terms_alone(parameters).items():
        terms[name] = math.sqrt(max(0.0, in_band_uv(alone, seed) ** 2 - ideal_power))
    return terms


def describe(parameters):
    units = parameters.fe_units
    print("fe_units: " + " ".join(f"{group} {units[group]:.5f}" for group in converter.GROUPS))
    for field in ("alpha", "ratio", "g2", "g1a", "g1b", "be_lsb_v", "fe_offset_v", "be_offset_v", "fe_noise_v",
                  "be_noise_v", "integ_noise_v", "array_noise_v", "k2_noise_v", "k1_noise_v"):
        print(f"{field} = {getattr(parameters, field):.6g}")
    print("curvature: " + " ".join(f"{value:.6g}" for value in parameters.curvature))


# BENCHES

def corner_parameters(folder, conditions):
    """Every model parameter at this corner and sample, after the per-process trim."""
    pairs = pairs_module()
    started = measure.cpu_seconds()
    found = blocks(folder / "blocks", conditions)
    steps = {"blocks": measure.cpu_seconds()}
    code = trim(pairs, folder / "trim")
    print(f"trim_code = {code}")
    steps["trim"] = measure.cpu_seconds()
    found.update(path_parameters(pairs.path(folder / "path", conditions, code)))
    steps["path"] = measure.cpu_seconds()
    found.update(noise_parameters(pairs.noise(folder / "noise", conditions)))
    steps["noise"] = measure.cpu_seconds()
    for name, finished in steps.items():
        print(f"cpu_{name}_s = {finished - started:.1f}")
        started = finished
    parameters = converter.Parameters(**found)
    describe(parameters)
    return parameters


def sndr():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ["SIGNOFF_SEED"])
    parameters = corner_parameters(folder, coupling.corner_conditions())

    started = time.process_time()
    record = runs.sine_record(parameters, seed)
    signal_power, noise_power = spectrum.in_band(record, runs.CYCLES)
    print(f"in_band_uv = {1e6 * math.sqrt(noise_power):.2f}")
    print(f"sndr_db = {10 * math.log10(signal_power / noise_power):.3f}")
    for name, value in term_noise(parameters, seed).items():
        print(f"term_{name}_uv = {value:.2f}")
    print(f"model_cpu_s = {time.process_time() - started:.2f}")
    print(f"cpu_s = {measure.cpu_seconds():.1f}")


SWEEP_LEVELS = range(-80, 1, 5)  # dBFS


def sweep():
    """SNDR against input level and the spectrum at -6 dBFS, written beside the log."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # the sweep has no mismatch samples, so its noise draw is fixed here
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")
    parameters = corner_parameters(folder, coupling.corner_conditions())

    rows = ["level_dbfs,sndr_db"]
    for level, value in zip(SWEEP_LEVELS, runs.sweep(parameters, seed, SWEEP_LEVELS)):
        print(f"sndr_at_{'m' if level < 0 else ''}{abs(level)}dbfs = {value:.2f}")
        rows.append(f"{level},{value:.3f}")
    (folder / "sweep.csv").write_text("\n".join(rows) + "\n")

    record = runs.sine_record(parameters, seed)
    level = spectrum.levels_dbfs(record, converter.FULL_SCALE)
    frequency = np.arange(len(level)) * converter.RATE / len(record)
    (folder / "spectrum.csv").write_text(
        "frequency_hz,level_dbfs\n" + "".join(f"{f:.1f},{v:.2f}\n" for f, v in zip(frequency, level)))
    print(f"sndr_db = {spectrum.sndr_db(record, runs.CYCLES):.3f}")
    print(f"input_hz = {runs.input_frequency():.1f}")


def transistor_mean(folder, vin, vdd):
    """The mean of the dc bench's own run at this corner and input (tinshade.coupling.run_dc)."""
    coupling.run_dc(folder, vin)
    time_points, (valid, *bits) = measure.read_wrdata(folder / "dc_codes.txt", 12)
    codes = measure.codes_at_valid(time_points, valid, bits, vdd)
    print("codes: " + " ".join(map(str, codes)))
    return measure.dc_error_pct(codes, vin)[1]


def agreement_pct(model_v, transistor_v):
    return abs(model_v - transistor_v) / measure.FULL_SCALE * 100


def agree():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    conditions = coupling.corner_conditions()
    vin = float(post.environment("vin"))
    pairs = pairs_module()

    found = blocks(folder / "blocks", conditions)
    found.update(path_parameters(pairs.path(folder / "path", conditions, UNTRIMMED)))
    parameters = converter.Parameters(**found).noiseless()
    describe(parameters)
    model_v = converter.dc_mean(parameters, vin)
    model_codes = converter.convert(np.full(24, vin), parameters).codes
    print("model_codes: " + " ".join(map(str, model_codes[2:])))

    transistor_v = transistor_mean(folder / "dc", vin, conditions["vdd"])
    print(f"model_mean_v = {model_v:.6f}")
    print(f"transistor_mean_v = {transistor_v:.6f}")
    print(f"err_pct = {agreement_pct(model_v, transistor_v):.4f}")


BENCHES = {"sndr": sndr, "agree": agree, "sweep": sweep}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m tinshade.modelbench {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except (BenchError, coupling.BenchError, measure.MeasureError, converter.ModelError, OSError, KeyError,
            ValueError, RuntimeError) as error:
        sys.exit(f"error: {error}")

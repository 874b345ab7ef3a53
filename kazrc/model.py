"""Real-number model of kazrc (model/*.sv under Verilator, driven by cocotb).

Parameters are SI and describe one side of each differential pair unless said:

    ts          clock period, s
    vrefp, vrefn, vcm   reference and common-mode levels, V (vcm is carried, not used:
                the model is differential)
    rin         int1 input resistor, ohm
    rg          resonator resistor from v2 into op-amp 1, ohm
    ru1         int1 DAC unit k, resistor plus switch, 2/(1/Rp + 1/Rn) of its two sides (7)
    c1          int1 feedback capacitance at each code 0..15, F (16)
    r2, rz      int2 input resistor and the resistor in series with the C2 bank, ohm
    ru2         int2 DAC unit k, as ru1 (7)
    c2          int2 capacitance at each code, F (16)
    a0          loaded DC gain of op-amp 1 and op-amp 2, V/V (2)
    gbw         loaded gain-bandwidth of op-amp 1 and op-amp 2, Hz (2)
    thresholds  flash thresholds at v2p - v2n, ascending, offsets included, V (7)
    delay_rise  quantizer sampling edge to the half swing of a DAC unit going high, s
    delay_fall  the same for a unit going low, s
    tau_rep     replica R_rep*C_rep at each code, node parasitics included, s (16)
    vth         detector threshold at the replica node with its offset, V
    vnoise      input-referred noise of int1 and the DAC, white in band, V/sqrt(Hz)
                differential (0 leaves the model noiseless)

The input is differential (vinp - vinn) and reaches each side through the bench's 50 ohm.
Full scale is +-0.5 V differential, so -3 dBFS is 0.3536 V of amplitude.
"""

import argparse
import json
import math
import os
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, spectrum

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
SOURCES = ("rtl/calsar.sv", "model/replica.sv", "model/modulator.sv", "model/kazrc_model.sv")
TOP = "kazrc_model"

UNITS = 7
CODES = 16
FULL_SCALE = 0.5  # V differential
RSOURCE = 50.0  # per side, as the benches drive the input
CHARGE_CYCLES = 12  # calsar's release-to-read time

SCHEMA = {  # name: count, in the order of the parameter file that the model reads
    "ts": 1, "vrefp": 1, "vrefn": 1, "vcm": 1, "rin": 1, "rg": 1,
    "ru1": UNITS, "c1": CODES, "r2": 1, "rz": 1, "ru2": UNITS, "c2": CODES,
    "a0": 2, "gbw": 2, "thresholds": UNITS, "delay_rise": 1, "delay_fall": 1,
    "tau_rep": CODES, "vth": 1, "vnoise": 1,
}
POSITIVE = ("ts", "rin", "rg", "ru1", "c1", "r2", "rz", "ru2", "c2", "a0", "gbw",
            "delay_rise", "delay_fall", "tau_rep", "vth")


class ParameterError(ValueError):
    pass


# NOMINAL PARAMETERS

BANK_LOW, BANK_HIGH = 0.72, 1.40  # of the nominal capacitance, codes 0 and 15
OPAMP_GAIN = 10.0**(50.0 / 20.0)  # the op-amps' budgets: 50 dB and 300 MHz loaded
OPAMP_GBW = 300e6


def bank(nominal=loop.CNOM):
    step = (BANK_HIGH - BANK_LOW) / (CODES - 1)
    return [nominal * (BANK_LOW + step * code) for code in range(CODES)]


def nominal_params():
    """Design values: the loop's elements, ideal flash and DAC, the replica as designed, and
    no circuit noise."""
    elements = loop.design_elements()
    ts, vrefp, vrefn, vth = loop.TS, 1.15, 0.65, 0.9
    c1 = bank(elements.c1)
    c2 = bank(elements.c2)
    lsb = 2.0 * (vrefp - vrefn) / UNITS  # two sevenths of full scale, at v2
    thresholds = [lsb * (j - 3) for j in range(UNITS)]

    # The read trips half a code step above the nominal RC, so that the SAR's one-sided
    # error is centred.
    step = (BANK_HIGH - BANK_LOW) / (CODES - 1)
    trip = CHARGE_CYCLES * ts / math.log(vrefp / (vrefp - vth))
    tau_rep = [trip * c / (elements.c1 * (1.0 + step / 2.0)) for c in c1]

    return {
        "ts": ts, "vrefp": vrefp, "vrefn": vrefn, "vcm": 0.9,
        "rin": elements.rin, "rg": elements.rg,
        "ru1": [loop.UNITS * elements.rin] * UNITS, "c1": c1,
        "r2": elements.r2, "rz": elements.rz,
        "ru2": [elements.ru2] * UNITS, "c2": c2,
        "a0": [OPAMP_GAIN, OPAMP_GAIN], "gbw": [OPAMP_GBW, OPAMP_GBW],
        "thresholds": thresholds, "delay_rise": loop.DELAY * ts, "delay_fall": loop.DELAY * ts,
        "tau_rep": tau_rep, "vth": vth, "vnoise": 0.0,
    }


# CHECKS AND FILES

def check_params(params):
    """Raise ParameterError unless params follows SCHEMA with finite, sensible values."""
    if not isinstance(params, dict):
        raise ParameterError(f"parameters must be a dict, not {type(params).__name__}")
    missing = [name for name in SCHEMA if name not in params]
    extra = [name for name in params if name not in SCHEMA]
    if missing or extra:
        raise ParameterError(f"parameters missing {missing}, unknown {extra}")
    checked = {}
    for name, count in SCHEMA.items():
        try:
            values = np.asarray(params[name], dtype=float).ravel()
        except (TypeError, ValueError) as error:
            raise ParameterError(f"{name} is not numeric: {params[name]!r}") from error
        if values.size != count or (count == 1 and np.ndim(params[name]) != 0):
            raise ParameterError(f"{name} must hold {count} value(s), got {params[name]!r}")
        if not np.all(np.isfinite(values)):
            raise ParameterError(f"{name} holds NaN or infinite values")
        if name in POSITIVE and np.any(values <= 0.0):
            raise ParameterError(f"{name} must be positive, got {values}")
        checked[name] = values
    if np.any(np.diff(checked["thresholds"]) <= 0.0):
        raise ParameterError(f"thresholds must ascend: {checked['thresholds']}")
    if not checked["vrefp"][0] > checked["vrefn"][0]:
        raise ParameterError("vrefp must lie above vrefn")
    for name in ("delay_rise", "delay_fall"):
        if not checked[name][0] < checked["ts"][0]:
            raise ParameterError(f"{name} must be shorter than a clock period")
    if checked["vnoise"][0] < 0.0:
        raise ParameterError("vnoise cannot be negative")
    if not checked["vth"][0] < checked["vrefp"][0]:
        raise ParameterError("the replica never reaches a detector threshold above vrefp")
    return checked


def write_parameter_file(params, path):
    checked = check_params(params)
    lines = [" ".join([name] + [repr(float(v)) for v in checked[name]]) for name in SCHEMA]
    Path(path).write_text("\n".join(lines) + "\n")


def load_params(path):
    """Parameters from a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    check_params(params)
    return params


def check_segments(segments):
    if not segments:
        raise ValueError("no input segments given")
    for segment in segments:
        kinds = [key for key in ("dc", "sine") if key in segment]
        if set(segment) - {"cycles", "dc", "sine"} or len(kinds) != 1:
            raise ValueError(f"a segment has cycles and one of dc or sine: {segment}")
        if int(segment["cycles"]) < 1 or int(segment["cycles"]) != segment["cycles"]:
            raise ValueError(f"cycles must be a positive integer: {segment}")
        if "sine" in segment and len(segment["sine"]) != 2:
            raise ValueError(f"sine takes [amplitude_volts, frequency_hz]: {segment}")


# FIGURES OF A PARAMETER SET

def alphas(params, code):
    """Passive integrator gains at a code against the loop's design: a and b."""
    design = loop.design_elements()
    alpha1 = (params["ts"] / (params["rin"] * params["c1"][code])) / design.a
    alpha2 = (params["ts"] / (params["r2"] * params["c2"][code])) / design.b
    return alpha1, alpha2


def dc_gain(params):
    """Mean output level (FS) per FS of DC input, from the model's equations averaged.

    Over a long run every capacitor voltage and op-amp output is bounded, so their mean
    derivatives vanish: op-amp k holds <v> = A0*<e>, C2 carries no mean current, and
    summing node 1 balances. The flash closes the loop with <v2> equal to the mean DAC
    level in volts. The units are taken as moving together, which holds for equal units.
    The resonator keeps 1/(1 + Rin/Rg) of the input; the source resistance and op-amp 1's
    finite gain take a little more.
    """
    span = params["vrefp"] - params["vrefn"]
    units1 = float(np.sum(1.0 / np.asarray(params["ru1"], float)))
    units2 = float(np.sum(1.0 / np.asarray(params["ru2"], float)))
    gin = 1.0 / (params["rin"] + RSOURCE)

    level = 1.0  # V of mean DAC level, and of v2
    e2 = level / params["a0"][1]
    v1 = params["r2"] * (e2 * (1.0 / params["r2"] + units2) + level * units2)
    e1 = v1 / params["a0"][0]
    u = e1 + (level + e1) * (units1 + 1.0 / params["rg"]) / gin
    return (level / span) / (u / FULL_SCALE)


# BUILD AND RUN

def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("verilator")


def build(build_dir=BUILD):
    """Verilate and compile the model once; every run executes this binary."""
    # Verilator unrolls loops up to 64 passes by default, which on the 9x9 matrix products
    # ran for over 15 minutes; at 4 it takes a second. calsar's counter comparisons give
    # width warnings, which are lint only.
    runner().build(sources=[ROOT / s for s in SOURCES], hdl_toplevel=TOP,
                   build_dir=build_dir, build_args=["--unroll-count", "4", "-Wno-fatal"],
                   always=True, log_file=Path(build_dir).parent / "model_build.log")
    # the precompiled headers are 140 MB that no run reads, and every fault copies build/
    for header in Path(build_dir).glob("*.gch"):
        header.unlink()


@dataclass
class Record:
    codes: np.ndarray  # thermometer count 0..7, decision n on the (n+1)-th edge after done
    code: int
    cal_cycles: int
    v2: np.ndarray  # quantizer input at each decision, V differential
    cpu_seconds: float

    def levels(self):
        return spectrum.levels_from_codes(self.codes)


def jitter_sequence(cycles, jitter_rms, seed):
    """dT of each DAC edge, s: how early it comes (numpy Generator, seeded)."""
    if jitter_rms < 0.0:
        raise ValueError("rms jitter cannot be negative")
    return np.random.default_rng(seed).standard_normal(cycles) * jitter_rms


def noise_sequence(cycles, seed):
    """Unit normal samples of the input noise, one a cycle (numpy Generator, seeded); the model
    scales them by vnoise."""
    return np.random.default_rng(seed).standard_normal(cycles)


def run(params, segments, jitter_rms=0.0, seed=1, workdir=None, code=None,
        jitter_dt=None, noise_seed=None, build_dir=BUILD):
    """Calibrate (or force code), then convert the segments from the edge where done rises.

    segments: [{"cycles": N, "dc": volts}] or [{"cycles": N, "sine": [volts, hertz]}],
    differential, one after the other. jitter_dt overrides the seeded sequence. A parameter set
    with circuit noise (vnoise above 0) needs noise_seed.
    """
    check_params(params)
    check_segments(segments)
    if code is not None and not 0 <= int(code) < CODES:
        raise ValueError(f"code must lie in 0..{CODES - 1}, not {code}")
    total = sum(int(s["cycles"]) for s in segments)
    if jitter_dt is None:
        jitter_dt = jitter_sequence(total, jitter_rms, seed)
    jitter_dt = np.asarray(jitter_dt, dtype=float)
    if jitter_dt.shape != (total,) or not np.all(np.isfinite(jitter_dt)):
        raise ValueError(f"jitter_dt must hold {total} finite values")
    if params["vnoise"] > 0.0:
        if noise_seed is None:
            raise ValueError("the parameters carry circuit noise, so the run needs a noise seed")
        noise_unit = noise_sequence(total, noise_seed)
    else:
        noise_unit = np.zeros(total)
    if not (Path(build_dir) / TOP).is_file():
        raise FileNotFoundError(f"{Path(build_dir) / TOP} is not built; run make model-build")

    keep = workdir is not None
    folder = Path(workdir).resolve() if keep else Path(tempfile.mkdtemp(prefix="kazrc_model_"))
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "params.txt"
    write_parameter_file(params, parameter_file)
    try:
        return simulate(parameter_file, segments, jitter_dt, code, seed, folder, build_dir,
                        ts=float(params["ts"]), noise_unit=noise_unit)
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)


def simulate(parameter_file, segments, jitter_dt, code, seed, workdir, build_dir=BUILD,
             ts=loop.TS, noise_unit=None):
    """One run of the built model on a parameter file as the model reads it."""
    if noise_unit is None:
        noise_unit = np.zeros(len(jitter_dt))
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "record.npz"
    if output.exists():
        output.unlink()
    job = workdir / "job.json"
    job.write_text(json.dumps({
        "ts": ts, "segments": segments, "code": None if code is None else int(code),
        "jitter_dt": np.asarray(jitter_dt, float).tolist(),
        "noise_unit": np.asarray(noise_unit, float).tolist(), "output": str(output)}))

    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    added = str(ROOT / "model") not in sys.path
    if added:
        sys.path.append(str(ROOT / "model"))
    start = _children_cpu()
    try:
        results = runner().test(test_module="cocotb_bench", hdl_toplevel=TOP,
                                hdl_toplevel_lang="verilog", build_dir=Path(build_dir).resolve(),
                                test_dir=workdir, plusargs=[f"+params={Path(parameter_file).resolve()}"],
                                extra_env={"KAZRC_MODEL_JOB": str(job)}, seed=seed,
                                log_file=workdir / "model.log")
        from cocotb_tools.check_results import get_results
        tests, failures = get_results(Path(results))
    except Exception as error:
        raise RuntimeError(f"model run failed; see {workdir / 'model.log'}") from error
    finally:
        if added:
            sys.path.remove(str(ROOT / "model"))
    if tests != 1 or failures or not output.is_file():
        raise RuntimeError(f"model run failed; see {workdir / 'model.log'}")
    cpu = _children_cpu() - start

    data = np.load(output)
    return Record(codes=data["codes"], code=int(data["code"]),
                  cal_cycles=int(data["cal_cycles"]), v2=data["v2"], cpu_seconds=cpu)


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# SPECTRUM AT NOMINAL PARAMETERS

AMPLITUDE = FULL_SCALE * 10.0**(-3.0 / 20.0)  # -3 dBFS, V
SETTLE = 1024  # cycles from done before a record is analysed


def coherent_frequency(cycles, target=1.9e6, fs=1.0 / loop.TS):
    """The odd bin nearest to target, so that the tone fills the record exactly."""
    tone_bin = int(round(target * cycles / fs))
    if tone_bin % 2 == 0:
        tone_bin += 1 if target * cycles / fs > tone_bin else -1
    return tone_bin * fs / cycles, tone_bin


def convert_tone(params, cycles, jitter_rms, seed, workdir=None, code=None,
                 target=1.9e6, noise_seed=None, amplitude=AMPLITUDE):
    """A coherent tone, -3 dBFS unless given: SNDR over `cycles` decisions after SETTLE."""
    frequency, tone_bin = coherent_frequency(cycles, target, 1.0 / params["ts"])
    record = run(params, [{"cycles": SETTLE + cycles, "sine": [amplitude, frequency]}],
                 jitter_rms=jitter_rms, seed=seed, workdir=workdir, code=code,
                 noise_seed=noise_seed)
    levels = record.levels()[SETTLE:]
    result = spectrum.analyse(levels, frequency, 1.0 / params["ts"])
    return record, result, frequency, tone_bin


def plot_spectrum(levels, result, frequency, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = spectrum.hann(levels.size)
    power = np.abs(np.fft.rfft(levels * window))**2
    power /= np.max(power)
    hertz = np.fft.rfftfreq(levels.size, loop.TS)
    figure, axis = plt.subplots(figsize=(7.0, 4.0))
    axis.semilogx(hertz[1:] / 1e6, 10.0 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvline(loop.BAND / 1e6, color="grey", linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"{title}: SNDR {result.sndr_db:.2f} dB in 2 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazrc.model")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("build", help="verilate and compile the model into build/model")
    tone = sub.add_parser("spectrum", help="-3 dBFS tone, SNDR and spectrum")
    tone.add_argument("--params", help="JSON parameter file (default: nominal)")
    tone.add_argument("--cycles", type=int, default=65536)
    tone.add_argument("--jitter-ps", type=float, default=5.0)
    tone.add_argument("--seed", type=int, default=1)
    tone.add_argument("--plot", help="write the spectrum here")
    tone.add_argument("--workdir")
    args = parser.parse_args(argv)

    if args.command == "build":
        build()
        return 0

    params = load_params(args.params) if args.params else nominal_params()
    started = time.time()
    record, result, frequency, tone_bin = convert_tone(
        params, args.cycles, args.jitter_ps * 1e-12, args.seed, workdir=args.workdir)
    alpha1, alpha2 = alphas(params, record.code)
    print(f"code = {record.code}")
    print(f"cal_cycles = {record.cal_cycles}")
    print(f"alpha1 = {alpha1:.4f}")
    print(f"alpha2 = {alpha2:.4f}")
    print(f"record_cycles = {args.cycles}")
    print(f"tone_bin = {tone_bin}")
    print(f"tone_hz = {frequency:.1f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"model_cpu_s = {record.cpu_seconds:.2f}")
    print(f"wall_s = {time.time() - started:.2f}")
    if args.plot:
        plot_spectrum(record.levels()[SETTLE:], result, frequency, args.plot,
                      f"model, {args.cycles} cycles, {args.jitter_ps:g} ps rms jitter")
        print(f"spectrum: {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParameterError, FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

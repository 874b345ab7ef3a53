"""Model against transistors with the loop broken at the flash: v1 and v2 at each sampling edge."""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kazrc import blocks, invariants, loop, model, modulator, spicerun

TS = 12.5e-9
FIRST_EDGE = 5e-9  # the deck's clock source rises through half swing at FIRST_EDGE + k*TS
RELEASE_EDGE = 8  # the resets open at this edge; decision k is taken at RELEASE_EDGE + 1 + k
CYCLES = 128  # decisions, and sampling edges compared
SEED = 1203  # dither of the code sequence
DITHER_RMS = 0.1  # FS at the quantizer of the sequence's own loop, a third of an LSB
FREQUENCY = 1.9e6
AMPLITUDE = model.AMPLITUDE  # -3 dBFS, V differential
FULL_SCALE = model.FULL_SCALE  # V differential, vrefp - vrefn, for v1 and v2 alike
LEAD_LEVEL = -FULL_SCALE  # input through the release cycle, which the DAC's all-low cancels
INPUT_EDGE = 100e-12
DATA_LAG = 2e-9  # the latch data move this long after each clock edge, while the latches hold
DATA_EDGE = 100e-12
DECISION_LEAD = 0.5e-9  # each unit is read this long before the next edge
STOP = FIRST_EDGE + (RELEASE_EDGE + CYCLES + 1) * TS + 1e-9
UNITS = 7
SIDES = ("v1p", "v1n", "v2p", "v2n")
NAMES = ["clkq"] + list(SIDES) + [f"u{unit}" for unit in range(UNITS)]


def edge_time(edge):
    return FIRST_EDGE + edge * TS


# CODE SEQUENCE

def code_sequence(seed=SEED, cycles=CYCLES, dither_rms=DITHER_RMS):
    """Thermometer counts 0..7 from the design's own sampled loop with seeded dither at its
    quantizer, so that the integrators driven open loop stay within their swing.

    The loop starts as the deck does: every unit low and the input at -FS through the release
    cycle, so nothing is integrated, then the tone from zero phase.
    """
    design = loop.LoopModel.from_elements(loop.design_elements())
    omega = 2.0 * np.pi * FREQUENCY * TS
    lead = modulator.sampled_system(design, loop.DELAY, 0.0)
    tone = modulator.sampled_system(design, loop.DELAY, omega)
    state = np.zeros(lead[0].shape[0])
    state[2] = -1.0
    state[3] = LEAD_LEVEL / FULL_SCALE
    state = lead[0] @ state + lead[1] * -1.0
    state[3:5] = 0.0, AMPLITUDE / FULL_SCALE
    dither = np.random.default_rng(seed).standard_normal(cycles) * dither_rms

    f, g, h, _ = tone
    counts = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        count, level = modulator.quantize(np.array([h @ state + dither[n]]))
        counts[n] = int(count[0])
        state = f @ state + g * float(level[0])
    return counts


# CAPACITOR CODE

def nearest_code(parameters):
    """The code whose Rin*C1 from the dc block deck lies nearest the design's."""
    design = loop.design_elements()
    products = parameters["rin"] * np.asarray(parameters["c1"], dtype=float)
    return int(np.argmin(np.abs(products / (design.rin * design.c1) - 1.0)))


# TRANSISTOR DECK

def data_pwl(counts, unit, vdd):
    """Latch data of one unit: low through the release edge, then high while its count exceeds it."""
    points = [(0.0, 0.0)]
    level = 0.0
    for k, count in enumerate(counts):
        new = vdd if count > unit else 0.0
        if new != level:
            start = edge_time(RELEASE_EDGE + 1 + k) + DATA_LAG
            points += [(start, level), (start + DATA_EDGE, new)]
            level = new
    return " ".join(f"{time:.6g} {volt:.4g}" for time, volt in points)


def deck(corner, code, counts, clock_lag):
    """Both integrators, the DAC and the clock buffer, with the latch data from `counts`."""
    cells = "\n".join(spicerun.upper_level(name) for name in ("int2", "dac"))
    bits = [(code >> bit) & 1 for bit in range(4)]
    data = "\n".join(f"vq{unit} q{unit} 0 pwl({data_pwl(counts, unit, corner.vdd)})" for unit in range(UNITS))
    release = edge_time(RELEASE_EDGE) + clock_lag
    start = edge_time(RELEASE_EDGE + 1) + clock_lag
    amplitude = 0.5 * AMPLITUDE
    lead = 0.5 * LEAD_LEVEL
    step = f"0 {lead:g} {start - 0.5 * INPUT_EDGE:.6g} {lead:g} {start + 0.5 * INPUT_EDGE:.6g} 0"
    return f"""kazrc dynamics: loop broken at the flash, DAC driven from a fixed code sequence
.include {corner.header}
.include {corner.netlist}
{cells}

* CLOCK, 80 PS EDGES, 50 OHM SOURCE
vclk clkgen 0 pulse(0 {{vdd}} 4.96n 80p 80p 6.17n 12.5n)
rclk clkgen clk 50
xclk clk vdd clkq clkd clkl vdd 0 clkbuf
cclkl clkl 0 50f
* the seven comparators' clock gates, about 7 fF each
cclkq clkq 0 50f

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {{vdd}}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder
xbias ib1 ib2 vdd 0 bias

* CODE {code} AND RESET
vc0 code0 0 {corner.vdd * bits[0]:g}
vc1 code1 0 {corner.vdd * bits[1]:g}
vc2 code2 0 {corner.vdd * bits[2]:g}
vc3 code3 0 {corner.vdd * bits[3]:g}
vrst rst0 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 100e-12:.6g} 0)
rrst rst0 rst 50

* INPUT, 50 OHM PER SIDE
* -FS through the reset and the release cycle, where every DAC unit is low, so that the
* integrators leave reset with no net current; then the tone from zero phase at the first
* decision. Starting the tone at the release overdrove op-amp 2 (v2n at 0.28 V at tt).
vip ip1 0 sin(0.9 {amplitude:.6f} {FREQUENCY:g} {start:.6g})
vin in1 0 sin(0.9 {-amplitude:.6f} {FREQUENCY:g} {start:.6g})
vipl ip0 ip1 pwl({step})
vinl in1 in0 pwl({step})
rip ip0 vinp 50
rin in0 vinn 50

* LATCH DATA IN PLACE OF THE FLASH
{data}

* LOOP FILTER AND DAC
xint1 vinp vinn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v1p v1n
+ code0 code1 code2 code3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 v2p v2n int1
xint2 v1p v1n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v2p v2n
+ code0 code1 code2 code3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2
xdac q0 q1 q2 q3 q4 q5 q6 clkd vrefp vrefn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd 0 dac
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f

.control
set num_threads=1
option klu
option gminsteps=0
save v(clkq) v(v1p) v(v1n) v(v2p) v(v2n) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3)
+ v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6)
* 1 ns steps hold v1 and v2 at the edges within 0.11% and 0.94% FS of a run at reltol 1e-4
* and 0.1 ns steps at tt, as 0.1 ns steps at the default tolerance do, at 0.55 of their CPU.
tran 1n {STOP:.6g}
let u0 = v(dp0) - v(dn0)
let u1 = v(dp1) - v(dn1)
let u2 = v(dp2) - v(dn2)
let u3 = v(dp3) - v(dn3)
let u4 = v(dp4) - v(dn4)
let u5 = v(dp5) - v(dn5)
let u6 = v(dp6) - v(dn6)
set wr_singlescale
wrdata dynamics.txt v(clkq) v(v1p) v(v1n) v(v2p) v(v2n) u0 u1 u2 u3 u4 u5 u6
.endc
.end
"""


@dataclass
class Samples:
    v1: np.ndarray  # V differential at each sampling edge after the release
    v2: np.ndarray
    edges: np.ndarray  # the clkq edges, s
    counts: np.ndarray  # the DAC's count after each edge, as the units show it


def sampling_edges(time, clock, vdd, count=CYCLES):
    """The clkq edges at which decisions 0..count-1 are taken."""
    edges = blocks.rising_edges(time, clock, 0.5 * vdd)
    first = edge_time(RELEASE_EDGE + 1) - 0.25 * TS
    edges = edges[edges > first][:count]
    if edges.size < count:
        raise ValueError(f"{edges.size} clock edges after the release, fewer than {count}")
    expected = edge_time(RELEASE_EDGE + 1 + np.arange(count))
    lag = edges - expected
    if np.any(lag < 0.0) or np.any(lag > 0.25 * TS):
        raise ValueError(f"clkq lags its source by {lag.min():.3g} to {lag.max():.3g} s")
    return edges


def read_samples(time, wave, vdd, count=CYCLES):
    """v1 and v2 at each sampling edge, and the DAC count that each decision gave."""
    edges = sampling_edges(time, wave["clkq"], vdd, count)
    if time[-1] < edges[-1] + TS - DECISION_LEAD:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last decision settles")
    v1 = np.interp(edges, time, wave["v1p"]) - np.interp(edges, time, wave["v1n"])
    v2 = np.interp(edges, time, wave["v2p"]) - np.interp(edges, time, wave["v2n"])
    reads = edges + TS - DECISION_LEAD
    counts = sum((np.interp(reads, time, wave[f"u{unit}"]) > 0.0).astype(int) for unit in range(UNITS))
    return Samples(v1, v2, edges, counts)


def clock_lag(time, wave, vdd):
    """Mean delay of the quantizer deck's clkq edges behind the clock source."""
    edges = blocks.sampling_edges(time, wave, vdd)
    lag = edges - (FIRST_EDGE + np.round((edges - FIRST_EDGE) / TS) * TS)
    if np.any(lag < 0.0) or np.any(lag > 0.25 * TS):
        raise ValueError(f"clkq lags its source by {lag.min():.3g} to {lag.max():.3g} s")
    return float(np.mean(lag))


# BLOCK PARAMETERS

def block_parameters(folder, corner):
    """The model's parameters from the dc and quant block decks, and the quantizer deck's clock lag.

    The replica's tau_rep and the detector threshold are the design's: the banks take a forced
    code, so calibration moves no figure here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    for name in ("dc", "quant"):
        cpu[name] = spicerun.run(blocks.deck(name, corner, corner.header), folder, name)
    parameters = dict(model.nominal_params())
    parameters.update(blocks.dc_parameters(folder, corner.netlist))
    time, wave = invariants.read_wrdata(folder / "quant.txt", blocks.QUANT_NAMES)
    parameters["thresholds"] = blocks.thresholds(time, wave, corner.vdd)
    parameters["delay_rise"], parameters["delay_fall"] = blocks.loop_delays(time, wave, corner.vdd)
    parameters["ts"] = blocks.TS
    # noiseless, so that the row measures the model's dynamics and not its noise
    parameters["vnoise"] = 0.0
    model.check_params(parameters)
    return parameters, clock_lag(time, wave, corner.vdd), cpu


# MODEL

def run_model(parameters, counts, code, workdir, build_dir=model.BUILD):
    """The model with its flash replaced by `counts`: v1 and v2 at each sampling edge, V."""
    model.check_params(parameters)
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0 or np.any((counts < 0) | (counts > UNITS)):
        raise ValueError("counts must be a sequence of thermometer counts 0..7")
    if not (Path(build_dir) / model.TOP).is_file():
        raise FileNotFoundError(f"{Path(build_dir) / model.TOP} is not built; run make model-build")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_file = workdir / "params.txt"
    model.write_parameter_file(parameters, parameter_file)
    output = workdir / "record.npz"
    if output.exists():
        output.unlink()
    job = workdir / "job.json"
    job.write_text(json.dumps({
        "ts": float(parameters["ts"]), "code": int(code), "counts": [int(c) for c in counts],
        "lead": LEAD_LEVEL, "amplitude": AMPLITUDE, "frequency": FREQUENCY, "output": str(output)}))

    added = str(model.ROOT / "model") not in sys.path
    if added:
        sys.path.append(str(model.ROOT / "model"))
    try:
        results = model.runner().test(
            test_module="dynamics_bench", hdl_toplevel=model.TOP, hdl_toplevel_lang="verilog",
            build_dir=Path(build_dir).resolve(), test_dir=workdir,
            plusargs=[f"+params={parameter_file}"], extra_env={"KAZRC_MODEL_JOB": str(job)},
            seed=1, log_file=workdir / "model.log")
        from cocotb_tools.check_results import get_results
        tests, failures = get_results(Path(results))
    except Exception as error:
        raise RuntimeError(f"model run failed; see {workdir / 'model.log'}") from error
    finally:
        if added:
            sys.path.remove(str(model.ROOT / "model"))
    if tests != 1 or failures or not output.is_file():
        raise RuntimeError(f"model run failed; see {workdir / 'model.log'}")
    data = np.load(output)
    if int(data["code"]) != int(code):
        raise RuntimeError(f"the model ran at code {int(data['code'])}, not {code}")
    return data["v1"], data["v2"]


# COMPARISON

def worst_difference(model_wave, transistor_wave, full_scale=FULL_SCALE):
    """Worst |model - transistors| over the sampling edges, % of full scale."""
    model_wave = np.asarray(model_wave, dtype=float)
    transistor_wave = np.asarray(transistor_wave, dtype=float)
    if model_wave.ndim != 1 or model_wave.shape != transistor_wave.shape or model_wave.size == 0:
        raise ValueError(f"the model gives {model_wave.shape} samples and the transistors "
                         f"{transistor_wave.shape}; they must match")
    if not (np.all(np.isfinite(model_wave)) and np.all(np.isfinite(transistor_wave))):
        raise ValueError("a sample is not finite")
    if not full_scale > 0.0:
        raise ValueError("full scale must be positive")
    return float(100.0 * np.max(np.abs(model_wave - transistor_wave)) / full_scale)


"""Model against transistors on three DC inputs: the whole-IP run, its codes and the sinc2 windows."""

from dataclasses import dataclass

import numpy as np

from kazrc import invariants, sinc, spicerun

TS = 12.5e-9
FIRST_EDGE = 5e-9  # first rising clock edge; edge n is at FIRST_EDGE + n*TS
RELEASE = 50e-9  # rst_n rises
FULL_SCALE = 0.5  # V differential, one DAC level
LEVELS = (-0.5, 0.0, 0.3)  # FS
SETTLE = 16  # cycles after each step before the window; the loop's slowest poles are 0.71 a cycle
RATIO = 64  # sinc2 of two 64-cycle boxcars, one output over 128 cycles
WINDOW = sinc.taps(RATIO).size  # 127 codes give one sinc2 output
SEGMENT = SETTLE + WINDOW
FIRST_CODE = 72  # the first edge after done, which rises just after edge 71
MARGIN = 4  # cycles of slack for done
STEPS = tuple(FIRST_CODE + MARGIN + SEGMENT * k for k in (1, 2))  # edges at which the input steps
LAST_EDGE = STEPS[-1] + SEGMENT
STOP = FIRST_EDGE + LAST_EDGE * TS + 2e-9  # the last decision is read off dout at LAST_EDGE
STEP_LEAD = 3e-9  # each step ends this long before its edge, away from the falling edge at -6.25 ns
STEP_RISE = 1e-9
CODE_NAMES = [f"code{k}" for k in range(4)]
DOUT_NAMES = [f"dout{k}" for k in range(7)]
NAMES = ["done"] + CODE_NAMES + DOUT_NAMES


def edge_time(edge):
    return FIRST_EDGE + edge * TS


def input_pwl(levels=LEVELS, sign=1.0):
    """PWL points of one input pin: the common level plus or minus half the differential level."""
    volts = [0.9 + sign * 0.5 * FULL_SCALE * level for level in levels]
    points = [(0.0, volts[0])]
    for edge, level in zip(STEPS, volts[1:]):
        end = edge_time(edge) - STEP_LEAD
        points += [(end - STEP_RISE, points[-1][1]), (end, level)]
    return " ".join(f"{time:.6g} {volt:.6f}" for time, volt in points)


def deck(corner):
    """The whole IP calibrating once, then converting the three DC inputs in turn."""
    cells = "\n".join(spicerun.upper_level(name) for name in ("int2", "quantizer", "dac", "caldet", "kazrc"))
    saves = " ".join(f"v({name})" for name in NAMES)
    return f"""kazrc agreement: whole IP on three DC inputs after one calibration
.include {corner.header}
.include {corner.netlist}
{cells}

* CLOCK, 80 PS EDGES, 50 OHM SOURCE
vclk clkgen 0 pulse(0 {{vdd}} 4.96n 80p 80p 6.17n 12.5n)
rclk clkgen clk 50

* SUPPLY AND REFERENCES
vsup vdd 0 {{vdd}}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10

* RESET, RELEASED AT 50 NS
vrst rst0 0 pwl(0 0 50n 0 50.1n {{vdd}})
rrst rst0 rst_n 50

* DC INPUTS, STEPPED, 50 OHM PER SIDE
vip ip0 0 pwl({input_pwl(sign=1.0)})
vin in0 0 pwl({input_pwl(sign=-1.0)})
rip ip0 vinp 50
rin in0 vinn 50

xdut vinp vinn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ code0 code1 code2 code3 done vdd 0 kazrc

.control
set num_threads=1
option klu

* SIMULATOR SETTINGS
* The tran bench's, held against a run at reltol 1e-4 by make tolerance.
set xtrtol=7
option gminsteps=0

save {saves}
tran 1n {STOP:.6g}
set wr_singlescale
wrdata agree.txt {saves}
.endc
.end
"""


@dataclass
class Conversion:
    code: int  # capacitor code found
    first_edge: int  # the first edge after done, where codes[0] was decided
    codes: np.ndarray  # thermometer count decided at every edge from first_edge
    starts: tuple  # index into codes where each input begins


def read_conversion(time, wave, vdd):
    """The decision of every edge after done, and where each input begins among them.

    The DAC and dout take an edge's decision at the falling edge after it, so each is read
    off dout at the next rising edge.
    """
    half = 0.5 * vdd
    done = invariants.first_crossing(time, wave["done"], half, after=RELEASE)
    if done is None:
        raise ValueError("done never rose")
    first = int(np.ceil((done - FIRST_EDGE) / TS))
    if first > FIRST_CODE + MARGIN:
        raise ValueError(f"done rose after edge {first - 1}, later than the schedule allows")
    if time[-1] < edge_time(LAST_EDGE) - 1e-12:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before edge {LAST_EDGE}")
    code = invariants.word(time, [wave[name] for name in CODE_NAMES], vdd, done + 2e-9)
    edges = edge_time(np.arange(first + 1, LAST_EDGE + 1))
    codes = sum((np.interp(edges, time, wave[name]) > half).astype(int) for name in DOUT_NAMES)
    starts = (0,) + tuple(step - first for step in STEPS)
    return Conversion(code, first, codes, starts)


def segments(conversion, levels=LEVELS):
    """The model's input: each DC level for as many cycles as the transistors had it."""
    bounds = list(conversion.starts) + [conversion.codes.size]
    return [{"cycles": int(bounds[k + 1] - bounds[k]), "dc": FULL_SCALE * level}
            for k, level in enumerate(levels)]


def window_values(codes, starts, settle=SETTLE):
    """sinc2 output (FS) of the window that follows each input's settling."""
    codes = np.asarray(codes)
    values = []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else codes.size
        first = start + settle
        if first + WINDOW > end:
            raise ValueError(f"input {k} holds {end - start} codes, fewer than {settle} + {WINDOW}")
        values.append(float(sinc.decimate(codes[first:first + WINDOW], RATIO)[0]))
    return values


def error_pct_fs(model_values, transistor_values):
    """Worst |model - transistors| over the inputs, in % of full scale (FS is 1 in sinc2 units)."""
    model_values = np.asarray(model_values, dtype=float)
    transistor_values = np.asarray(transistor_values, dtype=float)
    if model_values.shape != transistor_values.shape or model_values.size == 0:
        raise ValueError("the model and the transistors must give one value per input")
    if not (np.all(np.isfinite(model_values)) and np.all(np.isfinite(transistor_values))):
        raise ValueError("a window value is not finite")
    return float(100.0 * np.max(np.abs(model_values - transistor_values)))

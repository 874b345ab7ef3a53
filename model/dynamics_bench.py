import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

RESET_CYCLES = 4
MAX_CAL_CYCLES = 256


@cocotb.test()
async def open_loop(dut):
    job = json.loads(Path(os.environ["KAZRC_MODEL_JOB"]).read_text())
    counts = [int(count) for count in job["counts"]]

    # RESET
    dut.rst_n.value = 0
    dut.force_code.value = 1
    dut.forced_code.value = int(job["code"])
    dut.open_loop.value = 1
    dut.forced_count.value = 0
    dut.segment.value = 0
    dut.vin_dc.value = 0.0
    dut.vin_amplitude.value = 0.0
    dut.vin_frequency.value = 0.0
    dut.jitter_dt.value = 0.0
    dut.noise_unit.value = 0.0
    period_ps = round(job["ts"] * 1e12)
    cocotb.start_soon(Clock(dut.clk, period_ps, unit="ps").start())
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # RELEASE
    # The resets open at the edge where done rises, with the input at the lead level through
    # that cycle. The tone starts from zero phase at the next edge, where the first decision
    # is taken, as in the transistor deck.
    cycles = 0
    while True:
        await RisingEdge(dut.clk)
        cycles += 1
        await ReadOnly()
        if int(dut.done.value):
            break
        if cycles >= MAX_CAL_CYCLES:
            raise AssertionError(f"done did not rise within {MAX_CAL_CYCLES} cycles")
    await FallingEdge(dut.clk)
    dut.vin_dc.value = float(job["lead"])
    dut.segment.value = 1

    # DECISIONS
    # Decision k is set before edge k; v1 and v2 sampled at that edge are read at the falling
    # edge after it.
    v1 = np.zeros(len(counts))
    v2 = np.zeros(len(counts))
    for k, count in enumerate(counts):
        dut.forced_count.value = count
        await FallingEdge(dut.clk)
        if k == 0:
            dut.vin_dc.value = 0.0
            dut.vin_amplitude.value = float(job["amplitude"])
            dut.vin_frequency.value = float(job["frequency"])
            dut.segment.value = 2
        if bin(int(dut.dout.value)).count("1") != count:
            raise AssertionError(f"decision {k} gave dout {int(dut.dout.value):07b}, not {count} ones")
        v1[k] = float(dut.v1_sample.value)
        v2[k] = float(dut.v2_sample.value)

    np.savez(job["output"], v1=v1, v2=v2, code=int(dut.code.value))

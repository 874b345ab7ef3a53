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
async def convert(dut):
    job = json.loads(Path(os.environ["KAZRC_MODEL_JOB"]).read_text())
    segments = job["segments"]
    jitter = np.asarray(job["jitter_dt"], dtype=float)
    noise = np.asarray(job["noise_unit"], dtype=float)
    total = sum(int(segment["cycles"]) for segment in segments)
    if jitter.size != total or noise.size != total:
        raise ValueError(f"{jitter.size} jitter and {noise.size} noise values for {total} cycles")

    # RESET
    dut.rst_n.value = 0
    dut.force_code.value = 0 if job["code"] is None else 1
    dut.forced_code.value = 0 if job["code"] is None else int(job["code"])
    dut.segment.value = 0
    dut.vin_dc.value = 0.0
    dut.vin_amplitude.value = 0.0
    dut.vin_frequency.value = 0.0
    dut.jitter_dt.value = 0.0
    dut.noise_unit.value = 0.0
    dut.open_loop.value = 0
    period_ps = round(job["ts"] * 1e12)
    cocotb.start_soon(Clock(dut.clk, period_ps, unit="ps").start())
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # CALIBRATION
    cal_cycles = 0
    while True:
        await RisingEdge(dut.clk)
        cal_cycles += 1
        await ReadOnly()
        if int(dut.done.value):
            break
        if cal_cycles >= MAX_CAL_CYCLES:
            raise AssertionError(f"done did not rise within {MAX_CAL_CYCLES} cycles")
    code = int(dut.code.value)

    # CONVERSION
    # Inputs written after an edge take effect from that edge; the model reads them at the
    # next one. Decision n is taken on the (n+1)-th rising edge after done and read at the
    # falling edge after it. noise[n], written at the n-th falling edge, holds over the cycle
    # that ends at the next rising edge.
    starts = np.cumsum([0] + [int(segment["cycles"]) for segment in segments])
    codes = np.zeros(total, dtype=np.int64)
    v2 = np.zeros(total)
    for cycle in range(total + 1):
        await FallingEdge(dut.clk)
        if cycle >= 1:
            codes[cycle - 1] = bin(int(dut.dout.value)).count("1")
            v2[cycle - 1] = float(dut.v2_sample.value)
            dut.jitter_dt.value = float(jitter[cycle - 1])
        if cycle < total:
            dut.noise_unit.value = float(noise[cycle])
        if cycle < total and cycle in starts:
            index = int(np.searchsorted(starts, cycle))
            segment = segments[index]
            if "sine" in segment:
                amplitude, frequency = segment["sine"]
                dut.vin_dc.value = 0.0
                dut.vin_amplitude.value = float(amplitude)
                dut.vin_frequency.value = float(frequency)
            else:
                dut.vin_dc.value = float(segment["dc"])
                dut.vin_amplitude.value = 0.0
                dut.vin_frequency.value = 0.0
            dut.segment.value = index + 1
        if int(dut.code.value) != code:
            raise AssertionError(f"code moved from {code} to {int(dut.code.value)} after done")

    np.savez(job["output"], codes=codes, v2=v2, code=code, cal_cycles=cal_cycles)

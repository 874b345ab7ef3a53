#!/usr/bin/env python3
"""Dynamic-range bench: the block decks give the model its parameters at signoff's corner, and
the model converts a tone near 1.9 MHz at each level from -80 to 0 dBFS with 5 ps of rms jitter
and the circuit's input-referred noise."""

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import blocks, dynamic_range, model  # noqa: E402

RECORD = 32768  # decisions analysed at each level, after model.SETTLE
JITTER_SEED = 4405  # dT sequence, the same at every level
NOISE_SEED = 4505  # input noise, the same at every level


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/dynamic_range")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = blocks.measure(workdir / "blocks")
    deck_cpu = params.pop("cpu_s")
    model.check_params(params)
    (workdir / "params.json").write_text(json.dumps(params, indent=1, default=float))

    results, frequency, tone_bin = dynamic_range.sweep(params, RECORD, 5e-12, JITTER_SEED,
                                                       NOISE_SEED, workdir)
    codes = {record.code for _, record, _ in results}
    if len(codes) != 1:
        raise RuntimeError(f"the calibrations found codes {sorted(codes)}")
    levels = [dbfs for dbfs, _, _ in results]
    sndr = [result.sndr_db for _, _, result in results]
    found = dynamic_range.dynamic_range(levels, sndr)

    print(f"code = {codes.pop()}")
    print(f"vnoise_nv = {params['vnoise'] * 1e9:.2f}")
    print(f"record_cycles = {RECORD}")
    print(f"tone_bin = {tone_bin}")
    print(f"tone_hz = {frequency:.1f}")
    for dbfs, value in zip(levels, sndr):
        print(f"sndr_{'m' if dbfs < 0 else ''}{abs(dbfs):g}dbfs_db = {value:.2f}")
    print(f"peak_sndr_db = {found.peak_sndr_db:.2f}")
    print(f"peak_dbfs = {found.peak_dbfs:g}")
    print(f"zero_sndr_dbfs = {found.zero_dbfs:.2f}")
    print(f"dynamic_range_db = {found.range_db:.2f}")
    print(f"model_cpu_s = {sum(record.cpu_seconds for _, record, _ in results):.2f}")
    print(f"deck_cpu_s = {sum(deck_cpu.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failure must give a non-zero exit
        print(f"dynamic-range bench failed: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Agreement bench: the whole IP on transistors and the model on three DC inputs, sinc2 over 128 cycles."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import agree, blocks, invariants, spicerun  # noqa: E402

NOISE_SEED = 5105  # the model's input noise; the transient carries none


def model_values(parameters, conversion, folder):
    from kazrc import model

    # the model drives its input through the bench's 50 ohm itself, as the deck does
    record = model.run(parameters, agree.segments(conversion), jitter_rms=0.0, seed=1,
                       workdir=folder / "model", code=conversion.code, noise_seed=NOISE_SEED)
    codes = getattr(record, "codes", None)
    if codes is None or len(codes) < conversion.codes.size:
        raise RuntimeError(f"the model returned {0 if codes is None else len(codes)} codes, "
                           f"fewer than the {conversion.codes.size} of the transistors")
    if int(record.code) != conversion.code:
        raise RuntimeError(f"the model ran at code {record.code}, not at the transistors' {conversion.code}")
    return agree.window_values(codes[:conversion.codes.size], conversion.starts)


def main():
    corner = spicerun.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # TRANSISTORS
    tran_cpu = spicerun.run(agree.deck(corner), folder, "agree")
    time, wave = invariants.read_wrdata(folder / "agree.txt", agree.NAMES)
    conversion = agree.read_conversion(time, wave, corner.vdd)
    transistors = agree.window_values(conversion.codes, conversion.starts)

    # MODEL AT THE SAME CORNER AND CODE
    parameters = blocks.measure(folder / "blocks", corner=corner)
    blocks_cpu = parameters.pop("cpu_s")
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    model = model_values(parameters, conversion, folder)
    error = agree.error_pct_fs(model, transistors)

    print(f"error_pct_fs = {error:.4f}")
    for level, mine, theirs in zip(agree.LEVELS, model, transistors):
        name = f"{level:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
        print(f"transistors_fs_{name} = {theirs:.6f}")
        print(f"model_fs_{name} = {mine:.6f}")
    print(f"code = {conversion.code}")
    print(f"first_code_edge = {conversion.first_edge}")
    print(f"tran_cpu_min = {tran_cpu / 60:.2f}")
    print(f"blocks_cpu_s = {sum(blocks_cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a check that cannot run must fail the row
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)

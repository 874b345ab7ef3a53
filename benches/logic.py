#!/usr/bin/env python3
"""Logic bench or reset test of calsar under Icarus, in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import logic  # noqa: E402


def main(kind):
    if kind not in logic.BENCHES:
        print(f"usage: logic.py {'|'.join(logic.BENCHES)}")
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "logic")) / kind
    figures, reports = logic.run(kind, folder)
    for line in reports:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
    except Exception as error:  # any failure must give a non-zero exit
        print(f"{' '.join(sys.argv[1:]) or 'logic'} bench failed: {error}")
        sys.exit(1)

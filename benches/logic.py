#!/usr/bin/env python3
"""Logic bench or reset test of calsar under Icarus, in the run folder, on the RTL or on a routed netlist."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import logic  # noqa: E402


def main(kind, netlist=None):
    if kind not in logic.BENCHES:
        print(f"usage: logic.py {'|'.join(logic.BENCHES)} [routed netlist]")
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "logic")) / kind
    if netlist:
        for line in logic.gate_report(kind, folder.with_name(f"{kind}_gates"), Path(netlist)):
            print(line)
        return 0
    figures, reports = logic.run(kind, folder)
    for line in reports:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*(sys.argv[1:3] or [""])))
    except Exception as error:  # any failure must give a non-zero exit
        print(f"{' '.join(sys.argv[1:]) or 'logic'} bench failed: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Flying-adder part benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = {
    "fa_tree.sp": ("tree_rise_ps", "tree_fall_ps", "gate_rise_ps"),
    "fa_adder.sp": ("adder_delay_ps", "ripple_ps"),
}


def deck_text(name, header, cells):
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include build/header_tt.spice", f".include {header}")
    text = text.replace(".include build/xschem/letfa_tgmux2.spice",
                        "\n".join(f".include {cell}" for cell in cells))
    return text.replace(".include spice/", f".include {ROOT}/spice/")


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    header = os.environ.get("LETFA_HEADER", str(ROOT / f"build/header_{corner}.spice"))
    cells = os.environ.get("LETFA_CELLS", str(ROOT / "build/xschem/letfa_tgmux2.spice")).split()
    work = Path(os.environ.get("LETFA_WORK", ROOT / f"build/fa/parts_{corner}")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    status = 0
    for name, figures in DECKS.items():
        print(f"running {name} at {corner}")
        deck = work / name
        deck.write_text(deck_text(name, header, cells))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
        log = result.stdout + result.stderr
        (work / (name + ".log")).write_text(log)
        if result.returncode != 0 or re.search(r"error|aborted", log, re.I):
            print(f"{name} failed, see {work / (name + '.log')}")
            status = 1
            continue
        for figure in figures:
            match = re.search(rf"^{figure}\s*=\s*(\S+)", log, re.M)
            if not match:
                print(f"{name} printed no {figure}")
                status = 1
                continue
            print(f"{figure} = {float(match.group(1)):.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Corner headers"""
import os
import sys

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "slow": ("ss", 1.71, 125, "high"),
    "fast": ("ff", 1.89, -40, "low"),
}


def header(corner, fet_models="continuous/models_fet.spice"):
    process, vdd, temp, rescap = CORNERS[corner]
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    rc = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}[rescap]
    fet = {"tt": "tt", "ss": "ss", "ff": "ff"}[process]
    res = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{res}.spice", "continuous/models_global.spice",
                fet_models, "continuous/models_bjt.spice",
                "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                "continuous/models_capacitors.spice", f"corners/{process}.spice",
                f"corners/{process}/specialized_cells.spice", f"rescap/{rc}.spice",
                f"rescap/{rc}__lin.spice"]
    for name in includes:
        path = os.path.join(combined, name) if not os.path.isabs(name) else name
        if not os.path.exists(path):
            sys.exit(f"make_header: missing {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# write each corner on the shared cards, and on the kit's for comparison
if __name__ == "__main__":
    out = sys.argv[1]
    shared = os.path.abspath(os.path.join(out, "cards", "models_fet_shared.spice"))
    os.makedirs(out, exist_ok=True)
    for corner in CORNERS:
        for name, models in ((f"header_{corner}.spice", shared), (f"header_{corner}_kit.spice", None)):
            with open(os.path.join(out, name), "w") as handle:
                handle.write(header(corner, models) if models else header(corner))
            print(f"wrote {out}/{name}")

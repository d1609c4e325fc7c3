"""Start sequence of the d_cosim library in ngspice"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from letfa.cosim import INPUTS, OUTPUTS  # noqa: E402

PRESET = 485
TAPS = 182


def levels():
    """Static input levels: preset start, cfg word and N, and the code of ring position 32 taps."""
    values = {"start": 1, "preset_lock": 1, "code0": 1}
    values.update({f"cfg_word{i}": (PRESET >> i) & 1 for i in range(11)})
    values.update({f"cfg_n{i}": (TAPS >> i) & 1 for i in range(9)})
    return values


def deck(library, output):
    static = levels()
    lines = ["* loop logic d_cosim start sequence",
             ".options method=trap",
             "vref ref_src 0 pulse(0 1.8 5n 40p 40p 4.96n 10n)",
             "vrst rst_src 0 pulse(0 1.8 22n 40p 40p 1u 2u)",
             "vclk clk_src 0 pulse(0 1.8 90n 40p 40p 1.6n 3.3n)",
             "vhigh high 0 1.8", "vlow low 0 0",
             ".model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12",
             ".model dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 "
             "t_rise=40e-12 t_fall=40e-12",
             "aref [ref_src rst_src clk_src] [d_ref_int d_rst_n d_clk_core] adc"]
    for name in INPUTS:
        if name in ("ref_int", "rst_n", "clk_core"):
            continue
        source = "high" if static.get(name, 0) else "low"
        lines.append(f"a_{name} [{source}] [d_{name}] adc")
    lines.append("adut [" + " ".join(f"d_{n}" for n in INPUTS) + "] ["
                 + " ".join(f"d_{n}" for n in OUTPUTS) + "] ctrl")
    lines.append(f'.model ctrl d_cosim simulation="{library}" delay=1e-12')
    watched = ["run", "ldclk", "pd", "enhanced_on"] + [f"incb{i}" for i in range(12)]
    lines.append("aout [" + " ".join(f"d_{n}" for n in watched) + "] ["
                 + " ".join(f"v_{n}" for n in watched) + "] dac")
    lines += [".control", "set num_threads=1", "tran 10p 160n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} " + " ".join(f"v(v_{n})" for n in watched), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: garbled table")
    return {name: data[:, i] for i, name in enumerate(names)}


def level_at(table, name, time):
    return int(np.interp(time, table["time"], table[f"v(v_{name})"]) > 0.9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", required=True)
    parser.add_argument("--directory", required=True)
    args = parser.parse_args()
    library = os.path.abspath(args.library)
    if not os.path.isfile(library):
        print(f"FAIL no library {library}")
        return 1
    deck_path = os.path.join(args.directory, "cosim_smoke.sp")
    table_path = os.path.join(args.directory, "cosim_smoke.txt")
    with open(deck_path, "w") as handle:
        handle.write(deck(library, table_path))

    print("running ngspice on the d_cosim start sequence")
    result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or not os.path.isfile(table_path):
        print(result.stdout[-2000:], result.stderr[-2000:])
        print("FAIL ngspice run")
        return 1
    table = read(table_path)

    # Reset is released at 22 ns and start is seen at 35 ns. The ring is released at 50 ns, the
    # TDC samples at 55 ns, ldclk pulses at 65 and 75 ns, and run rises at 80 ns. The preset
    # start turns the rule and drift integrator on at the first clk_core rise, at 90 ns.
    expected = {
        ("pd", 40.0): 1, ("pd", 52.0): 0, ("ldclk", 62.0): 0, ("ldclk", 67.0): 1,
        ("ldclk", 72.0): 0, ("ldclk", 77.0): 1, ("ldclk", 82.0): 0, ("run", 77.0): 0,
        ("run", 82.0): 1, ("ldclk", 87.0): 0, ("enhanced_on", 82.0): 0,
        ("enhanced_on", 89.0): 0, ("enhanced_on", 91.0): 1, ("enhanced_on", 100.0): 1,
    }
    errors = 0
    for (name, time), value in expected.items():
        actual = level_at(table, name, time * 1e-9)
        if actual != value:
            errors += 1
            print(f"FAIL {name} is {actual} at {time} ns, expected {value}")

    # first target: position 32 taps, plus 3*182 taps and a lead of CN, in sixteenths
    target = (16 * (32 + 3 * TAPS) + PRESET) % 4096
    for time, value in ((50.0, 0), (67.0, target), (77.0, 2 * PRESET)):
        word = sum(level_at(table, f"incb{i}", time * 1e-9) << i for i in range(12))
        if word != value:
            errors += 1
            print(f"FAIL inc_b is {word} at {time} ns, expected {value}")
    print(f"d_cosim start sequence checked with {errors} errors")
    if errors:
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Loop logic bench: closed loop around behavioural blocks, and the reset test"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/letfa_logic.sv", "rtl/letfa_sequencer.sv", "rtl/letfa_loop.sv",
       "rtl/letfa_registers.sv", "rtl/letfa_quarter.sv", "rtl/letfa_tdc_decode.sv"]

# case and ring taps per reference cycle
CASES = [
    ("cold_tt", 177.305), ("cold_slow", 117.21), ("cold_fast", 294.37),
    ("cold_n100", 100.2), ("cold_n340", 339.8), ("near_three", 180.012),
    ("near_three_tt", 180.004), ("near_three_slow", 117.005), ("near_three_fast", 294.008),
    ("preset_tt", 177.305), ("preset_fast", 294.37), ("preset_outside", 177.305),
    ("step", 177.305), ("step_n340", 339.8), ("drift", 177.305), ("drift_fast", 294.37), ("wavefronts", 177.305), ("reset", 177.305),
    ("registers", 177.305), ("n_low", 95.3), ("n_high", 352.6),
    ("reference_high", 117.21 / 1.3), ("reference_low", 294.37 / 0.7),
    ("wavefronts_stuck", 177.305), ("ring_stopped", 177.305),
]


def figure(text, name):
    """The last value printed as 'name = N'; None when there is none."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, flags=re.MULTILINE)
    return int(values[-1]) if values else None


def compile_bench(folder, top, bench):
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
    command += [str(ROOT / name) for name in RTL] + [str(ROOT / bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        raise RuntimeError(f"iverilog failed on {bench}")
    return binary


def compile_verilator(folder, top, bench):
    objects = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-WIDTHEXPAND",
               "-Wno-WIDTHTRUNC", "-Wno-ZERODLY", "--Mdir", str(objects), "--top-module", top]
    command += [str(ROOT / name) for name in RTL] + [str(ROOT / bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    binary = objects / f"V{top}"
    if result.returncode != 0 or not binary.is_file():
        print(result.stderr[-2000:])
        raise RuntimeError(f"verilator failed on {bench}")
    return binary


def simulate(command, arguments, log):
    result = subprocess.run(command + arguments, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/logic/bench")
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args()
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)

    print("compile the closed-loop bench and the reset test with Icarus", flush=True)
    try:
        icarus = compile_bench(folder, "letfa_logic_tb", "tests/rtl/letfa_logic_tb.sv")
        reset = compile_bench(folder, "letfa_logic_reset_tb", "tests/rtl/letfa_logic_reset_tb.sv")
        print("compile the closed-loop bench with Verilator", flush=True)
        verilator = compile_verilator(folder, "letfa_logic_tb", "tests/rtl/letfa_logic_tb.sv")
    except RuntimeError as error:
        print(f"FAIL {error}")
        return 1

    failures = 0
    missing = []
    simulators = (("icarus", ["vvp", "-n", str(icarus)]), ("verilator", [str(verilator)]))
    for simulator, command in simulators:
        for name, taps in CASES:
            if args.case and name not in args.case:
                continue
            log = folder / f"{simulator}_{name}.log"
            output = simulate(command, [f"+case={name}", f"+taps={taps:.4f}"], log)
            count = figure(output, "failures")
            if count is None:
                missing.append(f"{name} under {simulator}")
                print(f"case {name} under {simulator}: no verdict, see {log}", flush=True)
                continue
            for line in output.splitlines():
                if line.startswith("FAIL") or line.startswith(f"{name}:"):
                    print(f"  {line}")
            print(f"case {name} at N = {taps:.3f} under {simulator}: {count} failed checks",
                  flush=True)
            failures += count

    print("reset test under Icarus", flush=True)
    output = simulate(["vvp", "-n", str(reset)], [], folder / "reset.log")
    unknowns = figure(output, "reset_unknowns")
    wrong = figure(output, "reset_errors")
    if unknowns is None or wrong is None:
        missing.append("reset test")
    else:
        print(f"reset test: {unknowns} unknown outputs, {wrong} wrong values", flush=True)
        failures += wrong

    if missing:
        print(f"FAIL no verdict from {', '.join(missing)}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

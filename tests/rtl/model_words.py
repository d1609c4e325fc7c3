"""Applied words of the bit-true model for the logic bench"""

import argparse
import sys

from letfa import model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--taps", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--preset", type=int, required=True)
    parser.add_argument("--cfg-n", type=int, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--step", type=float, default=0.0)
    parser.add_argument("--step-cycle", type=int, default=None)
    parser.add_argument("--enhanced", action="store_true", help="the product's mode")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # run a few spare cycles past the checked periods
    cycles = args.periods // 3 + 8
    ring = model.ring_cycles(args.taps, cycles, step=args.step, step_cycle=args.step_cycle)
    loop = model.Loop(ring, args.preset, args.cfg_n, args.start, args.delay,
                      enhanced=args.enhanced)
    run = loop.run(args.periods)
    if run.word.size < args.periods:
        print(f"model gave {run.word.size} periods, need {args.periods}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        for word in run.word[:args.periods]:
            handle.write(f"{int(word):03x}\n")
    lock = model.lock_cycle(run)
    state = "no lock in the run" if lock is None else f"lock from cycle {lock}"
    if args.enhanced:
        state += f", word rule on for {int(run.rule_on.sum())} of {run.rule_on.size} samples"
    print(f"model words written for taps {args.taps}: {state}, "
          f"final phase {run.phase[-1]:+.4f} taps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

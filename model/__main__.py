"""Model command line"""

import argparse
import json
import math
import sys
from pathlib import Path

from .circuit import ModelError
from .inputs import load_modes, load_parameters
from .predict import DEFAULT_DROOPS, DEFAULT_STEPS, MONTE_CARLO_SAMPLES, SEED, predict

DIGITS = {"dc_gain_v_per_v": 5, "threshold_sigma_mv": 3, "ov_threshold_sigma_mv": 3}


def time_list(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text!r}") from None
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise argparse.ArgumentTypeError(f"edge times must be non-negative numbers: {text!r}")
    return values


def formatted(name, value):
    if name in DIGITS:
        return f"{value:.{DIGITS[name]}f}"
    if name.endswith("_db"):
        return f"{value:.2f}"
    if name.endswith("_v"):
        return f"{value:.5f}"
    if name.endswith("_us"):
        return f"{value:.4f}"
    return f"{value:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Sampled-data model of the monitor.")
    parser.add_argument("--design", required=True, help="synthesis JSON (build/design/biquad.json), every mode")
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--droops", type=time_list, default=list(DEFAULT_DROOPS),
                        help="start times of the droop edges in seconds, comma separated")
    parser.add_argument("--ov-steps", type=time_list, default=list(DEFAULT_STEPS),
                        help="start times of the overvoltage steps (1.20 to 1.37 V) in seconds, comma separated")
    parser.add_argument("--samples", type=int, default=MONTE_CARLO_SAMPLES, help="Monte Carlo samples")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--json", default=None, help="write the figures and the frequency response here")
    parser.add_argument("--partial", action="store_true",
                        help="leave out latency, threshold, noise or overvoltage figures where they are undefined, "
                             "and say why")
    args = parser.parse_args(argv)

    def progress(text):
        print(f"model: {text}", file=sys.stderr, flush=True)

    try:
        designs = load_modes(args.design)
        params = load_parameters(args.params)
        progress(f"corner {params['corner']}, modes " + ", ".join(
            f"{design.mode} ({len(design.capacitors)} capacitors)" for design in designs))
        skipped = {}
        if args.partial:
            figures, response, skipped = predict(designs, params, args.droops, args.samples, args.seed, progress,
                                                 partial=True, steps=args.ov_steps)
        else:
            figures, response = predict(designs, params, args.droops, args.samples, args.seed, progress,
                                        steps=args.ov_steps)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: error: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {formatted(name, value)}")
    for name, reason in skipped.items():
        print(f"model: {name} left out: {reason}")
    if args.json:
        record = {"corner": params["corner"], "design": args.design, "params": args.params,
                  "modes": [design.mode for design in designs],
                  "droops_s": args.droops, "ov_steps_s": args.ov_steps, "samples": args.samples, "seed": args.seed,
                  "figures": figures, "skipped": skipped, "response": response}
        Path(args.json).write_text(json.dumps(record, indent=2) + "\n")
        progress(f"wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# model_cases.py           residual echo of held and refitted replica codes
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from winbidi import model  # noqa: E402

PHASES = (-0.5, -0.25, 0.0, 0.25)


def swing(params):
    """Settled far step at the slicer input, from all zeros to all ones."""
    return abs(float(params["steps"]["far_rise"][-1]))


def rows(reference, others):
    """Per case and phase: codes fitted on the reference, the residual they leave, and a refit's."""
    found = []
    for name, params in others.items():
        for phase in PHASES:
            held = model.fit_codes(reference, phase, reference["unit_interval_s"])
            refit = model.fit_codes(params, phase, params["unit_interval_s"])
            found.append(dict(case=name, phase=phase, swing=swing(params),
                              held=model.residual_peak(params, held, phase),
                              refit=model.residual_peak(params, refit, phase), codes=refit))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual echo of the replica codes of one "
                                     "parameter file held on others, against a refit.")
    parser.add_argument("reference", type=pathlib.Path, help="parameters the held codes come from")
    parser.add_argument("cases", nargs="+", help="NAME=PARAMETERS.json")
    args = parser.parse_args(argv)
    reference = model.load_parameters(args.reference)
    others = {}
    for case in args.cases:
        name, _, path = case.partition("=")
        if not path:
            parser.error(f"{case}: give NAME=PARAMETERS.json")
        others[name] = model.load_parameters(path)
    print("| Case | Phase (UI) | Far step (mV) | Held codes (mV) | Refit (mV) | Refit codes |")
    print("|---|---|---|---|---|---|")
    for row in rows(reference, others):
        codes = " ".join(f"{tap} {row['codes'][tap]}" for tap in model.TAPS)
        print(f"| {row['case']} | {row['phase']:+.2f} | {1e3 * row['swing']:.0f} | "
              f"{1e3 * row['held']:.1f} | {1e3 * row['refit']:.1f} | {codes} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"model_cases: {error}", file=sys.stderr)
        sys.exit(1)

"""Size the loop filter and print the loop figures over the Kvco and Icp R1 spread."""

import argparse
import sys

import numpy as np

from model.loop import Filter, Loop, bandwidth_3db, crossover, phase_margin, size_filter

KVCO_SPREAD = 0.12
ICP_R1_SPREAD = 0.08


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.design", description=__doc__)
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain (Hz/V)")
    parser.add_argument("--icp", type=float, default=125e-6, help="pump current (A)")
    parser.add_argument("--n", type=float, default=32, help="feedback division ratio")
    parser.add_argument("--f-ref", type=float, default=200e6, help="reference frequency (Hz)")
    parser.add_argument("--fc", type=float, default=1.9e6, help="target crossover (Hz)")
    parser.add_argument("--zero-ratio", type=float, default=4.0, help="crossover over the zero frequency")
    parser.add_argument("--c2-ratio", type=float, default=25.0, help="C1 over C2")
    parser.add_argument("--pole3-ratio", type=float, default=12.0, help="third pole over the crossover")
    parser.add_argument("--c3-ratio", type=float, default=4.0, help="C2 over C3")
    parser.add_argument("--r1", type=float, help="evaluate this R1 (ohm) instead of sizing, with --c1")
    parser.add_argument("--c1", type=float, help="evaluate this C1 (F) instead of sizing, with --r1")
    parser.add_argument("--c2", type=float, help="C2 (F) with --r1 and --c1, else C1 over the C2 ratio")
    parser.add_argument("--r3", type=float, help="R3 (ohm) with --r1, --c1 and --c3, else from the pole ratio")
    parser.add_argument("--c3", type=float, help="C3 (F) with --r1, --c1 and --r3, else C2 over the C3 ratio")
    return parser.parse_args(argv)


def given_filter(options):
    # values not given follow the same ratios as in sizing
    c2 = options.c2 if options.c2 is not None else options.c1 / options.c2_ratio
    c3 = options.c3 if options.c3 is not None else c2 / options.c3_ratio
    r3 = options.r3 if options.r3 is not None else 1 / (2 * np.pi * options.pole3_ratio * options.fc * c3)
    return Filter(r1=options.r1, c1=options.c1, c2=c2, r3=r3, c3=c3)


def main(argv=None):
    options = arguments(argv)
    if (options.r1 is None) != (options.c1 is None):
        raise SystemExit("--r1 and --c1 must be given together")
    if options.r1 is None and any(value is not None for value in (options.c2, options.r3, options.c3)):
        raise SystemExit("--c2, --r3 and --c3 need --r1 and --c1")
    if (options.r3 is None) != (options.c3 is None):
        raise SystemExit("--r3 and --c3 must be given together")
    if options.r1 is None:
        values = size_filter(options.kvco, options.icp, options.n, options.f_ref, options.fc,
                             options.zero_ratio, options.c2_ratio, options.pole3_ratio, options.c3_ratio)
        print(f"filter sized for a crossover of {options.fc / 1e6:.3f} MHz")
    else:
        values = given_filter(options)
        print("filter as given")

    print("| element | value |")
    print("|---|---|")
    print(f"| R1 | {values.r1 / 1e3:.3f} kohm |")
    print(f"| C1 | {values.c1 * 1e12:.3f} pF |")
    print(f"| C2 | {values.c2 * 1e12:.4f} pF |")
    print(f"| R3 | {values.r3 / 1e3:.3f} kohm |")
    print(f"| C3 | {values.c3 * 1e12:.4f} pF |")
    print()

    nominal = Loop(icp=options.icp, kvco=options.kvco, n=options.n, f_ref=options.f_ref, **values._asdict())
    cases = [
        ("nominal", 1.0, 1.0),
        (f"Kvco -{KVCO_SPREAD:.0%}", 1 - KVCO_SPREAD, 1.0),
        (f"Kvco +{KVCO_SPREAD:.0%}", 1 + KVCO_SPREAD, 1.0),
        (f"Icp R1 -{ICP_R1_SPREAD:.0%}", 1.0, 1 - ICP_R1_SPREAD),
        (f"Icp R1 +{ICP_R1_SPREAD:.0%}", 1.0, 1 + ICP_R1_SPREAD),
    ]
    print("| case | crossover (MHz) | phase margin (deg) | bandwidth (MHz) |")
    print("|---|---|---|---|")
    for name, kvco_scale, icp_scale in cases:
        # the Icp R1 product is moved through Icp so that the zero stays put
        loop = Loop(icp=nominal.icp * icp_scale, kvco=nominal.kvco * kvco_scale, n=nominal.n,
                    f_ref=nominal.f_ref, **values._asdict())
        print(f"| {name} | {crossover(loop) / 1e6:.3f} | {phase_margin(loop):.2f} | "
              f"{bandwidth_3db(loop) / 1e6:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

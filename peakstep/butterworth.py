"""Third-order Butterworth placement of the nested Miller loop.

The class-AB path mf2 and the class-A ea2 drive the same node, so the second stage enters as
gm2e = gm2 + gmf2. beta is the feedback factor at crossover.
"""

import argparse
import math

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def placement(gm1, gm2, gmf2, gm3, cload, beta):
    """GBW (rad/s), C1 and C2 (F) for the given transconductances (S) and load (F)."""
    if min(gm1, gm2, gmf2, gm3, cload, beta) <= 0:
        raise ValueError("every transconductance, the load and beta must be positive")
    gm2e = gm2 + gmf2
    if gm3 <= gm2e:
        raise ValueError(f"gm3 {gm3:.3g} S must exceed gm2 + gmf2 = {gm2e:.3g} S")
    gbw = (gm3 - gm2e) / (4 * cload)
    c2 = gm2e * gm3 / (2 * gbw * (gm3 - gm2e))
    c1 = beta * gm1 / gbw
    return gbw, c1, c2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    for name in ("gm1", "gm2", "gmf2", "gm3"):
        parser.add_argument(f"--{name}", required=True, type=number)
    parser.add_argument("--cload", default="100p", type=number)
    parser.add_argument("--beta", default=0.5, type=number)
    args = parser.parse_args(argv)
    gbw, c1, c2 = placement(args.gm1, args.gm2, args.gmf2, args.gm3, args.cload, args.beta)
    print(f"gm2e_us = {(args.gm2 + args.gmf2) * 1e6:.3f}")
    print(f"gmf2_over_gm2 = {args.gmf2 / args.gm2:.3f}")
    print(f"gbw_hz = {gbw / (2 * math.pi):.4g}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")


if __name__ == "__main__":
    main()

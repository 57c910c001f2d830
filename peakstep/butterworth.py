"""Third-order Butterworth placement of the nested Miller loop.

The class-AB path mf2 and the class-A ea2 drive the same node, so the second stage enters as
gm2e = gm2 + gmf2. beta is the feedback factor at crossover. pg's own capacitance Cpg divides what
C2 returns to the pass gate, so above pg's pole the output stage acts as gm3 C2 / (C2 + Cpg).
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


def placement_with_gate(gm1, gm2, gmf2, gm3, cload, beta, cpg, rounds=200):
    """The placement with gm3 lowered to gm3 C2 / (C2 + Cpg), solved for C2 by iteration."""
    gbw, c1, c2 = placement(gm1, gm2, gmf2, gm3, cload, beta)
    for _ in range(rounds):
        gbw, c1, following = placement(gm1, gm2, gmf2, gm3 * c2 / (c2 + cpg), cload, beta)
        if abs(following - c2) < 1e-6 * c2:
            return gbw, c1, following
        c2 = following
    raise ValueError(f"C2 does not settle with Cpg {cpg:.3g} F")


def zero_hz(gm3, c2, rz):
    """The zero of a resistor rz in series with C2, left half plane once rz exceeds 1 / gm3."""
    if rz <= 1 / gm3:
        raise ValueError(f"rz {rz:.3g} ohm is not above 1 / gm3 = {1 / gm3:.3g} ohm")
    return 1 / (2 * math.pi * c2 * (rz - 1 / gm3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    for name in ("gm1", "gm2", "gmf2", "gm3"):
        parser.add_argument(f"--{name}", required=True, type=number)
    parser.add_argument("--cload", default="100p", type=number)
    parser.add_argument("--beta", default=0.5, type=number)
    parser.add_argument("--cpg", type=number, help="pg's own capacitance")
    parser.add_argument("--c2", type=number, help="the drawn C2, for the zero")
    parser.add_argument("--rz", type=number, help="the resistor in series with C2")
    args = parser.parse_args(argv)
    gbw, c1, c2 = placement(args.gm1, args.gm2, args.gmf2, args.gm3, args.cload, args.beta)
    print(f"gm2e_us = {(args.gm2 + args.gmf2) * 1e6:.3f}")
    print(f"gmf2_over_gm2 = {args.gmf2 / args.gm2:.3f}")
    print(f"gbw_hz = {gbw / (2 * math.pi):.4g}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    if args.cpg is not None:
        gbw, c1, c2 = placement_with_gate(args.gm1, args.gm2, args.gmf2, args.gm3, args.cload, args.beta, args.cpg)
        print(f"gbw_with_cpg_hz = {gbw / (2 * math.pi):.4g}")
        print(f"c1_with_cpg_pf = {c1 * 1e12:.3f}")
        print(f"c2_with_cpg_pf = {c2 * 1e12:.3f}")
    if args.rz is not None:
        print(f"zero_hz = {zero_hz(args.gm3, args.c2 or c2, args.rz):.4g}")


if __name__ == "__main__":
    main()

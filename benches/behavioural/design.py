#!/usr/bin/env python3
"""Pump current and loop resistor for a bandwidth and damping, from a measured Kvco.

Continuous-time design aid: omega_n^2 = Icp*Kvco/(N*C1) and zeta = (R/2)*sqrt(Icp*Kvco*C1/N),
with C2 on vbp as a third pole. The sampled model judges the result.
"""

import argparse

import numpy as np


def closed_loop(icp, kvco, rz, c1, c2, n, freq):
    s = 2j * np.pi * freq
    z = 1 / (s * c1) + rz / (1 + s * rz * c2)
    gain = icp * kvco * z / (n * s)
    return gain / (1 + gain)


def bandwidth_and_peaking(icp, kvco, rz, c1, c2, n):
    freq = np.logspace(5, 9, 4000)
    h = np.abs(closed_loop(icp, kvco, rz, c1, c2, n, freq))
    peaking = 20 * np.log10(h.max())
    below = np.where(h < 1 / np.sqrt(2))[0]
    below = below[freq[below] > freq[np.argmax(h)]]
    return freq[below[0]], peaking


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kvco", type=float, default=40e9, help="Hz/V")
    parser.add_argument("--n", type=float, default=20)
    parser.add_argument("--c1", type=float, default=40e-12)
    parser.add_argument("--bandwidth", type=float, default=15e6)
    parser.add_argument("--zeta", type=float, default=1.0)
    args = parser.parse_args()

    c2 = args.c1 / 16

    # natural frequency that gives the wanted -3 dB bandwidth with C2 in place
    low, high = 2 * np.pi * args.bandwidth / 10, 2 * np.pi * args.bandwidth
    for _ in range(60):
        omega_n = np.sqrt(low * high)
        icp = omega_n**2 * args.n * args.c1 / args.kvco
        rz = 2 * args.zeta / np.sqrt(icp * args.kvco * args.c1 / args.n)
        bandwidth, peaking = bandwidth_and_peaking(icp, args.kvco, rz, args.c1, c2, args.n)
        low, high = (omega_n, high) if bandwidth < args.bandwidth else (low, omega_n)

    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"rz_ohm = {rz:.0f}")
    print(f"c2_pf = {c2 * 1e12:.2f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.2f}")
    print(f"peaking_db = {peaking:.2f}")


if __name__ == "__main__":
    main()

"""Linear phase-domain model of the charge-pump loop."""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq

DIVIDE_RATIO = 20
REFERENCE_PERIOD = 20e-9


def filter_impedance(s, r2, c1, c2):
    """Z(s) of R2 in series with C2, both in parallel with C1."""
    return (1 + s * r2 * c2) / (s * (c1 + c2) * (1 + s * r2 * c1 * c2 / (c1 + c2)))


def open_loop_gain(frequency, icp, kvco, r2, c1, c2,
                   ratio=DIVIDE_RATIO, reference_period=REFERENCE_PERIOD):
    """G(jw) = Icp/2pi * Z * 2pi Kvco / (s N) * exp(-s Tref/2).

    The exponential is the detector's sampling, half a reference period late
    on average.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    sampling = np.exp(-s * reference_period / 2)
    return detector * filter_impedance(s, r2, c1, c2) * oscillator / ratio * sampling


def check_parameters(icp, kvco, r2, c1, c2):
    for name, value in (("icp", icp), ("kvco", kvco), ("r2", r2), ("c1", c1), ("c2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")


def unity_gain_frequency(icp, kvco, r2, c1, c2, **options):
    check_parameters(icp, kvco, r2, c1, c2)

    def excess(log_frequency):
        return np.log(abs(open_loop_gain(np.exp(log_frequency), icp, kvco, r2, c1, c2, **options)))

    low, high = np.log(1e3), np.log(1e9)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 1 GHz")
    return float(np.exp(brentq(excess, low, high, xtol=1e-12)))


def phase_margin(icp, kvco, r2, c1, c2, **options):
    crossing = unity_gain_frequency(icp, kvco, r2, c1, c2, **options)
    gain = open_loop_gain(crossing, icp, kvco, r2, c1, c2, **options)
    return 180.0 + float(np.degrees(np.angle(gain)))


def resistor_for_bandwidth(bandwidth, icp, kvco, c1, c2, **options):
    """R2 that puts the unity-gain frequency at the given bandwidth."""
    def error(r2):
        return unity_gain_frequency(icp, kvco, r2, c1, c2, **options) - bandwidth

    return float(brentq(error, 100.0, 100e3, xtol=1e-3))


def resistor_for_centre(bandwidth, points, kvco, c2, **options):
    """R2 that puts the geometric mean of the unity-gain frequencies at the
    operating points, each a (icp, c1) pair, at the given bandwidth, so that
    the extremes sit equally far either side of it."""
    target = np.log(bandwidth) * len(points)

    def error(r2):
        return sum(np.log(unity_gain_frequency(icp, kvco, r2, c1, c2, **options)) for icp, c1 in points) - target

    return float(brentq(error, 100.0, 100e3, xtol=1e-3))


def add_loop_arguments(parser):
    """The loop's measured parameters as command-line options."""
    parser.add_argument("--icp", type=float, required=True, help="pump gain, A")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--r2", type=float, required=True, help="zero resistor, ohm")
    parser.add_argument("--c1", type=float, required=True, help="ripple capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="integrating capacitor, F")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_loop_arguments(parser)
    parser.add_argument("--bandwidth", type=float, help="print the R2 for this bandwidth, Hz")
    parser.add_argument("--centre", type=float, nargs=2, metavar=("ICP", "C1"),
                        help="with --bandwidth, a second operating point; print the R2 that centres "
                             "the two unity-gain frequencies on the bandwidth")
    parser.add_argument("--label", default="", help="word put into the figure names, such as cold")
    options = parser.parse_args(arguments)

    try:
        crossing = unity_gain_frequency(options.icp, options.kvco, options.r2, options.c1, options.c2)
        margin = phase_margin(options.icp, options.kvco, options.r2, options.c1, options.c2)
        if options.centre and not options.bandwidth:
            raise ValueError("--centre needs --bandwidth")
        if options.bandwidth:
            r2 = resistor_for_bandwidth(options.bandwidth, options.icp, options.kvco,
                                        options.c1, options.c2)
        if options.centre:
            check_parameters(options.centre[0], options.kvco, options.r2, options.centre[1], options.c2)
            centred = resistor_for_centre(options.bandwidth, [(options.icp, options.c1), tuple(options.centre)],
                                          options.kvco, options.c2)
    except ValueError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    if options.label and not options.label.isidentifier():
        print(f"model: the label {options.label!r} cannot go into a figure name", file=sys.stderr)
        return 1
    infix = f"_{options.label}" if options.label else ""
    print(f"bandwidth{infix}_mhz = {crossing / 1e6:.4f}")
    print(f"phase_margin{infix}_deg = {margin:.2f}")
    if options.bandwidth:
        print(f"r2_for_bandwidth_kohm = {r2 / 1e3:.4f}")
    if options.centre:
        print(f"r2_for_centre_kohm = {centred / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

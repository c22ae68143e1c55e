"""Plots for the datasheet from bench results."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no table {path}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.size == 0:
        raise ValueError(f"no rows in {path}")
    return table


def lock_transient(run, output):
    run = pathlib.Path(run)
    phase = read_table(run / "loop_phase.txt")
    supply = read_table(run / "loop_supply.dat")
    step = max(1, len(supply) // 4000)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(supply[::step, 0] * 1e6, supply[::step, 3], linewidth=0.8)
    upper.set_ylabel("C2 voltage (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6)
    lower.set_ylabel("fdiv1 lead (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["lock"])
    parser.add_argument("run", help="run folder of the loop deck")
    parser.add_argument("output", help="PNG file")
    options = parser.parse_args(arguments)
    try:
        lock_transient(options.run, options.output)
    except (OSError, ValueError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

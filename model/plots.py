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


# phase table, filter table and the column of the C2 voltage in each kind of run
LOCK_RUNS = (
    ("settling_model.txt", "settling_filter.dat", 2),
    ("loop_phase.txt", "loop_supply.dat", 3),
)


def lock_transient(run, output):
    """C2 voltage and fdiv1 lead of a loop run, with the model where the run has it.

    run is the run folder of the settling or the transistor run, or the loop
    bench's folder, which holds the settling run in settling/.
    """
    run = pathlib.Path(run)
    if (run / "settling").is_dir():
        run = run / "settling"
    for phase_name, filter_name, zero_column in LOCK_RUNS:
        if (run / phase_name).exists():
            break
    else:
        raise FileNotFoundError(f"no loop run in {run}")
    phase = read_table(run / phase_name)
    voltages = read_table(run / filter_name)
    if voltages.shape[1] <= zero_column or phase.shape[1] < 2:
        raise ValueError(f"too few columns in the tables of {run}")
    label = run / "lock_run.txt"
    title = label.read_text().strip() if label.exists() else run.name
    step = max(1, len(voltages) // 4000)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(voltages[::step, 0] * 1e6, voltages[::step, zero_column], linewidth=0.8)
    upper.set_ylabel("C2 voltage (V)")
    upper.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6,
               label="simulation")
    if phase.shape[1] > 2:
        lower.plot(phase[:, 0] * 1e6, phase[:, 2] * 1e12, linewidth=0.8, label="linear model")
        lower.legend(fontsize=8)
    lower.set_ylabel("fdiv1 lead (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def read_curves(path):
    """Rows of temp_c, band, vctrl_v, frequency_hz from a tuning-curve table."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "temp_c,band,vctrl_v,frequency_hz":
        raise ValueError(f"{path} lacks the header temp_c,band,vctrl_v,frequency_hz")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 4:
            raise ValueError(f"unreadable line in {path}: {line}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"not a number in {path}: {line}") from None
    if not rows:
        raise ValueError(f"no rows in {path}")
    return np.array(rows)


def tuning_curves(table, output, corner="typical"):
    rows = read_curves(table)
    ends = (rows[:, 0].min(), rows[:, 0].max())
    if ends[0] == ends[1]:
        raise ValueError(f"{table} holds one temperature only")

    figure, axes = plt.subplots(figsize=(5.0, 3.6))
    for temperature, colour, style in zip(ends, ("tab:blue", "tab:red"), ("-", "--")):
        selected = rows[rows[:, 0] == temperature]
        for index, band in enumerate(np.unique(selected[:, 1])):
            curve = selected[selected[:, 1] == band]
            curve = curve[np.argsort(curve[:, 2])]
            axes.plot(curve[:, 2], curve[:, 3] / 1e9, color=colour, linestyle=style, linewidth=0.8,
                      label=f"{temperature:g} C" if index == 0 else None)
    axes.axhline(1.0, color="black", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning curves at {corner}, both temperature ends (schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def phase_noise(table, output):
    path = pathlib.Path(table)
    if not path.exists():
        raise FileNotFoundError(f"no table {path}")
    names = path.read_text().splitlines()[0].lstrip("# ").split("(")[0].split()
    data = read_table(path)
    if data.shape[1] != len(names):
        raise ValueError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    offset = data[:, 0]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.semilogx(offset, 10 * np.log10(data[:, 1] / 2), color="black", linewidth=1.6, label="total")
    axes.semilogx(offset, 10 * np.log10(data[:, 2] / 2), color="gray", linestyle="--", linewidth=0.8,
                  label="ring, free running")
    for index, name in enumerate(names[3:], start=3):
        axes.semilogx(offset, 10 * np.log10(np.maximum(data[:, index], 1e-30) / 2), linewidth=0.9, label=name)
    axes.set_ylim(-180, max(-60, 10 * np.log10(np.max(data[:, 1]) / 2) + 10))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at the output by source\n"
                   "estimate from device noise and simulated sensitivities (model)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["lock", "curves"])
    parser.add_argument("run", help="the loop bench's folder or one of its runs (lock), "
                                    "or a tuning-curve table (curves)")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--corner", default="typical", help="corner named in the curves' title")
    options = parser.parse_args(arguments)
    try:
        if options.plot == "lock":
            lock_transient(options.run, options.output)
        else:
            tuning_curves(options.run, options.output, options.corner)
    except (OSError, ValueError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

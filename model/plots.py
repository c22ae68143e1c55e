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


def phase_noise_jitter(offset, sources, jitters, output, title, band=(10e3, 25e6)):
    """L(f) of the total and of each source, each labelled with its integrated jitter.

    sources maps a name to S_phi (rad^2/Hz) on offset, with "total" among them;
    jitters maps the same names to rms jitter in seconds over band.
    """
    offset = np.asarray(offset, dtype=float)
    if "total" not in sources or set(sources) != set(jitters):
        raise ValueError("every source needs its jitter, and the total must be among them")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axvspan(*band, color="0.93", zorder=0)
    for name, density in sources.items():
        total = name == "total"
        level = 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-30) / 2)
        axes.semilogx(offset, level, color="black" if total else None, linewidth=1.6 if total else 0.9,
                      label=f"{name}, {jitters[name] * 1e12:.2f} ps rms")
    peak = 10 * np.log10(np.max(sources["total"]) / 2)
    axes.set_ylim(-170, peak + 10)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def spur_codes(spurs, output, title, limit=-35.0):
    """Reference spur against the phase code, one line a corner; spurs maps corner to {code: dBc}."""
    if not spurs or not all(spurs.values()):
        raise ValueError("no spurs to plot")

    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, values in spurs.items():
        codes = sorted(values)
        worst = max(codes, key=values.get)
        axes.plot(codes, [values[code] for code in codes], marker=".", linewidth=0.8,
                  label=f"{corner}, worst {values[worst]:.1f} dBc at code {worst}")
    axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"limit {limit:g} dBc")
    axes.set_xlabel("phase code")
    axes.set_ylabel("reference spur (dBc)")
    axes.set_xticks(range(0, 32, 4))
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def phase_steps(dnl, output, title, samples=None, limit=0.5, lsb=31.25):
    """DNL of each circular step after trim, one line a corner, mismatch samples in grey.

    dnl maps a corner to its 32 step errors in LSB, step k going from code k
    to code k + 1 (31 to 0 for the last); samples maps a sample's name to its own.
    lsb in ps scales the axis of step sizes.
    """
    if not dnl:
        raise ValueError("no steps to plot")

    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for index, (name, steps) in enumerate((samples or {}).items()):
        axes.plot(range(len(steps)), steps, color="0.7", linewidth=0.6,
                  label="mismatch samples at typical" if index == 0 else None)
    for corner, steps in dnl.items():
        steps = np.asarray(steps, dtype=float)
        axes.plot(range(len(steps)), steps, marker=".", linewidth=0.9,
                  label=f"{corner}, worst {np.max(np.abs(steps)):.3f} LSB")
    for level in (-limit, limit):
        axes.axhline(level, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("step from code k to k + 1 (31 wraps to 0)")
    axes.set_ylabel("DNL (LSB)")
    axes.secondary_yaxis("right", functions=(lambda error: lsb * (1 + error), lambda step: step / lsb - 1)) \
        .set_ylabel("phase step (ps)")
    axes.set_xticks(range(0, 32, 4))
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def temperature_ramp(ramps, output, title):
    """Control voltage against its window and the lock flag through temperature ramps.

    ramps maps a ramp's label to a dict of corner to trace, each trace a dict
    of arrays time_s, vctrl_low, vctrl_high and locked, with the window's
    edges, the ramp's headroom_mv and its losses. Each ramp gets a column.
    """
    if not ramps or not all(ramps.values()):
        raise ValueError("no ramps to plot")

    figure, axes = plt.subplots(2, len(ramps), figsize=(3.6 * len(ramps), 4.6), sharex=True, sharey="row",
                                squeeze=False, gridspec_kw={"height_ratios": [3, 1]})
    for column, (ramp, corners) in enumerate(ramps.items()):
        upper, lower = axes[0, column], axes[1, column]
        for index, (corner, trace) in enumerate(corners.items()):
            colour = f"C{index}"
            time = np.asarray(trace["time_s"]) * 1e3
            upper.fill_between(time, trace["vctrl_low"], trace["vctrl_high"], color=colour, linewidth=0.8,
                               label=f"{corner}, {trace['headroom_mv']:.0f} mV")
            for edge in trace["window"]:
                upper.axhline(edge, color=colour, linewidth=0.7, linestyle=":")
            lower.step(time, np.asarray(trace["locked"], dtype=float) - 0.05 * index, where="post",
                       color=colour, linewidth=0.9, label=f"{corner}, {trace['losses']} losses")
        upper.set_title(ramp, fontsize=8)
        upper.grid(True, alpha=0.3)
        upper.legend(fontsize=6, title="headroom", title_fontsize=6)
        lower.set_yticks([0, 1])
        lower.set_ylim(-0.4, 1.3)
        lower.set_xlabel("time (ms)")
        lower.grid(True, alpha=0.3)
        lower.legend(fontsize=6, loc="lower center")
    axes[0, 0].set_ylabel("vctrl (V), window dotted")
    axes[1, 0].set_ylabel("locked")
    figure.suptitle(title, fontsize=8)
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

"""Reference spur of the locked loop, from the pump current of each phase code and from ripple on the ring's supply."""

import argparse
import math
import sys

import numpy as np

from model.datasheet import read_values
from model.loop import filter_impedance

REFERENCE_PERIOD = 20e-9
SPUR_LIMIT_DBC = -35.0

# rows of blocks.spur_cold_dbc and blocks.spur_hot_dbc in a sign-off run's values
PUMP_SPUR_ROWS = {"spur_cold": "cold", "spur_hot": "hot"}


def fundamental(times, current, start, period=REFERENCE_PERIOD, stop=None):
    """I1 = 2/T * integral over one period of i(t) exp(-j w t) dt, w = 2 pi / T.

    I1 is the peak phasor of the reference-frequency component. The current is
    taken as linear between samples, which holds for the simulator's own steps.
    With stop, the integral ends there.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop is None:
        stop = start + period
    if times.ndim != 1 or times.shape != current.shape or times.size < 2:
        raise ValueError("times and current must be equal one-dimensional arrays")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the period from {start:.6g} s lies outside the data")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must rise")

    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    omega = 2 * np.pi / period
    product = values * np.exp(-1j * omega * grid)
    return 2 / period * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid))


def filled_fundamental(times, current, start, stop, quiet, period=REFERENCE_PERIOD):
    """I1 of a period whose last part, from stop to start + T, carries the quiet current.

    The window stops short of the next code change, so its switching stays
    out. The rest of the period adds 2/T * I_q * integral of exp(-j w t) dt.
    """
    if not start < stop <= start + period:
        raise ValueError("the window must lie inside one period")
    omega = 2 * np.pi / period
    inside = fundamental(times, current, start, period, stop)
    end = start + period
    fill = quiet * (np.exp(-1j * omega * end) - np.exp(-1j * omega * stop)) / (-1j * omega)
    return inside + 2 / period * fill


def locked_fundamental(coefficient, charge, edge, period=REFERENCE_PERIOD):
    """I1 with the period's net charge Q removed as a narrow pulse at the edge.

    A period run at a lead slightly off lock leaves Q on the filter. In lock
    that charge is absent, and a narrow pulse of Q at t_e adds
    2 Q / T exp(-j w t_e) to I1.
    """
    omega = 2 * np.pi / period
    return coefficient - 2 / period * charge * np.exp(-1j * omega * edge)


def spur_dbc(amplitude, kvco, r2, c1, c2, period=REFERENCE_PERIOD):
    """Sideband of the ring's FM by the filter ripple, in dBc.

    V1 = |I1| |Z(j w)|, the frequency deviation is K_VCO V1, and a narrow-band
    FM sideband is beta / 2 = K_VCO V1 / (2 f_ref) of the carrier.
    """
    for name, value in (("kvco", kvco), ("r2", r2), ("c1", c1), ("c2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"the current amplitude must be positive, got {amplitude}")
    reference = 1 / period
    ripple = amplitude * abs(filter_impedance(2j * np.pi * reference, r2, c1, c2))
    return 20 * np.log10(kvco * ripple / (2 * reference))


def read_waveform(path):
    """Time and pump current, the first two columns of a wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ValueError(f"unreadable waveform {path}: {problem}") from problem
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"the waveform {path} holds too little data")
    return data[:, 0], data[:, 1]


def read_windows(path):
    """Lines of code, window start and stop, reference edge, net charge and quiet current."""
    windows = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise ValueError(f"{path}:{number}: expected six fields, got {len(fields)}")
            try:
                code = int(fields[0])
                start, stop, edge, charge, quiet = (float(field) for field in fields[1:])
            except ValueError as problem:
                raise ValueError(f"{path}:{number}: {problem}") from problem
            if not np.all(np.isfinite([start, stop, edge, charge, quiet])):
                raise ValueError(f"{path}:{number}: not a finite number")
            windows.append((code, start, stop, edge, charge, quiet))
    if not windows:
        raise ValueError(f"{path} lists no windows")
    return windows


def code_spurs(times, current, windows, kvco, r2, c1, c2):
    """Spur of each code in lock, as a dict of code to dBc."""
    result = {}
    for code, start, stop, edge, charge, quiet in windows:
        coefficient = filled_fundamental(times, current, start, stop, quiet)
        result[code] = spur_dbc(abs(locked_fundamental(coefficient, charge, edge)), kvco, r2, c1, c2)
    return result


def worst(spurs):
    """The code with the largest spur and its value."""
    if not spurs:
        raise ValueError("no spurs to choose from")
    code = max(spurs, key=spurs.get)
    return code, spurs[code]


# supply ripple on the ring

def sideband(dbc):
    """Sideband amplitude relative to the carrier, 10^(S/20)."""
    if not math.isfinite(dbc):
        raise ValueError(f"not a spur in dBc: {dbc}")
    return 10 ** (dbc / 20)


def combined_dbc(ring_dbc, pump_dbc):
    """Two sidebands at the reference frequency added as amplitudes, the worst phase."""
    return 20 * math.log10(sideband(ring_dbc) + sideband(pump_dbc))


def ripple_allowance(ring_dbc, ripple, pump_dbc, limit=SPUR_LIMIT_DBC):
    """Largest ripple amplitude A whose sideband, added to the pump's, stays at the limit.

    The ring's sideband grows in proportion to the ripple, so with S measured
    at A0, A = A0 (10^(L/20) - 10^(P/20)) / 10^(S/20).
    """
    if not math.isfinite(ripple) or ripple <= 0:
        raise ValueError(f"the ripple amplitude must be positive, got {ripple}")
    room = sideband(limit) - sideband(pump_dbc)
    if room <= 0:
        raise ValueError(f"the pump's spur of {pump_dbc:.2f} dBc leaves no room under {limit:g} dBc, "
                         f"so no ripple is allowed")
    return ripple * room / sideband(ring_dbc)


def supply_gain(ring_dbc, ripple, reference=1 / REFERENCE_PERIOD):
    """K_vdd = beta f_ref / A, with the sideband of a small phase modulation beta / 2 = 10^(S/20)."""
    if not math.isfinite(ripple) or ripple <= 0:
        raise ValueError(f"the ripple amplitude must be positive, got {ripple}")
    return 2 * sideband(ring_dbc) * reference / ripple


def ripple_phase_shift(kvdd, ripple, output, reference=1 / REFERENCE_PERIOD):
    """Largest static phase shift of ripple locked to the reference, K_vdd A / (2 pi f_ref f_out).

    The divider's edge meets the ripple at the same point of its cycle every
    reference period, so the detector sees a constant phase error there. The
    loop nulls it by moving the output's mean phase by as much, up to the
    peak time deviation.
    """
    if not math.isfinite(output) or output <= 0:
        raise ValueError(f"the output frequency must be positive, got {output}")
    return kvdd * ripple / (2 * math.pi * reference * output)


def pump_spur(values, corner):
    """Worse of the pump's spurs at -40 and 125 C at one corner of a values file, with its end."""
    spurs = {}
    for row, where, _, value, unit, _ in read_values(values):
        if row in PUMP_SPUR_ROWS and where == corner:
            if unit and unit != "dBc":
                raise ValueError(f"{values}: {row} at {corner} is in {unit}, not dBc")
            end = PUMP_SPUR_ROWS[row]
            spurs[end] = max(value, spurs.get(end, value))
    missing = [row for row, end in PUMP_SPUR_ROWS.items() if end not in spurs]
    if missing:
        raise ValueError(f"{values} holds no {' or '.join(missing)} at {corner}")
    end = max(spurs, key=spurs.get)
    return end, spurs[end]


def pump_spur_main(arguments):
    parser = argparse.ArgumentParser(prog="model.spur pump", description=pump_spur.__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run of the blocks bench")
    parser.add_argument("--corner", required=True)
    options = parser.parse_args(arguments)
    end, value = pump_spur(options.values, options.corner)
    print(f"pump_spur_dbc = {value:.6g}")
    print(f"pump spur from the {end} end, {options.values}")


def allowance_main(arguments):
    parser = argparse.ArgumentParser(prog="model.spur allowance", description=ripple_allowance.__doc__)
    parser.add_argument("--ring-dbc", type=float, required=True, help="ring's sideband at the ripple")
    parser.add_argument("--ripple-mv", type=float, required=True, help="ripple amplitude of that run")
    parser.add_argument("--ring-ghz", type=float, required=True, help="ring's frequency in that run")
    parser.add_argument("--pump-dbc", type=float, required=True, help="pump's spur at the worse end")
    options = parser.parse_args(arguments)
    ripple = options.ripple_mv * 1e-3
    kvdd = supply_gain(options.ring_dbc, ripple)
    output = options.ring_ghz * 1e9
    print(f"ripple_combined_dbc = {combined_dbc(options.ring_dbc, options.pump_dbc):.6g}")
    print(f"ripple_kvdd_mhz_per_v = {kvdd * 1e-6:.6g}")
    print(f"ripple_shift_ps = {ripple_phase_shift(kvdd, ripple, output) * 1e12:.6g}")
    allowance = ripple_allowance(options.ring_dbc, ripple, options.pump_dbc)
    print(f"ripple_allowance_mv = {allowance * 1e3:.6g}")
    print(f"ripple_allowance_shift_ps = {ripple_phase_shift(kvdd, allowance, output) * 1e12:.6g}")


RIPPLE_COMMANDS = {"pump": pump_spur_main, "allowance": allowance_main}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments and arguments[0] in RIPPLE_COMMANDS:
        try:
            RIPPLE_COMMANDS[arguments[0]](arguments[1:])
        except (OSError, ValueError) as problem:
            print(f"spur: {problem}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--r2", type=float, required=True, help="zero resistor, ohm")
    parser.add_argument("--c1", type=float, required=True, help="ripple capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="integrating capacitor, F")
    parser.add_argument("--waveform", required=True, help="wrdata file of time and pump current")
    parser.add_argument("--windows", required=True, help="one period a code")
    parser.add_argument("--name", default="spur_dbc", help="figure printed for the worst code")
    options = parser.parse_args(arguments)

    try:
        times, current = read_waveform(options.waveform)
        spurs = code_spurs(times, current, read_windows(options.windows),
                           options.kvco, options.r2, options.c1, options.c2)
        code, value = worst(spurs)
    except (OSError, ValueError) as problem:
        print(f"spur: {problem}", file=sys.stderr)
        return 1
    prefix = options.name[:-4] if options.name.endswith("_dbc") else options.name
    print(f"{options.name} = {value:.6g}")
    print(f"{prefix}_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

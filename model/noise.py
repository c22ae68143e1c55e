"""Phase noise and jitter of the loop from device noise and simulated sensitivities.

Every figure is an estimate, because ngspice has no periodic noise analysis.
The ring's noise comes from .noise at bias points of its cycle, weighted by
its impulse sensitivity function (ISF) from charge kicks, after Hajimiri and
Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC
33(2), 1998. The other blocks' noise comes from .noise at their operating points.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from model.loop import filter_impedance, open_loop_gain

REFERENCE_PERIOD = 20e-9
OUTPUT_FREQUENCY = 1.0e9
BAND = (10e3, 25e6)
RING_POINTS = 16

# pfd reset pulse, during which every pump unit is on both ways. The slow
# corner's 426 ps is rounded up so that the pump share is not understated.
RESET_WIDTH = 0.45e-9

SOURCES = ("ring", "pump", "idac", "bias", "r2", "refbuf", "retimer")


# ngspice output

def read_raw(path):
    """Frequency and named vectors of an ASCII rawfile."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no noise file {path}")
    lines = path.read_text().splitlines()
    names = []
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        for line in lines[start:start + count]:
            names.append(line.split()[1])
        values_at = lines.index("Values:", start + count)
    except (StopIteration, ValueError, IndexError) as problem:
        raise ValueError(f"unreadable header in {path}") from problem

    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as problem:
        raise ValueError(f"not a number in {path}") from problem
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if names[0] != "frequency" or points < 2:
        raise ValueError(f"{path} is not a noise sweep")
    return vectors["frequency"], vectors


def device_spectra(vectors, origin="noise file"):
    """Each device's flicker and thermal power density at the output, V^2/Hz.

    ngspice lists a device's total under its own name and each mechanism under
    that name with a suffix, so a name with a listed parent is a mechanism.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    listed = set(names)
    spectra = {}
    for name in names:
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent != name and parent in listed:
            continue
        total = vectors[name]
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf"))
        flicker = np.zeros_like(total) if flicker is None else flicker
        if not np.all(np.isfinite(total)) or np.any(total < 0) or np.any(flicker < 0):
            # the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise
            raise ValueError(f"negative or undefined noise from {name} in {origin}")
        # onoise.m.xvco.xps1.msky130... and onoise_r.xvco.xrtune.x0.rbody name
        # the element type first, which is dropped
        device = re.sub(r"^onoise[._][a-z]\.", "", name)
        spectra[device] = (flicker, np.clip(total - flicker, 0, None))
    if not spectra:
        raise ValueError(f"no device noise in {origin}")
    return spectra


def read_spectra(path):
    frequency, vectors = read_raw(path)
    return frequency, device_spectra(vectors, path)


def read_rows(path, width):
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no table {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != width:
            raise ValueError(f"unreadable line in {path}: {line}")
        rows.append(fields)
    if not rows:
        raise ValueError(f"no rows in {path}")
    return rows


def read_waveform(path, columns):
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2 * columns or len(table) < 10:
        raise ValueError(f"{path} holds no {columns} signals")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def on_grid(frequency, spectrum, grid):
    """Log-log interpolation of a sampled density onto the grid."""
    floor = 1e-60
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(spectrum, floor))))


# impulse sensitivity

def crossings(time, values, level, edge):
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_sensitivity(time_free, free, time_kicked, kicked, kick_times, charge, level):
    """Phase of each kick in the cycle and the phase it adds per charge, rad/C.

    The shift of a kick is read from the crossings of the last period before
    the next kick, against the unkicked run, less the shift of the kicks before.
    """
    if charge <= 0:
        raise ValueError("the kick charge must be positive")
    shifts = []
    for edge in ("rise", "fall"):
        reference = crossings(time_free, free, level, edge)
        moved = crossings(time_kicked, kicked, level, edge)
        count = min(len(reference), len(moved))
        if count < len(kick_times) + 2:
            raise ValueError("too few crossings for the kicks")
        shifts.append((reference[:count], moved[:count] - reference[:count]))

    period = np.median(np.diff(shifts[0][0]))
    rising = crossings(time_kicked, kicked, level, "rise")
    ends = np.append(kick_times[1:], kick_times[-1] + np.median(np.diff(kick_times)))
    settled = []
    for end in ends:
        window = [shift[(reference < end - 0.2 * period) & (reference > end - 1.2 * period)]
                  for reference, shift in shifts]
        if any(len(part) == 0 for part in window):
            raise ValueError("a kick has no settled crossing before the next")
        settled.append(np.mean([part[-1] for part in window]))
    delay = np.diff(np.concatenate(([0.0], settled)))

    phases = []
    for kick in kick_times:
        before = rising[rising <= kick]
        if len(before) == 0:
            raise ValueError("a kick comes before the first rising edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    # a later edge is a phase lag, so the sign is turned
    return np.array(phases), -2 * np.pi * delay / period / charge, period


def periodic_interpolation(phases, values, at):
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    values = np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1.0, phases, values, period=1.0)


def isf_coefficients(isf):
    """Mean and rms of an ISF sampled evenly over one cycle (c0/2 and Gamma_rms)."""
    isf = np.asarray(isf, dtype=float)
    if isf.size < 4 or not np.all(np.isfinite(isf)):
        raise ValueError("the ISF needs at least four finite samples")
    return float(np.mean(isf)), float(np.sqrt(np.mean(isf ** 2)))


# ring phase noise

def ring_phase_noise(offset, sensitivity, signs, spectra, sim_frequency):
    """Free-running phase noise density S_phi(f), rad^2/Hz, one-sided.

    sensitivity[k][j] is node k's ISF over q_max at phase point j (rad/C),
    signs[k][j] the direction of node k's current there, and spectra[k][j]
    maps each device to its flicker and thermal current density into node k.

    For each device the effective ISF is Gamma_eff = sum_k Gamma_k alpha_k
    (Hajimiri's noise modulating function alpha from the bias points), and

        S_phi(f) = [ mean(Gamma_eff,1/f)^2 + mean(Gamma_eff,th^2) ] / (q_max^2 (2 pi f)^2)

    where flicker reaches the phase through the ISF's mean (c0) alone and
    white noise through its rms. A device whose noise reaches several nodes
    (the bias of the starved stages) moves every node the same way, so its
    current takes the sign of the node current and all its noise counts as
    baseband, since the bias lines carry none at the carrier.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    nodes, points = sensitivity.shape
    devices = sorted(set().union(*[set(spectra[node][point]) for node in range(nodes)
                                   for point in range(points)]))
    flicker_total = np.zeros_like(offset)
    thermal_total = np.zeros_like(offset)
    by_device = {}
    for device in devices:
        flicker = np.zeros((nodes, points, len(offset)))
        thermal = np.zeros((nodes, points, len(offset)))
        for node in range(nodes):
            for point in range(points):
                if device in spectra[node][point]:
                    parts = spectra[node][point][device]
                    flicker[node, point] = on_grid(sim_frequency, parts[0], offset)
                    thermal[node, point] = on_grid(sim_frequency, parts[1], offset)
        reach = np.max(flicker + thermal, axis=(1, 2))
        shared = np.count_nonzero(reach > 1e-2 * reach.max()) > 1 if reach.max() > 0 else False
        direction = np.asarray(signs, dtype=float) if shared else np.ones((nodes, points))
        weight = (sensitivity * direction)[:, :, None]

        flicker_amplitude = np.mean(np.sum(weight * np.sqrt(flicker), axis=0), axis=0)
        if shared:
            thermal_power = np.mean(np.sum(weight * np.sqrt(thermal), axis=0), axis=0) ** 2
        else:
            thermal_power = np.mean(np.sum(weight ** 2 * thermal, axis=0), axis=0)
        device_flicker = flicker_amplitude ** 2 / (2 * np.pi * offset) ** 2
        device_thermal = thermal_power / (2 * np.pi * offset) ** 2
        flicker_total += device_flicker
        thermal_total += device_thermal
        by_device[device] = device_flicker + device_thermal
    return flicker_total + thermal_total, by_device


def single_sideband_dbc(phase_density):
    """L(f) = S_phi(f)/2 in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


# loop transfer

def loop_gain(offset, icp, kvco, r2, c1, c2):
    return open_loop_gain(offset, icp, kvco, r2, c1, c2)


def oscillator_transfer(offset, icp, kvco, r2, c1, c2):
    """|1/(1+G)|^2, the high-pass that the loop puts on the ring's own noise."""
    return np.abs(1 / (1 + loop_gain(offset, icp, kvco, r2, c1, c2))) ** 2


def reference_transfer(offset, icp, kvco, r2, c1, c2):
    """|G/(1+G)|^2, for edge noise at the detector inputs."""
    gain = loop_gain(offset, icp, kvco, r2, c1, c2)
    return np.abs(gain / (1 + gain)) ** 2


def control_transfer(offset, icp, kvco, r2, c1, c2):
    """|2 pi Kvco/s|^2 |1/(1+G)|^2, rad^2/V^2 from an open-loop vctrl noise."""
    s = 2j * np.pi * offset
    return np.abs(2 * np.pi * kvco / s) ** 2 * oscillator_transfer(offset, icp, kvco, r2, c1, c2)


def pump_transfer(offset, icp, kvco, r2, c1, c2):
    """rad^2/A^2 from a noise current into the filter node."""
    s = 2j * np.pi * offset
    return np.abs(filter_impedance(s, r2, c1, c2)) ** 2 * control_transfer(offset, icp, kvco, r2, c1, c2)


def rms_jitter(offset, phase_density, carrier=OUTPUT_FREQUENCY):
    """sqrt(integral of S_phi df) / (2 pi f0), in seconds."""
    offset = np.asarray(offset, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must rise")
    if not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise ValueError("the phase noise density must be finite and not negative")
    return float(np.sqrt(np.trapezoid(phase_density, offset)) / (2 * np.pi * carrier))


# pump, bias and edges

def pump_current_noise(offset, states, sim_frequency, reference_period=REFERENCE_PERIOD,
                       reset_width=RESET_WIDTH):
    """Noise current density into the filter over a reference period, A^2/Hz, by device.

    states holds (current, spectra) for the pumps idle, up and down both on,
    and down alone. The down pulse is as long as the zero net charge of a
    locked period asks. Gated white noise keeps its duty share of the power,
    gated flicker the square of its duty share (its baseband part), and a
    device shared by every current (bias, mirrors) is summed with the sign of
    each state's current, so that the locked balance of IDAC and pump charge
    cancels its flicker as it does on the chip.
    """
    (idle, idle_spectra), (both, both_spectra), (down, down_spectra) = states
    if not (idle > 0 and down < 0):
        raise ValueError(f"pump currents {idle:g} A idle and {down:g} A down are not a source and a sink")
    down_time = -(idle * (reference_period - reset_width) + both * reset_width) / (down - idle)
    if not 0 < down_time < reference_period - reset_width:
        raise ValueError(f"no locked balance: down pulse of {down_time:g} s")
    duty = np.array([(reference_period - reset_width - down_time) / reference_period,
                     reset_width / reference_period, down_time / reference_period])
    direction = np.sign([idle, both, down])
    spectra = [idle_spectra, both_spectra, down_spectra]

    by_device = {}
    for device in set().union(*spectra):
        shared = not re.search(r"\.x(unit|idac)\d", device)
        flicker_amplitude = np.zeros_like(offset)
        thermal = np.zeros_like(offset)
        for index, state in enumerate(spectra):
            if device not in state:
                continue
            sign = direction[index] if shared else 1.0
            flicker_amplitude += duty[index] * sign * np.sqrt(on_grid(sim_frequency, state[device][0], offset))
            thermal += duty[index] * on_grid(sim_frequency, state[device][1], offset)
        by_device[device] = flicker_amplitude ** 2 + thermal
    return by_device, down_time


def pump_source(device):
    if device.startswith("xbias."):
        return "bias"
    if re.match(r"xpump\.(xidac\d|xtfeed|xtdiode|xbase|xbasesw|xbit\d|xidiode|xioff)", device):
        return "idac"
    return "pump"


def edge_time_noise(offset, current, capacitance, spectra, sim_frequency,
                    supply, edge_rate=1 / REFERENCE_PERIOD):
    """Edge time density of one stage, s^2/Hz.

    The stage takes t_d = C (VDD/2) / I to reach mid-rail. Baseband noise
    moves that delay by t_d i/I. White noise is integrated over t_d at each
    edge, giving a variance of S t_d / (2 I^2) spread over half the edge rate.
    """
    if current == 0 or capacitance <= 0:
        raise ValueError("an edge stage needs a drive current and a load")
    current = abs(current)
    delay = capacitance * supply / 2 / current
    flicker = sum(on_grid(sim_frequency, parts[0], offset) for parts in spectra.values())
    thermal = sum(on_grid(sim_frequency, parts[1], offset) for parts in spectra.values())
    return (delay / current) ** 2 * flicker + thermal * delay / (current ** 2 * edge_rate)


# bench run

def ring_points(run, supply, points=RING_POINTS):
    """Stage voltages at evenly spaced phases of the last whole free-running cycle."""
    time, (ring1, ring2, ring3) = read_waveform(pathlib.Path(run) / "isf_free.dat", 3)
    rising = crossings(time, ring1, supply / 2, "rise")
    if len(rising) < 3:
        raise ValueError("the free run has no whole cycle")
    start, period = rising[-3], rising[-2] - rising[-3]
    moments = start + period * np.arange(points) / points
    lines = []
    for index, moment in enumerate(moments):
        levels = [np.interp(moment, time, node) for node in (ring1, ring2, ring3)]
        lines.append(".csparam " + " ".join(f"hold{node + 1}_{index}={level:.6g}"
                                            for node, level in enumerate(levels)))
    return "\n".join(lines) + "\n"


def log_figures(path):
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return figures


def ring_estimate(run, supply, offset):
    run = pathlib.Path(run)
    figures = log_figures(run / "isf.log")
    for name in ("isf_start", "isf_interval", "isf_amplitude", "isf_kicks", "isf_width"):
        if name not in figures:
            raise ValueError(f"the kick run printed no {name}")
    time_free, free = read_waveform(run / "isf_free.dat", 3)
    time_kicked, (kicked,) = read_waveform(run / "isf_kicked.dat", 1)
    count = int(figures["isf_kicks"])
    width = figures["isf_width"]
    # the pulse rises in 1 ps, so its centre is 1 ps plus half its width late
    kick_times = figures["isf_start"] + 1e-12 + width / 2 + figures["isf_interval"] * np.arange(count)
    charge = figures["isf_amplitude"] * (width + 1e-12)
    phases, isf, period = kick_sensitivity(time_free, free[0], time_kicked, kicked,
                                           kick_times, charge, supply / 2)

    rows = read_rows(run / "ring_currents.txt", 4)
    currents = np.array([[float(value) for value in row[1:]] for row in rows]).T
    points = currents.shape[1]
    point_phase = np.arange(points) / points

    # the bias points start at this edge of ring1, and each node's ISF is
    # ring1's moved by the lag of that node's own edges
    reference_edge = crossings(time_free, free[0], supply / 2, "rise")[-3]
    lags = []
    for node in free:
        edges = crossings(time_free, node, supply / 2, "rise")
        lags.append(((edges[edges >= reference_edge][0] - reference_edge) / period) % 1.0)
    sensitivity = np.array([periodic_interpolation(phases, isf, point_phase - lag) for lag in lags])

    spectra = [[None] * points for _ in free]
    control_gain = np.zeros((len(free), points))
    sim_frequency = None
    for node in range(len(free)):
        for point in range(points):
            path = run / f"ring_noise_{node + 1}_{point}.raw"
            sim_frequency, vectors = read_raw(path)
            spectra[node][point] = device_spectra(vectors, path)
            control_gain[node, point] = np.sqrt(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0])
    density, by_device = ring_phase_noise(offset, sensitivity, np.sign(currents), spectra, sim_frequency)

    # the same ISF and bias points give the tuning gain, a check against the ring bench
    kvco = np.mean(np.sum(sensitivity * np.sign(currents) * control_gain, axis=0)) / (2 * np.pi)

    # q_max from the node current and slope at ring1's rising crossing
    step = 1e-13
    rise = np.interp(reference_edge + step, time_free, free[0]) - np.interp(reference_edge - step, time_free, free[0])
    capacitance = currents[0, 0] * 2 * step / rise
    charge_max = capacitance * supply
    dc, rms = isf_coefficients(periodic_interpolation(phases, isf, np.arange(64) / 64) * charge_max)
    details = {"period": period, "capacitance": capacitance, "isf_dc": dc, "isf_rms": rms,
               "kicks": len(phases), "kvco": kvco}
    return density, by_device, details


def estimate(run, icp, kvco, r2, c1, c2, supply, points=400):
    """Output phase noise density by source after the loop, rad^2/Hz."""
    run = pathlib.Path(run)
    for name, value in (("icp", icp), ("kvco", kvco), ("r2", r2), ("c1", c1), ("c2", c2),
                        ("supply", supply)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    offset = np.geomspace(BAND[0], BAND[1], points)
    loop = (icp, kvco, r2, c1, c2)

    ring_free, ring_devices, details = ring_estimate(run, supply, offset)
    sources = {"ring": ring_free * oscillator_transfer(offset, *loop)}

    rows = read_rows(run / "pump_currents.txt", 3)
    states = []
    for state, row in enumerate(rows):
        sim_frequency, spectra = read_spectra(run / f"pump_noise_{state}.raw")
        states.append((float(row[1]), spectra))
    if len(states) != 3:
        raise ValueError("the pump noise run needs three states")
    pump_devices, down_time = pump_current_noise(offset, states, sim_frequency)
    for name in ("pump", "idac", "bias"):
        current = sum((density for device, density in pump_devices.items() if pump_source(device) == name),
                      np.zeros_like(offset))
        sources[name] = current * pump_transfer(offset, *loop)

    sim_frequency, filter_spectra = read_spectra(run / "filter_noise.raw")
    control = sum(on_grid(sim_frequency, flicker + thermal, offset)
                  for flicker, thermal in filter_spectra.values())
    sources["r2"] = control * control_transfer(offset, *loop)

    edges = {}
    for stage, current, capacitance in read_rows(run / "edge_points.txt", 3):
        sim_frequency, spectra = read_spectra(run / f"edge_noise_{stage}.raw")
        density = edge_time_noise(offset, float(current), float(capacitance), spectra, sim_frequency, supply)
        path = "refbuf" if stage.startswith("r") else "retimer"
        edges[path] = edges.get(path, 0) + density
    for path in ("refbuf", "retimer"):
        if path not in edges:
            raise ValueError(f"no {path} stages in edge_points.txt")
        sources[path] = (2 * np.pi * OUTPUT_FREQUENCY) ** 2 * edges[path] * reference_transfer(offset, *loop)

    details["down_time"] = down_time
    return offset, sources, ring_free, ring_devices, details


def ring_groups(ring_devices):
    """Ring device noise lumped by the part of the stage it sits in."""
    groups = {}
    for device, density in ring_devices.items():
        name = device.split(".")[1] if device.startswith("xvco.") else ""
        if re.fullmatch(r"x[pn]s\d", name):
            group = "starve"
        elif re.fullmatch(r"x[pn]i\d", name):
            group = "stage"
        elif device.startswith("xvco."):
            group = "control"
        else:
            group = "loads"
        groups[group] = groups.get(group, 0) + density
    return groups


def write_table(path, offset, sources, ring_free):
    names = list(sources)
    table = np.column_stack([offset, sum(sources.values()), ring_free] + [sources[name] for name in names])
    header = "offset_hz total ring_free " + " ".join(names) + "  (S_phi in rad^2/Hz, an estimate)"
    np.savetxt(path, table, header=header, fmt="%.6e")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="write the ring's bias points for .noise")
    points.add_argument("run")
    points.add_argument("--supply", type=float, required=True)
    jitter = commands.add_parser("jitter", help="print the jitter estimate by source")
    jitter.add_argument("run")
    jitter.add_argument("--supply", type=float, required=True)
    for name, unit in (("icp", "A"), ("kvco", "Hz/V"), ("r2", "ohm"), ("c1", "F"), ("c2", "F")):
        jitter.add_argument(f"--{name}", type=float, required=True, help=unit)
    jitter.add_argument("--plot", help="PNG of the phase noise by source")
    options = parser.parse_args(arguments)

    try:
        if options.command == "points":
            text = ring_points(options.run, options.supply)
            (pathlib.Path(options.run) / "ring_points.spice").write_text(text)
            return 0
        offset, sources, ring_free, ring_devices, details = estimate(
            options.run, options.icp, options.kvco, options.r2, options.c1, options.c2, options.supply)
    except (OSError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1

    total = sum(sources.values())
    jitter_s = rms_jitter(offset, total)
    variance = {name: np.trapezoid(density, offset) for name, density in sources.items()}
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(offset), np.log(ring_free))))
    print(f"noise: estimate from device noise and simulated sensitivities, "
          f"model with the schematic's noise, run {options.run}")
    print(f"jitter_ps = {jitter_s * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_share_{name}_pct = {100 * variance[name] / sum(variance.values()):.3f}")
    print(f"ring_phase_noise_1mhz_dbc = {single_sideband_dbc(at_1mhz):.2f}")
    print(f"ring_isf_rms = {details['isf_rms']:.4f}")
    print(f"ring_isf_dc = {details['isf_dc']:.4f}")
    print(f"ring_node_ff = {details['capacitance'] * 1e15:.2f}")
    print(f"ring_kvco_isf_mhz_per_v = {details['kvco'] / 1e6:.1f}")
    print(f"ring_kicks = {details['kicks']}")
    print(f"pump_down_ps = {details['down_time'] * 1e12:.1f}")

    # ring power spent three ways, each against the same loop
    groups = ring_groups(ring_devices)
    others = total - sources["ring"]
    shaping = oscillator_transfer(offset, options.icp, options.kvco, options.r2, options.c1, options.c2)
    cases = {
        # twice the current and band capacitance at the same frequency halves
        # the noise over q_max^2
        "ring_double_power": 0.5 * ring_free,
        # four times the starve area at the same current quarters their flicker
        "ring_long_starve": ring_free - 0.75 * groups.get("starve", 0),
        # twice the stage length halves their flicker per current
        "ring_long_stage": ring_free - 0.5 * groups.get("stage", 0),
    }
    for name, density in cases.items():
        print(f"{name}_jitter_ps = {rms_jitter(offset, others + density * shaping) * 1e12:.4f}")
    for name, density in sorted(groups.items()):
        share = 100 * np.trapezoid(density * shaping, offset) / variance["ring"]
        print(f"ring_share_{name}_pct = {share:.2f}")

    write_table(pathlib.Path(options.run) / "phase_noise.txt", offset, sources, ring_free)
    if options.plot:
        from model.plots import phase_noise
        phase_noise(pathlib.Path(options.run) / "phase_noise.txt", options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

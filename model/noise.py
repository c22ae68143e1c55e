"""Phase noise and jitter of the loop from device noise and simulated sensitivities.

Every figure is an estimate, because ngspice has no periodic noise analysis.
The ring's noise comes from .noise at bias points of its cycle, weighted by
its impulse sensitivity function (ISF) from charge kicks, after Hajimiri and
Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC
33(2), 1998. The pump's comes from .noise at each state of its detector
lines in lock, weighted by the states' timing in a lock run, and the other
blocks' from .noise at their operating points.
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
GAIN_POINTS = 64
DETECTOR_LINES = ("up1", "dn1", "up2", "dn2")
IDAC_NETS = {"pi", "nt", "bbase", "b0", "b1", "b2", "b3"}
FOLLOWER_NETS = {"dump", "tail", "ntail", "mirror"}
# held in the ring's noise and gain runs, each kicked bias line with its own ISF
HELD_NODES = ("ring1", "ring2", "ring3", "pbias", "nbias")
BIAS_KICKS = {"pbias": "isf_kicked_pbias.dat", "nbias": "isf_kicked_nbias.dat"}

SOURCES = ("ring", "pump", "idac", "bias", "r2", "refbuf", "retimer", "detector")
# edge paths by the first letter of their stages in edge_points.txt
EDGE_PATHS = {"r": "refbuf", "q": "retimer", "d": "detector"}
# The bench holds one detector half's edge path. Both halves of both
# detectors switch the pump, each detector steering half the units at the
# lock code, so the four paths add a quarter of their variance each.
DETECTOR_WEIGHT = 4 * 0.5 ** 2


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

def ring_phase_noise(offset, isf, signs, spectra, sim_frequency, carrier):
    """Free-running phase noise density S_phi(f), rad^2/Hz, one-sided.

    isf[k] is node k's ISF over q_max (rad/C), sampled evenly over one
    cycle with a whole number of samples for each bias point. signs[k][j] is
    the direction of node k's current at bias point j, and spectra[k][j]
    maps each device to its flicker and thermal current density into node k
    there. Bias point j stands for the slot of the cycle around it.

    A device's noise is one process whose current into node k in slot j is
    its density there, so the phase moves at sum_k Gamma_k(t) i_k(t) and
    folded_noise sums the images at multiples of the carrier. Flicker then
    reaches the phase through the ISF's mean (c0) and white noise through
    its rms, after Hajimiri, while noise band-limited under the carrier (the
    bias lines) keeps its baseband part. A device whose noise reaches
    several nodes at baseband moves every node the same way, so its current
    takes the sign of the node current.
    """
    isf = np.asarray(isf, dtype=float)
    signs = np.asarray(signs, dtype=float)
    nodes, samples = isf.shape
    points = signs.shape[1]
    if samples % points:
        raise ValueError("the ISF needs a whole number of samples for each bias point")
    width = samples // points
    slot = (np.arange(samples) + width // 2) // width % points
    weights = {}
    for node in range(nodes):
        for point in range(points):
            weights[(node, point)] = np.where(slot == point, isf[node], 0.0)
    plan = fold_plan(weights)

    devices = sorted(set().union(*[set(spectra[node][point]) for node in range(nodes)
                                   for point in range(points)]))
    empty = np.zeros_like(sim_frequency)
    total = np.zeros_like(offset)
    by_device = {}
    for device in devices:
        parts = {(node, point): spectra[node][point].get(device, (empty, empty))
                 for node in range(nodes) for point in range(points)}
        reach = np.array([max(parts[(node, point)][0][0] + parts[(node, point)][1][0] for point in range(points))
                          for node in range(nodes)])
        shared = reach.max() > 0 and np.count_nonzero(reach > 1e-2 * reach.max()) > 1
        direction = {(node, point): (signs[node, point] if shared else 1.0)
                     for node in range(nodes) for point in range(points)}
        rate = np.zeros_like(offset)
        for mechanism in (0, 1):
            densities = {key: value[mechanism] for key, value in parts.items()}
            rate += folded_noise(offset, densities, plan, direction, sim_frequency, carrier)
        by_device[device] = rate / (2 * np.pi * offset) ** 2
        total += by_device[device]
    return total, by_device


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

def read_columns(path, names):
    """Named columns of a wrdata file written with one time scale and its vector names."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as problem:
        raise ValueError(f"not a number in {path}") from problem
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise ValueError(f"{path} holds no table of {len(header)} columns")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path} has no column {name}")
        columns.append(table[:, header.index(name.lower())])
    return table[:, 0], columns


def lock_states(time, lines, current, period, supply, step=0.1e-12):
    """States of the detector lines over the last reference period of a run.

    A state is the levels of up1, dn1, up2 and dn2 as bits 0 to 3 of its
    index. Returns the fold plan of the states' indicators over the period
    and the net charge of the period into the filter node.
    """
    time = np.asarray(time, dtype=float)
    if period <= 0 or time[-1] - time[0] < period:
        raise ValueError("the lock run is shorter than one reference period")
    count = int(round(period / step))
    grid = time[-1] - period + step * np.arange(count)
    state = np.zeros(count, dtype=int)
    for bit, line in enumerate(lines):
        line = np.asarray(line, dtype=float)
        if line.max() < 0.9 * supply or line.min() > 0.1 * supply:
            raise ValueError(f"detector line {DETECTOR_LINES[bit]} never switches in the lock run")
        state += (np.interp(grid, time, line) > supply / 2).astype(int) << bit
    plan = fold_plan({int(index): (state == index).astype(float) for index in np.unique(state)})
    inside = time >= time[-1] - period
    charge = np.trapezoid(np.asarray(current)[inside], time[inside])
    return plan, charge


def state_name(index):
    name = "_".join(line for bit, line in enumerate(DETECTOR_LINES) if (index >> bit) & 1)
    return name or "idle"


def fold_plan(weights):
    """Fourier coefficients (k = 0 up) and mean products of weights sampled evenly over one period."""
    states = list(weights)
    matrix = np.array([np.asarray(weights[state], dtype=float) for state in states])
    if matrix.ndim != 2 or matrix.shape[1] < 4 or not np.all(np.isfinite(matrix)):
        raise ValueError("fold weights must be finite samples of equal length")
    count = matrix.shape[1]
    coefficients = np.fft.rfft(matrix, axis=1) / count
    return {"states": states, "coefficients": dict(zip(states, coefficients)),
            "gram": matrix @ matrix.T / count}


def folded_noise(offset, spectra, plan, signs, sim_frequency, rate):
    """Density at offset of one noise source seen through periodic weights.

    spectra[s] is the source's one-sided density held in state s, and the
    plan holds the weight w_s(t) of each state over a period of the rate
    (a state's indicator, or an ISF on its slot of the cycle). The source is
    one process, weighted by sign[s] sqrt(spectra[s]) in state s, so its
    images at offset + k rate add with the weights' coefficients:

        S(f) = sum_k | sum_s c_s,k sign_s sqrt(S_s(|f - k rate|)) |^2

    A source far below the rate keeps its baseband part alone, the square of
    the mean weight, and white noise the mean square weight. The images run
    to the top of the sweep, and beyond it the density is taken flat at its
    top value, whose remaining images are summed in closed form.
    """
    states = plan["states"]
    top = sim_frequency[-1]
    images = int((top - offset[-1]) // rate)
    if images < 1:
        raise ValueError(f"the noise sweep ends at {top:g} Hz, under one image of {rate:g} Hz")
    order = np.arange(-images, images + 1)
    frequency = np.maximum(np.abs(offset[None, :] - order[:, None] * rate), sim_frequency[0])
    log_grid = np.log(sim_frequency)
    position = np.clip(np.searchsorted(log_grid, np.log(frequency)) - 1, 0, len(log_grid) - 2)
    weight = np.clip((np.log(frequency) - log_grid[position]) / (log_grid[position + 1] - log_grid[position]), 0, 1)

    def amplitude(density):
        logarithm = np.log(np.maximum(density, 1e-60))
        return np.exp(0.5 * (logarithm[position] * (1 - weight) + logarithm[position + 1] * weight))

    total = np.zeros((len(order), len(offset)), dtype=complex)
    floor = np.zeros(len(order), dtype=complex)
    levels = np.zeros(len(states))
    for index, state in enumerate(states):
        c = plan["coefficients"][state]
        if len(c) <= images:
            raise ValueError("too few Fourier coefficients for the images of the sweep")
        c = np.concatenate((np.conj(c[images:0:-1]), c[:images + 1]))
        density = np.asarray(spectra[state], dtype=float)
        total += signs[state] * c[:, None] * amplitude(density)
        levels[index] = signs[state] * np.sqrt(density[-1])
        floor += c * levels[index]
    beyond = max(levels @ plan["gram"] @ levels - np.sum(np.abs(floor) ** 2), 0.0)
    return np.sum(np.abs(total) ** 2, axis=0) + beyond


def pump_current_noise(offset, states, plan, roles, sim_frequency, reference_period=REFERENCE_PERIOD):
    """Noise current density into the filter over a locked period, A^2/Hz, by device.

    states maps each state that occurs in lock to its current and device
    spectra, and the plan holds the states' indicators over the period. Every
    device's flicker and thermal noise are each folded by folded_noise. A
    device on the shared chain (the bias cell and the pump's own mirrors)
    scales every unit and the IDAC alike, so its noise takes the sign of
    each state's net current, and the locked balance cancels its baseband
    part as it does on the chip. The noise of a pump unit, of the IDAC chain
    and of the dump follower always flows one way. The follower reaches the
    node through its input's gate in every state, so a sign taken from the
    current would fold its gigahertz noise down where none is.
    """
    if set(states) != set(plan["states"]):
        raise ValueError("the noise states and the lock run's states differ")
    currents = {state: current for state, (current, _) in states.items()}
    if not any(current > 0 for current in currents.values()) or not any(current < 0 for current in currents.values()):
        raise ValueError(f"pump currents {sorted(currents.values())} A hold no source and no sink")
    rate = 1 / reference_period
    by_device = {}
    for device in sorted(set().union(*[spectra for _, spectra in states.values()])):
        shared = roles[device] in ("bias", "shared")
        signs = {state: (np.sign(current) if shared else 1.0) for state, current in currents.items()}
        density = np.zeros_like(offset)
        for mechanism in (0, 1):
            spectra = {state: (parts[device][mechanism] if device in parts else np.zeros_like(sim_frequency))
                       for state, (_, parts) in states.items()}
            density += folded_noise(offset, spectra, plan, signs, sim_frequency, rate)
        by_device[device] = density
    return by_device


# device classes from the netlist, which an extraction flattens to numbered
# devices, so a device's nets say where it sits

def subckt_nets(path, name):
    """Each instance of one subcircuit with its nets, lower case."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no netlist {path}")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    instances = {}
    inside = False
    for line in joined:
        words = line.split("$")[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] not in "xmrcd":
            continue
        if words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nets = plain[:-1]
        else:
            nets = words[1:5 if words[0][0] == "m" else 3]
        instances[words[0]] = nets
    if not instances:
        raise ValueError(f"no subcircuit {name} in {path}")
    return instances


def instance_of(device, block, instances):
    """The instance of block's subcircuit that a noise device sits in, and its nets."""
    parts = device.split(".")
    if len(parts) < 2 or parts[0] != block:
        raise ValueError(f"{device} is not in {block}")
    if parts[1] not in instances:
        raise ValueError(f"{device} names no instance of the netlist's {block}")
    return parts[1], instances[parts[1]]


def pump_role(device, instances):
    """bias, idac, unit, follower or shared for a device of the bias cell or the pump.

    The rest of the deck (the detectors and edge drivers of the lock run,
    the filter) is the bench.
    """
    if device.startswith("xbias."):
        return "bias"
    if not device.startswith("xpump."):
        return "bench"
    name, nets = instance_of(device, "xpump", instances)
    if re.match(r"xidac\d", name) or any(net in IDAC_NETS or re.match(r"xidac\d+[_/]", net) for net in nets):
        return "idac"
    if re.match(r"xunit\d", name) or any(re.match(r"xunit\d+[_/]", net) for net in nets):
        return "unit"
    if any(net in FOLLOWER_NETS for net in nets):
        return "follower"
    return "shared"


def pump_source(role):
    return {"bias": "bias", "idac": "idac"}.get(role, "pump")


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

def ring_points(run, supply, points=RING_POINTS, gain_points=GAIN_POINTS):
    """Stage voltages at evenly spaced phases of the last whole free-running cycle.

    hold lines are the noise points, gain lines the finer set for the tuning
    gain.
    """
    time, nodes = read_waveform(pathlib.Path(run) / "isf_free.dat", len(HELD_NODES))
    rising = crossings(time, nodes[0], supply / 2, "rise")
    if len(rising) < 3:
        raise ValueError("the free run has no whole cycle")
    start, period = rising[-3], rising[-2] - rising[-3]
    lines = []
    for prefix, count in (("hold", points), ("gain", gain_points)):
        for index in range(count):
            moment = start + period * index / count
            levels = [np.interp(moment, time, node) for node in nodes]
            lines.append(".csparam " + " ".join(f"{prefix}{node + 1}_{index}={level:.6g}"
                                                for node, level in enumerate(levels)))
    return "\n".join(lines) + "\n"


def isf_tuning_gain(sensitivities, gains):
    """Tuning gain from each held node's ISF and current gain to vctrl, Hz/V.

    sensitivities[k] is node k's ISF as (phases, rad/C, lag) and gains[k][j]
    the signed d(current into node k)/d(vctrl) at point j of the cycle. To
    first order the frequency moves by the cycle's mean of
    sum_k ISF_k(t) di_k/dV over 2 pi.
    """
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[0] != len(sensitivities) or gains.shape[1] < 8 \
            or not np.all(np.isfinite(gains)):
        raise ValueError("the tuning gain needs a finite gain per node at eight points or more")
    point_phase = np.arange(gains.shape[1]) / gains.shape[1]
    sensitivity = np.array([periodic_interpolation(phases, isf, point_phase - lag)
                            for phases, isf, lag in sensitivities])
    return float(np.mean(np.sum(sensitivity * gains, axis=0)) / (2 * np.pi))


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
    for name in ("isf_start", "isf_interval", "isf_amplitude", "isf_kicks", "isf_width", "isf_kvco"):
        if name not in figures:
            raise ValueError(f"the kick run printed no {name}")
    time_free, free = read_waveform(run / "isf_free.dat", len(HELD_NODES))
    time_kicked, (kicked,) = read_waveform(run / "isf_kicked.dat", 1)
    count = int(figures["isf_kicks"])
    width = figures["isf_width"]
    # the pulse rises in 1 ps, so its centre is 1 ps plus half its width late
    kick_times = figures["isf_start"] + 1e-12 + width / 2 + figures["isf_interval"] * np.arange(count)
    charge = figures["isf_amplitude"] * (width + 1e-12)
    phases, isf, period = kick_sensitivity(time_free, free[0], time_kicked, kicked,
                                           kick_times, charge, supply / 2)

    rows = read_rows(run / "ring_currents.txt", len(HELD_NODES) + 1)
    currents = np.array([[float(value) for value in row[1:]] for row in rows]).T
    points = currents.shape[1]

    # The bias points start at this edge of ring1. Each stage node's ISF is
    # ring1's moved by the lag of that node's own edges, and each bias line
    # has its own from its kicks, read on ring1.
    reference_edge = crossings(time_free, free[0], supply / 2, "rise")[-3]
    sensitivities = []
    for node in free[:3]:
        edges = crossings(time_free, node, supply / 2, "rise")
        sensitivities.append((phases, isf, ((edges[edges >= reference_edge][0] - reference_edge) / period) % 1.0))
    for name in HELD_NODES[3:]:
        time_line, (kicked_line,) = read_waveform(run / BIAS_KICKS[name], 1)
        line_phases, line_isf, _ = kick_sensitivity(time_free, free[0], time_line, kicked_line,
                                                    kick_times, charge, supply / 2)
        sensitivities.append((line_phases, line_isf, 0.0))

    spectra = [[None] * points for _ in HELD_NODES]
    sim_frequency = None
    for node in range(len(HELD_NODES)):
        for point in range(points):
            path = run / f"ring_noise_{node + 1}_{point}.raw"
            sim_frequency, vectors = read_raw(path)
            spectra[node][point] = device_spectra(vectors, path)
    fine = np.arange(points * 16) / (points * 16)
    isf_fine = np.array([periodic_interpolation(node_phases, node_isf, fine - lag)
                         for node_phases, node_isf, lag in sensitivities])
    density, by_device = ring_phase_noise(offset, isf_fine, np.sign(currents), spectra, sim_frequency, 1 / period)

    # The same ISFs give the tuning gain, a check against the ring bench.
    # With only the stage nodes held, the tails and bias lines settle at
    # each point, so a control step reaches the nodes at once, while the
    # running ring stores part of it on its tails, which swing by 0.4 to
    # 0.5 V. On the schematic ring at typical that read 559 MHz/V against
    # the ring bench's 519, and the control devices' noise took the same
    # path. Held bias lines take the step where vctrl acts, through their own
    # ISFs, and read 518 MHz/V there. The starve and stage devices still
    # reach the phase through the held stage nodes with the tails settled.
    rows = read_rows(run / "ring_gains.txt", len(HELD_NODES) + 1)
    gains = np.array([[float(value) for value in row[1:]] for row in rows]).T
    kvco = isf_tuning_gain(sensitivities, gains)
    direct = figures.get("isf_kvco")
    if direct is None or direct <= 0:
        raise ValueError("the kick run printed no positive isf_kvco")

    # q_max from the node current and slope at ring1's rising crossing
    step = 1e-13
    rise = np.interp(reference_edge + step, time_free, free[0]) - np.interp(reference_edge - step, time_free, free[0])
    capacitance = currents[0, 0] * 2 * step / rise
    charge_max = capacitance * supply
    dc, rms = isf_coefficients(periodic_interpolation(phases, isf, np.arange(64) / 64) * charge_max)
    details = {"period": period, "capacitance": capacitance, "isf_dc": dc, "isf_rms": rms,
               "kicks": len(phases), "kvco": kvco, "kvco_direct": direct}
    return density, by_device, details


def pump_estimate(run, supply, offset):
    """Pump noise by device over the locked period, with the lock run's states."""
    run = pathlib.Path(run)
    figures = log_figures(run / "pump_noise.log")
    if "lock_period" not in figures:
        raise ValueError("the pump noise run printed no lock_period")
    period = figures["lock_period"]
    time, columns = read_columns(run / "pump_lock.dat", [f"v({line})" for line in DETECTOR_LINES] + ["i(vhold)"])
    plan, charge = lock_states(time, columns[:4], columns[4], period, supply)

    rows = read_rows(run / "pump_currents.txt", 3)
    if [int(row[0]) for row in rows] != list(range(16)):
        raise ValueError("the pump noise run needs the 16 states of the detector lines")
    states = {}
    sim_frequency = None
    for state in plan["states"]:
        sim_frequency, spectra = read_spectra(run / f"pump_noise_{state}.raw")
        states[state] = (float(rows[state][1]), spectra)
    instances = subckt_nets(run / "cells.spice", "pump")
    roles = {device: pump_role(device, instances)
             for device in set().union(*[spectra for _, spectra in states.values()])}
    by_device = pump_current_noise(offset, states, plan, roles, sim_frequency, period)

    # the forced detector lines keep the detectors' own noise out of the pump
    bench = sum((by_device.pop(device) for device, role in roles.items() if role == "bench"),
                np.zeros_like(offset))
    if np.any(bench > 1e-3 * sum(by_device.values())):
        raise ValueError("detector noise reaches the filter node through the forced lines")
    roles = {device: role for device, role in roles.items() if role != "bench"}
    durations = {state: float(c[0].real) * period for state, c in plan["coefficients"].items()}
    reset = sum(duration for state, duration in durations.items() if state & 3 == 3)
    lock = {"durations": durations, "charge": charge, "reset": reset,
            "currents": {state: states[state][0] for state in states},
            "sources": {device: pump_source(role) for device, role in roles.items()}}
    return by_device, lock


def edge_sources(run, offset, supply):
    """Edge time density of the refbuf, retimer and detector paths, s^2/Hz."""
    edges = {}
    for stage, current, capacitance in read_rows(pathlib.Path(run) / "edge_points.txt", 3):
        if stage[0] not in EDGE_PATHS:
            raise ValueError(f"edge stage {stage} names no path")
        sim_frequency, spectra = read_spectra(pathlib.Path(run) / f"edge_noise_{stage}.raw")
        density = edge_time_noise(offset, float(current), float(capacitance), spectra, sim_frequency, supply)
        path = EDGE_PATHS[stage[0]]
        edges[path] = edges.get(path, 0) + density
    for path in EDGE_PATHS.values():
        if path not in edges:
            raise ValueError(f"no {path} stages in edge_points.txt")
    edges["detector"] = DETECTOR_WEIGHT * edges["detector"]
    return edges


def estimate(run, icp, kvco, r2, c1, c2, supply, points=400, pump_run=None):
    """Output phase noise density by source after the loop, rad^2/Hz.

    The pump's lock run and noise come from pump_run when it is given, for
    the pump at another code with everything else from run.
    """
    run = pathlib.Path(run)
    for name, value in (("icp", icp), ("kvco", kvco), ("r2", r2), ("c1", c1), ("c2", c2),
                        ("supply", supply)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    offset = np.geomspace(BAND[0], BAND[1], points)
    loop = (icp, kvco, r2, c1, c2)

    ring_free, ring_devices, details = ring_estimate(run, supply, offset)
    sources = {"ring": ring_free * oscillator_transfer(offset, *loop)}

    pump_devices, lock = pump_estimate(run if pump_run is None else pump_run, supply, offset)
    for name in ("pump", "idac", "bias"):
        current = sum((density for device, density in pump_devices.items() if lock["sources"][device] == name),
                      np.zeros_like(offset))
        sources[name] = current * pump_transfer(offset, *loop)

    sim_frequency, filter_spectra = read_spectra(run / "filter_noise.raw")
    control = sum(on_grid(sim_frequency, flicker + thermal, offset)
                  for flicker, thermal in filter_spectra.values())
    sources["r2"] = control * control_transfer(offset, *loop)

    for path, density in edge_sources(run, offset, supply).items():
        sources[path] = (2 * np.pi * OUTPUT_FREQUENCY) ** 2 * density * reference_transfer(offset, *loop)

    details["lock"] = lock
    return offset, sources, ring_free, ring_devices, details


def ring_group(device, instances):
    """starve, stage, control or loads for a device of the ring deck.

    A stage device joins a ring node to a tail, a starve device feeds a tail,
    and the rest of the ring is its control and band switches. The nets keep
    their schematic names through extraction.
    """
    if not device.startswith("xvco."):
        return "loads"
    _, nets = instance_of(device, "xvco", instances)
    tail = any(re.fullmatch(r"(.*[_/])?[pn]tail\d", net) for net in nets)
    ring = any(re.fullmatch(r"(.*[_/])?ring\d", net) for net in nets)
    if tail and ring:
        return "stage"
    if tail:
        return "starve"
    return "control"


def ring_groups(ring_devices, instances):
    """Ring device noise lumped by the part of the stage it sits in."""
    groups = {}
    for device, density in ring_devices.items():
        group = ring_group(device, instances)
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
    jitter.add_argument("--pump-run", help="folder of the pump's lock and noise runs, if not the run's own")
    jitter.add_argument("--table", help="phase noise table, RUN/phase_noise.txt if not given")
    options = parser.parse_args(arguments)

    try:
        if options.command == "points":
            text = ring_points(options.run, options.supply)
            (pathlib.Path(options.run) / "ring_points.spice").write_text(text)
            return 0
        offset, sources, ring_free, ring_devices, details = estimate(
            options.run, options.icp, options.kvco, options.r2, options.c1, options.c2, options.supply,
            pump_run=options.pump_run)
        groups = ring_groups(ring_devices, subckt_nets(pathlib.Path(options.run) / "cells.spice", "vco"))
    except (OSError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1

    total = sum(sources.values())
    jitter_s = rms_jitter(offset, total)
    variance = {name: np.trapezoid(density, offset) for name, density in sources.items()}
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(offset), np.log(ring_free))))
    print(f"noise: estimate from device noise and simulated sensitivities, run {options.run}")
    print(f"jitter_ps = {jitter_s * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_share_{name}_pct = {100 * variance[name] / sum(variance.values()):.3f}")
    print(f"ring_phase_noise_1mhz_dbc = {single_sideband_dbc(at_1mhz):.2f}")
    print(f"ring_isf_rms = {details['isf_rms']:.4f}")
    print(f"ring_isf_dc = {details['isf_dc']:.4f}")
    print(f"ring_node_ff = {details['capacitance'] * 1e15:.2f}")
    print(f"ring_kvco_isf_mhz_per_v = {details['kvco'] / 1e6:.1f}")
    print(f"ring_kvco_kick_deck_mhz_per_v = {details['kvco_direct'] / 1e6:.1f}")
    print(f"ring_kvco_bench_mhz_per_v = {options.kvco / 1e6:.1f}")
    print(f"ring_kvco_isf_ratio = {details['kvco'] / options.kvco:.4f}")
    print(f"ring_kicks = {details['kicks']}")
    lock = details["lock"]
    print(f"pump_reset_ps = {lock['reset'] * 1e12:.1f}")
    print(f"pump_lock_charge_fc = {lock['charge'] * 1e15:.2f}")
    for state, duration in sorted(lock["durations"].items()):
        print(f"pump_state_{state_name(state)}_ps = {duration * 1e12:.1f}")

    # ring power spent three ways, each against the same loop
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

    table = pathlib.Path(options.table) if options.table else pathlib.Path(options.run) / "phase_noise.txt"
    write_table(table, offset, sources, ring_free)
    if options.plot:
        from model.plots import phase_noise
        phase_noise(table, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

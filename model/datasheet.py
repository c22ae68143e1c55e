"""The datasheet's table of every row by corner, and its figures, from a sign-off run."""

import argparse
import csv
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("signoff/goshift.toml", "signoff/pump.toml")
PENDING = "signoff/pending"

# the bench part behind each row, and what it simulates
EXTRACTED_PUMP = "schematics, extracted pump"
RUNS = {
    "lock_typical": ("loop: transistors", EXTRACTED_PUMP),
    "count_typical": ("loop: transistors", EXTRACTED_PUMP),
    "lock": ("loop: transistors", EXTRACTED_PUMP),
    "count": ("loop: transistors", EXTRACTED_PUMP),
    "power": ("loop: transistors", EXTRACTED_PUMP),
    "agreement": ("loop: settling, and model", "model against schematics, extracted pump"),
    "range_low": ("blocks: ring", "schematic"),
    "range_high": ("blocks: ring", "schematic"),
    "band_overlap": ("blocks: ring", "schematic"),
    "band_cross_temperature": ("blocks: ring", "schematic"),
    "bandwidth_typical": ("blocks: model", "model"),
    "bandwidth": ("blocks: model", "model"),
    "bandwidth_cold": ("blocks: model", "model"),
    "bandwidth_hot": ("blocks: model", "model"),
    "phase_margin": ("blocks: model", "model"),
    "phase_margin_cold": ("blocks: model", "model"),
    "phase_margin_hot": ("blocks: model", "model"),
    "jitter": ("blocks: noise, and model", "model, estimate"),
    "jitter_stretch": ("blocks: noise, and model", "model, estimate"),
    "spur": ("blocks: pump, and model", "model, extracted pump"),
    "spur_cold": ("blocks: pump, and model", "model, extracted pump"),
    "spur_hot": ("blocks: pump, and model", "model, extracted pump"),
    "dnl": ("blocks: pump", EXTRACTED_PUMP),
    "skew": ("blocks: pump", EXTRACTED_PUMP),
    "dnl_mismatch": ("pump", EXTRACTED_PUMP),
    "dnl_nominal": ("pump", EXTRACTED_PUMP),
    "dnl_extracted": ("pump.toml: pump", EXTRACTED_PUMP),
    "phase_drift": ("blocks: clock path and pump, and model", "model, " + EXTRACTED_PUMP),
    "ramp_headroom": ("blocks: model", "model"),
    "ramp_lock": ("blocks: model", "model"),
    "capture_margin": ("blocks: clock path", "schematic"),
    "loop_settling": ("loop: settling", EXTRACTED_PUMP + ", ring and dividers behavioural"),
    "loop_correction": ("loop: second transistor run", EXTRACTED_PUMP),
    "logic_bench": ("logic", "RTL"),
    "logic_reset": ("logic", "RTL"),
    "setup_slack": ("flow", "routed logic"),
    "hold_slack": ("flow", "routed logic"),
    "route_violations": ("flow", "routed logic"),
}

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    pass


# limits

def read_configuration(path, root=ROOT):
    """Rows, corners and name of a configuration, its includes read first."""
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = root / path
    try:
        with open(path, "rb") as handle:
            text = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise DatasheetError(f"unreadable configuration {path}: {problem}") from problem

    rows, corners = [], {}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_configuration(name, root)
        rows.extend(inner["rows"])
        corners.update(inner["corners"])
    corners.update((corner["name"], corner) for corner in text.get("corner", []))
    for spec in text.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"a row of {path} lacks its name or figure")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']} of {path} has no limit")
        rows.append(spec)
    name = text.get("name", path.name.removesuffix(".toml").removesuffix(".limits"))
    return {"name": name, "rows": rows, "corners": corners}


def read_pending(path):
    """Keys of the pending list with their reasons."""
    path = pathlib.Path(path)
    if not path.exists():
        return {}
    pending = {}
    for line in path.read_text().splitlines():
        fields = line.split(maxsplit=1)
        if fields and not fields[0].startswith("#"):
            pending[fields[0]] = fields[1].strip() if len(fields) > 1 else ""
    return pending


# values

def read_values(path):
    """Rows of a values file as (row, corner, qualifier, value, unit, netlist)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"no values file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADER:
        raise DatasheetError(f"{path} lacks the header {','.join(VALUE_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUE_HEADER)} fields, got {len(fields)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value) or not row or not where.strip():
            raise DatasheetError(f"{path}:{number}: unreadable row {','.join(fields)}")
        corner, _, qualifier = where.strip().partition(" ")
        values.append((row, corner, qualifier, value, unit, netlist))
    return values


# margins

def margin(spec, value):
    """Distance to the limit in the row's unit, negative where the row is missed."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def escaped(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def number(value, signed=False):
    if value == int(value) and abs(value) < 1e6:
        text = str(int(value))
    else:
        text = f"{value:#.4g}".rstrip(".")
        if "e" not in text and "." in text and abs(value) >= 1000:
            text = f"{value:.0f}"
    if signed and value >= 0:
        text = "+" + text
    return text


def gather(configurations, values, pending):
    """One entry a row, in the order of the configurations, with its worst value at each corner."""
    specs = {}
    order = []
    for configuration in configurations:
        for spec in configuration["rows"]:
            if spec["name"] in specs:
                raise DatasheetError(f"row {spec['name']} is in two configurations")
            specs[spec["name"]] = (configuration, spec)
            order.append(spec["name"])

    by_row = {}
    for row, corner, qualifier, value, unit, netlist in values:
        if row not in specs:
            raise DatasheetError(f"the values hold row {row}, which no configuration limits")
        configuration, spec = specs[row]
        if spec.get("unit") and unit and unit != spec["unit"]:
            raise DatasheetError(f"row {row} is in {unit} in the values and {spec['unit']} in its limit")
        if corner not in configuration["corners"]:
            raise DatasheetError(f"row {row} has a value at {corner}, which is no corner of {configuration['name']}")
        entry = by_row.setdefault(row, {})
        distance = margin(spec, value)
        if corner not in entry or distance < entry[corner]["margin"]:
            entry[corner] = {"value": value, "margin": distance, "qualifier": qualifier, "netlist": netlist}

    table = []
    for name in order:
        configuration, spec = specs[name]
        wanted = spec.get("corners", list(configuration["corners"]))
        if "samples" in spec and "corners" not in spec:
            # mismatch samples run at the typical process alone
            wanted = [name for name, corner in configuration["corners"].items() if corner.get("process") == "tt"]
        measured = by_row.get(name, {})
        missing = [corner for corner in wanted if corner not in measured]
        missed = [corner for corner in wanted if corner in measured and measured[corner]["margin"] < 0]
        key = f"{configuration['name']}:spec:{name}"
        table.append({
            "name": name, "spec": spec, "corners": wanted, "measured": measured,
            "missing": missing, "missed": missed, "pending": pending.get(key),
            "stretch": bool(spec.get("stretch")),
        })
    return table


def status(entry):
    if entry["missed"]:
        text = "missed at " + ", ".join(entry["missed"])
    elif entry["missing"] and len(entry["missing"]) == len(entry["corners"]):
        text = "not measured"
    elif entry["missing"]:
        text = "not measured at " + ", ".join(entry["missing"])
    else:
        text = "met"
    if entry["stretch"]:
        text += ", stretch goal, gates nothing"
    if entry["pending"] is not None and text != "met":
        text += ", pending"
    return text


def run_of(entry):
    if entry["name"] in RUNS:
        return RUNS[entry["name"]]
    bench = entry["spec"]["figure"].split(".")[0]
    netlists = sorted({each["netlist"] for each in entry["measured"].values()})
    return bench, ", ".join(netlists) or "not run"


# table

def corner_cell(entry, corner):
    if corner not in entry["corners"]:
        return ""
    if corner not in entry["measured"]:
        return "not measured"
    measured = entry["measured"][corner]
    text = f"{number(measured['value'])} ({number(measured['margin'], signed=True)})"
    if measured["qualifier"]:
        text += f", {measured['qualifier']}"
    if measured["margin"] < 0:
        text += ", missed"
    return text


def write_table(table, corners, label, sources, output, pending=None):
    lines = [
        f".. generated by model/datasheet.py (make datasheet) from the {label}, "
        f"values {', '.join(sources)}; do not edit",
        "",
        f".. list-table:: Rows of the specification by corner, {label}",
        "   :header-rows: 1",
        "   :widths: 34 14 " + " ".join("14" for _ in corners) + " 16 20",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner.capitalize()}, value (margin)" for corner in corners]
    lines += ["     - Status", "     - Run"]
    for entry in table:
        spec = entry["spec"]
        run, source = run_of(entry)
        lines.append(f"   * - ``{entry['name']}``: {escaped(spec.get('about', ''))}".rstrip())
        lines.append(f"     - {limit_text(spec)}")
        for corner in corners:
            lines.append(f"     - {corner_cell(entry, corner)}".rstrip())
        lines.append(f"     - {status(entry)}")
        lines.append(f"     - {run} ({source})")
    if pending:
        lines += ["", ".. list-table:: Open items of the project at the time of the table", "   :header-rows: 1",
                  "   :widths: 30 70", "",
                  "   * - Open item", "     - Reason"]
        for key, reason in pending.items():
            lines += [f"   * - ``{key}``", f"     - {escaped(reason)}"]
    lines.append("")
    pathlib.Path(output).write_text("\n".join(lines))


def table_main(options):
    configurations = [read_configuration(path, options.root) for path in options.config]
    corners = []
    for configuration in configurations:
        corners += [corner for corner in configuration["corners"] if corner not in corners]
    values = []
    for path in options.values:
        values += read_values(path)
    pending = read_pending(pathlib.Path(options.root) / options.pending)
    table = gather(configurations, values, pending)
    sources = [os.path.normpath(path) for path in options.values]
    write_table(table, corners, options.run, sources, options.output, pending)
    for entry in table:
        if entry["missed"] or entry["missing"]:
            print(f"datasheet: {entry['name']} {status(entry)}")
    print(f"datasheet: wrote {options.output} with {len(table)} rows")


# figures

CODES = 32
CODE_LSB = 31.25e-12
FIGURE_CORNERS = ("typical", "slow", "fast")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_log(path):
    """Figures printed as 'name = number' in a bench's log."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"no bench log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: not a number in {line!r}") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} printed no {name}")
    return figures[name]


def offsets(figures, path):
    """The 32 locked offsets (s) after trim, in code order."""
    result = []
    for code in range(CODES):
        result.append(figure(figures, f"offset_{code:02d}_ps", path) * 1e-12)
    return result


def dnl(values, period=CODES * CODE_LSB):
    """DNL in LSB of each circular step; the last wraps to the first plus one period."""
    count = len(values)
    if count < 2:
        raise DatasheetError("dnl needs two codes or more")
    lsb = period / count
    steps = []
    for code in range(count):
        step = values[(code + 1) % count] - values[code]
        if code == count - 1:
            step += period
        steps.append(step / lsb - 1)
    return steps


def agree(name, mine, printed, tolerance, path):
    if abs(mine - printed) > tolerance:
        raise DatasheetError(f"{name} redone from {path} is {mine:.6g}, the bench printed {printed:.6g}")


def corner_runs(runs, bench="blocks"):
    folders = {}
    for corner in FIGURE_CORNERS:
        folder = pathlib.Path(runs) / bench / corner
        if not (folder / "command.log").exists():
            raise DatasheetError(f"no {bench} run at {corner} in {runs}")
        folders[corner] = folder
    return folders


def phase_noise_figure(runs, label, output):
    from model import noise, plots

    folder = pathlib.Path(runs) / "blocks" / "typical"
    table = folder / "noise" / "phase_noise.txt"
    if not table.exists():
        raise DatasheetError(f"no phase noise table {table}")
    names = table.read_text().splitlines()[0].lstrip("# ").split("(")[0].split()
    try:
        data = np.loadtxt(table, ndmin=2)
    except ValueError as problem:
        raise DatasheetError(f"unreadable {table}: {problem}") from problem
    if names[:3] != ["offset_hz", "total", "ring_free"] or data.shape[1] != len(names):
        raise DatasheetError(f"{table} has {data.shape[1]} columns for the names {names}")
    offset = data[:, 0]
    sources = {"total": data[:, 1]}
    sources.update((name, data[:, index]) for index, name in enumerate(names[3:], 3))
    jitters = {name: noise.rms_jitter(offset, density) for name, density in sources.items()}
    log = folder / "command.log"
    agree("jitter_ps", jitters["total"] * 1e12, figure(read_log(log), "jitter_ps", log), 0.01, table)
    title = (f"Phase noise at the output by source, rms jitter from {offset[0] / 1e3:g} kHz to "
             f"{offset[-1] / 1e6:g} MHz (shaded)\nestimate from device noise and simulated sensitivities "
             f"(model, schematics and extracted pump)\n{label}, blocks bench at typical")
    plots.phase_noise_jitter(offset, {name: sources[name] for name in sources if np.any(sources[name] > 0)},
                             {name: jitters[name] for name in sources if np.any(sources[name] > 0)},
                             output, title)
    return {"jitter_ps": jitters["total"] * 1e12}


def spur_figure(runs, label, output):
    from model import plots, spur

    spurs = {}
    for corner, folder in corner_runs(runs).items():
        log = folder / "command.log"
        figures = read_log(log)
        times, current = spur.read_waveform(folder / "pump" / "pump_pass2.dat")
        windows = spur.read_windows(folder / "pump" / "spur_windows.txt")
        values = spur.code_spurs(times, current, windows, figure(figures, "kvco_mhz_per_v", log) * 1e6,
                                 figure(figures, "filter_r2_kohm", log) * 1e3,
                                 figure(figures, "filter_c1_pf", log) * 1e-12,
                                 figure(figures, "filter_c2_pf", log) * 1e-12)
        if sorted(values) != list(range(CODES)):
            raise DatasheetError(f"the spur windows of {folder} hold codes {sorted(values)}")
        code, worst = spur.worst(values)
        agree(f"spur_dbc at {corner}", worst, figure(figures, "spur_dbc", log), 0.01, folder)
        agree(f"spur_code at {corner}", code, figure(figures, "spur_code", log), 0, folder)
        spurs[corner] = values
    title = (f"Reference spur by phase code, at each corner's own temperature\n"
             f"model with the extracted pump's current and the schematic ring's gain\n"
             f"{label}, blocks bench")
    plots.spur_codes(spurs, output, title)
    return {corner: max(values.values()) for corner, values in spurs.items()}


def steps_figure(runs, label, output):
    from model import plots

    steps = {}
    for corner, folder in corner_runs(runs).items():
        log = folder / "command.log"
        figures = read_log(log)
        steps[corner] = dnl(offsets(figures, log))
        agree(f"dnl_lsb at {corner}", max(abs(step) for step in steps[corner]),
              figure(figures, "dnl_lsb", log), 1e-3, log)
    samples = {}
    for log in sorted(pathlib.Path(runs).glob("pump/typical_sample_*/command.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        figures = read_log(log)
        samples[log.parent.name] = dnl(offsets(figures, log))
        agree(f"dnl_lsb of {log.parent.name}", max(abs(step) for step in samples[log.parent.name]),
              figure(figures, "dnl_lsb", log), 1e-3, log)
    title = (f"DNL of the 32 phase steps after trim (schematics, extracted pump)\n"
             f"{label}, blocks bench at each corner,\n"
             f"and pump bench, {len(samples)} mismatch samples at typical")
    plots.phase_steps(steps, output, title, samples)
    return {corner: max(abs(step) for step in values) for corner, values in steps.items()}


def ramp_traces(folder, vdd, ramp_time):
    """Both temperature ramps of the time model, redone with the blocks run's parameters."""
    from model import plant, timeline

    log = folder / "command.log"
    figures = read_log(log)
    curves = plant.load_curves(folder / "curves_ends.csv")
    gains = {timeline.COLD: figure(figures, "icp_cold_ua", log) * 1e-6,
             timeline.HOT: figure(figures, "icp_hot_ua", log) * 1e-6}
    # the ramp is judged against the window that both ends' pump runs share
    window = (max(figure(figures, f"window_low_{end}_v", log) for end in ("cold", "hot")),
              min(figure(figures, f"window_high_{end}_v", log) for end in ("cold", "hot")))
    parameters = (curves, gains, figure(figures, "filter_r2_kohm", log) * 1e3,
                  figure(figures, "filter_c1_pf", log) * 1e-12, figure(figures, "filter_c2_pf", log) * 1e-12, vdd,
                  window)

    traces = {}
    results = []
    for start, turn in ((timeline.COLD, timeline.HOT), (timeline.HOT, timeline.COLD)):
        controller, _ = timeline.cold_start(timeline.make_plant(*parameters, start))
        if not controller.locked:
            raise DatasheetError(f"the time model did not lock at {start:g} C with the parameters of {folder}")
        trace = {"temperature_c": [], "vctrl_low": [], "vctrl_high": [], "locked": []}
        stepping = controller.step

        def recorded(temperature=None, stepping=stepping, trace=trace, controller=controller):
            result = stepping(temperature)
            trace["temperature_c"].append(temperature)
            trace["vctrl_low"].append(result.vctrl_low)
            trace["vctrl_high"].append(result.vctrl_high)
            trace["locked"].append(controller.locked)
            return result

        controller.step = recorded
        result = timeline.ramp(controller, start, turn, ramp_time)
        results.append(result)
        trace = {key: np.array(values, dtype=float) for key, values in trace.items()}
        trace["time_s"] = np.arange(len(trace["locked"])) * plant.REFERENCE_PERIOD
        trace["window"] = controller.device.window
        trace["headroom_mv"] = result.headroom * 1e3
        trace["losses"] = result.losses + result.slips
        traces[f"{start:g} to {turn:g} C and back in {ramp_time * 1e3:g} ms"] = trace
    worst = timeline.worst_ramp(results)
    agree("ramp_headroom_mv", worst.headroom * 1e3, figure(figures, "ramp_headroom_mv", log), 2.0, log)
    agree("ramp_unlocks", worst.slips + worst.losses, figure(figures, "ramp_unlocks", log), 0, log)
    return traces


def thinned(trace, points=1000):
    """Every trace cut to about points bins, keeping each bin's extremes of vctrl."""
    size = max(1, len(trace["time_s"]) // points)
    count = len(trace["time_s"]) // size * size
    result = dict(trace)
    for key, pick in (("time_s", np.min), ("temperature_c", np.mean), ("vctrl_low", np.min),
                      ("vctrl_high", np.max), ("locked", np.min)):
        result[key] = pick(trace[key][:count].reshape(-1, size), axis=1)
    return result


def ramp_figure(runs, label, output, settings, ramp_time=1e-3):
    from model import plots

    ramps = {}
    for corner, folder in corner_runs(runs).items():
        for name, trace in ramp_traces(folder, settings[corner]["vdd"], ramp_time).items():
            ramps.setdefault(name, {})[corner] = thinned(trace)
    title = (f"Temperature ramps with the band held, time model (model) with each corner's ring, "
             f"pump and filter\n{label}, blocks bench at each corner")
    plots.temperature_ramp(ramps, output, title)
    return {f"{corner} headroom_mv": min(ramp[corner]["headroom_mv"] for ramp in ramps.values())
            for corner in settings if corner in next(iter(ramps.values()))}


# further figures of the same run, beside the rows

TRIM_HELD = "blocks: pump at -40 and 125 C, trim held (extracted pump)"
FILTER = "blocks: filter at the lock voltage (schematics, extracted pump)"
CHARACTERISTICS = (
    ("blocks", "lock_band", "Band chosen for 1.0 GHz", "", "blocks: ring (schematic)"),
    ("blocks", "lock_vctrl_v", "Control voltage at 1.0 GHz", "V", "blocks: ring (schematic)"),
    ("blocks", "kvco_mhz_per_v", "Oscillator gain at 1.0 GHz, steady state", "MHz/V", "blocks: ring (schematic)"),
    ("blocks", "icp_ua", "Pump current I_CP, from the code steps", "uA", "blocks: pump (extracted pump)"),
    ("blocks", "trim_picked", "Trim picked from the measured steps", "", "blocks: pump (extracted pump)"),
    ("blocks", "filter_r2_kohm", "Filter R2 at 1.5 MHz", "kohm", FILTER),
    ("blocks", "filter_c1_pf", "Filter C1 with every load on vctrl, code 19", "pF", FILTER),
    ("blocks", "filter_c1_fine0_pf", "Filter C1 with every IDAC unit off", "pF", FILTER),
    ("blocks", "filter_c1_fine7_pf", "Filter C1 with every IDAC unit on", "pF", FILTER),
    ("blocks", "filter_c2_pf", "Filter C2", "pF", FILTER),
    ("blocks", "preset_settle_us", "Filter preset settling", "us", FILTER),
    ("blocks", "ibias_ua", "Bias current into the pump", "uA", "blocks: bias (schematic)"),
    ("blocks", "bias_startup_ns", "Bias start-up after bias_en", "ns", "blocks: bias (schematic)"),
    ("blocks", "divider_fmax_ghz", "Highest input frequency the divider divides", "GHz",
     "blocks: divider (schematic)"),
    ("blocks", "buffer_rise_ps", "Output rise time into 200 fF", "ps", "blocks: clock path (schematic)"),
    ("blocks", "buffer_fall_ps", "Output fall time into 200 fF", "ps", "blocks: clock path (schematic)"),
    ("blocks", "ring_phase_noise_1mhz_dbc", "Free-running ring phase noise at 1 MHz, estimate", "dBc/Hz",
     "blocks: noise (model)"),
    ("blocks", "cold_start_lock_us", "Power-up to locked, slower of -40 and 125 C", "us",
     "blocks: time model (model)"),
    ("blocks", "ramp_phase_error_ps", "Largest phase move through the temperature ramps", "ps",
     "blocks: time model (model)"),
    ("blocks", "code_walk_losses", "Losses of lock walking the code from 19 to 31, 0 and back", "",
     "blocks: time model (model)"),
    ("blocks", "code_walk_lead_error_ps", "Settled lead against the phase equation after the walk", "ps",
     "blocks: time model (model)"),
    ("blocks", "dnl_cold_lsb", "Largest DNL at -40 C with the trim held", "LSB", TRIM_HELD),
    ("blocks", "dnl_hot_lsb", "Largest DNL at 125 C with the trim held", "LSB", TRIM_HELD),
    ("blocks", "fine_span_cold_ps", "Fine span at -40 C with the trim held", "ps", TRIM_HELD),
    ("blocks", "fine_span_hot_ps", "Fine span at 125 C with the trim held", "ps", TRIM_HELD),
    ("blocks", "skew_cold_ps", "Detector skew at -40 C with the trim held", "ps", TRIM_HELD),
    ("blocks", "skew_hot_ps", "Detector skew at 125 C with the trim held", "ps", TRIM_HELD),
    ("loop", "power_mw", "Supply power in lock", "mW", "loop: transistors (schematics, extracted pump)"),
    ("loop", "static_offset_ps", "Lead of fdiv1 in lock at code 19", "ps",
     "loop: transistors (schematics, extracted pump)"),
)
SLOPE = re.compile(r"^slope_(\d{2})_ua$")


def held_trim_check(figures, path):
    """dnl_temperature_lsb must be the worse of the two ends' DNL."""
    worse = max(figure(figures, "dnl_cold_lsb", path), figure(figures, "dnl_hot_lsb", path))
    agree("dnl_temperature_lsb", worse, figure(figures, "dnl_temperature_lsb", path), 1e-3, path)


def slopes(figures, path):
    """The pump's slope (uA) at each code it measured, and the least and greatest with their codes."""
    codes = sorted(int(match.group(1)) for match in map(SLOPE.match, figures) if match)
    if not codes:
        raise DatasheetError(f"{path} printed no slope_NN_ua")
    by_code = {code: figures[f"slope_{code:02d}_ua"] for code in codes}
    extremes = {}
    for extreme, pick in (("min", min), ("max", max)):
        value = figure(figures, f"slope_{extreme}_ua", path)
        code = figure(figures, f"slope_{extreme}_code", path)
        if code not in by_code:
            raise DatasheetError(f"{path} gives slope_{extreme}_code {code:g}, a code with no slope printed")
        agree(f"slope_{extreme}_ua", pick(by_code.values()), value, 1e-3, path)
        agree(f"slope at slope_{extreme}_code", by_code[code], value, 1e-3, path)
        extremes[extreme] = (value, int(code))
    return by_code, extremes


def slope_lines(logs, label):
    measured = {corner: slopes(*logs["blocks", corner]) for corner in FIGURE_CORNERS}
    codes = sorted(set().union(*(by_code for by_code, _ in measured.values())))
    lines = [
        f".. list-table:: Pump charge slope at each code's lock lead (uA), blocks: pump (extracted pump), "
        f"{label}",
        "   :header-rows: 1",
        "",
        "   * - Code",
    ]
    lines += [f"     - {corner.capitalize()}" for corner in FIGURE_CORNERS]
    for code in codes:
        lines.append(f"   * - {code}")
        for corner in FIGURE_CORNERS:
            figures, path = logs["blocks", corner]
            lines.append(f"     - {number(figure(figures, f'slope_{code:02d}_ua', path))}")
    for extreme, text in (("min", "Least (code)"), ("max", "Greatest (code)")):
        lines.append(f"   * - {text}")
        for corner in FIGURE_CORNERS:
            value, code = measured[corner][1][extreme]
            lines.append(f"     - {number(value)} ({code})")
    return lines, len(codes)


def characteristics(runs, label, output):
    logs = {}
    for bench in sorted({bench for bench, *_ in CHARACTERISTICS}):
        for corner, folder in corner_runs(runs, bench).items():
            path = folder / "command.log"
            logs[bench, corner] = (read_log(path), path)
    lines = [
        f".. generated by model/datasheet.py (make datasheet) from the {label}, "
        f"bench folders {os.path.normpath(runs)}; do not edit",
        "",
        f".. list-table:: Further figures by corner, {label}",
        "   :header-rows: 1",
        "",
        "   * - Quantity",
        "     - Unit",
    ]
    lines += [f"     - {corner.capitalize()}" for corner in FIGURE_CORNERS]
    lines.append("     - Run")
    for bench, name, text, unit, run in CHARACTERISTICS:
        lines += [f"   * - {text}", f"     - {unit}".rstrip()]
        for corner in FIGURE_CORNERS:
            figures, path = logs[bench, corner]
            lines.append(f"     - {number(figure(figures, name, path))}")
        lines.append(f"     - {run}")
    for corner in FIGURE_CORNERS:
        held_trim_check(*logs["blocks", corner])
    slope_table, codes = slope_lines(logs, label)
    lines += [""] + slope_table + [""]
    pathlib.Path(output).write_text("\n".join(lines))
    return {"quantities": len(CHARACTERISTICS), "slope codes": codes}


def figures_main(options):
    configuration = read_configuration(options.config, options.root)
    output = pathlib.Path(options.output)
    output.mkdir(parents=True, exist_ok=True)
    drawn = {
        "phase_noise.png": phase_noise_figure(options.runs, options.run, output / "phase_noise.png"),
        "spur_codes.png": spur_figure(options.runs, options.run, output / "spur_codes.png"),
        "phase_steps.png": steps_figure(options.runs, options.run, output / "phase_steps.png"),
        "datasheet_characteristics.rst": characteristics(options.runs, options.run,
                                                         output / "datasheet_characteristics.rst"),
        "temperature_ramp.png": ramp_figure(options.runs, options.run, output / "temperature_ramp.png",
                                            configuration["corners"]),
    }
    for name, summary in drawn.items():
        text = ", ".join(f"{key} {value:.4g}" for key, value in summary.items())
        print(f"datasheet: wrote {output / name} ({text})")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="the rows by corner as an RST table")
    table.add_argument("values", nargs="+", help="values.csv of each configuration's run")
    table.add_argument("--run", required=True, help="the run named in the table")
    table.add_argument("--output", default="doc/datasheet_rows.rst")
    table.add_argument("--config", nargs="+", default=list(CONFIGURATIONS))
    table.add_argument("--pending", default=PENDING)
    table.add_argument("--root", default=str(ROOT), help="project root for the configurations")
    figures = commands.add_parser("figures", help="the datasheet's plots from a run's bench folders")
    figures.add_argument("runs", help="folder of a run's benches (blocks/CORNER, pump/...)")
    figures.add_argument("--run", required=True, help="the run named in each title")
    figures.add_argument("--output", default="doc")
    figures.add_argument("--config", default=CONFIGURATIONS[0], help="configuration that holds the corners")
    figures.add_argument("--root", default=str(ROOT), help="project root for the configuration")
    options = parser.parse_args(arguments)

    if not options.run.strip():
        print("datasheet: the run must be named", file=sys.stderr)
        return 1
    try:
        if options.command == "table":
            table_main(options)
        else:
            figures_main(options)
    except (OSError, ValueError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

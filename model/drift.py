"""Phase drift of the sampling clock between the temperature ends.

The output edge trails the reference pin edge by

    t_refbuf + t_buffer + t_skew - t_retimer - dt

where t_skew is the lag of clk_out behind clk_div at the ring, t_retimer the
delay from clk_div to fdiv1, and dt the lead of fdiv1 over the buffered
reference at the detectors for the code held. The divider's own delay drops
out as long as the retimer captures its output on the same clk_div edge,
which the capture margin at each end must show.
"""

import argparse
import json
import math
import sys

ENDS = ("cold", "hot")
DELAYS = ("refbuf", "buffer", "skew", "retimer", "capture_margin")


class DriftError(ValueError):
    pass


def phase(refbuf, buffer, skew, retimer, lead):
    return refbuf + buffer + skew - retimer - lead


def path_phase(end):
    return phase(end["refbuf"], end["buffer"], end["skew"], end["retimer"], 0.0)


def check_end(name, end):
    if not isinstance(end, dict):
        raise DriftError(f"the {name} end is not a table")
    for key in DELAYS:
        value = end.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DriftError(f"the {name} end has no usable {key}")
    for key in ("refbuf", "buffer", "retimer"):
        if end[key] <= 0:
            raise DriftError(f"the {name} end has a {key} delay that is not positive")
    if end["capture_margin"] <= 0:
        raise DriftError(f"the retimer misses the divider edge at the {name} end, "
                         "so the phase equation does not hold there")
    offsets = end.get("offsets")
    if not isinstance(offsets, dict) or not offsets:
        raise DriftError(f"the {name} end has no pump offsets")
    for code, lead in offsets.items():
        if not str(code).isdigit() or not 0 <= int(code) <= 31:
            raise DriftError(f"the {name} end has an offset for code {code!r}")
        if not isinstance(lead, (int, float)) or not math.isfinite(lead):
            raise DriftError(f"the {name} end has no usable offset for code {code}")


def code_drifts(ends):
    """Move of the phase from the cold to the hot end for each code, seconds."""
    for name in ENDS:
        if name not in ends:
            raise DriftError(f"no {name} end")
        check_end(name, ends[name])
    cold, hot = ends["cold"], ends["hot"]
    cold_codes = {int(code) for code in cold["offsets"]}
    hot_codes = {int(code) for code in hot["offsets"]}
    if cold_codes != hot_codes:
        raise DriftError("the two ends hold offsets of different codes")
    cold_offsets = {int(code): lead for code, lead in cold["offsets"].items()}
    hot_offsets = {int(code): lead for code, lead in hot["offsets"].items()}
    drifts = {}
    for code in sorted(cold_codes):
        hot_phase = phase(hot["refbuf"], hot["buffer"], hot["skew"], hot["retimer"], hot_offsets[code])
        cold_phase = phase(cold["refbuf"], cold["buffer"], cold["skew"], cold["retimer"], cold_offsets[code])
        drifts[code] = hot_phase - cold_phase
    return drifts


def worst_code(drifts):
    """Code of the largest move; the lower code where two are equal."""
    if not drifts:
        raise DriftError("no codes")
    return min(drifts, key=lambda code: (-abs(drifts[code]), code))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("inputs", help="JSON file of both ends' delays and offsets, in seconds")
    options = parser.parse_args(arguments)
    try:
        with open(options.inputs) as handle:
            data = json.load(handle)
        ends = data.get("ends") if isinstance(data, dict) else None
        if not isinstance(ends, dict):
            raise DriftError("the inputs hold no ends")
        drifts = code_drifts(ends)
    except (OSError, json.JSONDecodeError, DriftError) as problem:
        print(f"drift model: {problem}", file=sys.stderr)
        return 1

    path = path_phase(ends["hot"]) - path_phase(ends["cold"])
    code = worst_code(drifts)
    for each in sorted(drifts):
        print(f"phase_drift_{each:02d}_ps = {drifts[each] * 1e12:.3f}")
    print(f"phase_drift_path_ps = {path * 1e12:.3f}")
    print(f"phase_drift_pump_ps = {(drifts[code] - path) * 1e12:.3f}")
    print(f"phase_drift_code = {code}")
    print(f"phase_drift_ps = {abs(drifts[code]) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

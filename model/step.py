"""Cycle-by-cycle phase-step response of the linear loop, and its agreement with a run."""

import argparse
import pathlib
import sys

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from model import loop

OSCILLATOR_FREQUENCY = loop.DIVIDE_RATIO / loop.REFERENCE_PERIOD


def cycle_map(icp, kvco, r2, c1, c2, reference_period=loop.REFERENCE_PERIOD):
    """Matrix that takes (vctrl, v_C2, lead) from one reference edge to the next.

    The pump returns its charge, -I_CP times the lead, onto C1 at the edge. The
    filter then relaxes through R2 for one period while the lead grows by
    K_VCO/f_VCO times the integral of vctrl. Voltages are deviations from lock.
    """
    loop.check_parameters(icp, kvco, r2, c1, c2)
    relax = np.array([
        [-1 / (r2 * c1), 1 / (r2 * c1), 0.0],
        [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
        [kvco / OSCILLATOR_FREQUENCY, 0.0, 0.0],
    ])
    pump = np.eye(3)
    pump[0, 2] = -icp / c1
    return expm(relax * reference_period) @ pump


def step_response(icp, kvco, r2, c1, c2, initial_error, cycles, **options):
    """Lead at each of `cycles` reference edges after a phase step, the step first."""
    if cycles < 1:
        raise ValueError(f"the response needs one cycle or more, got {cycles}")
    update = cycle_map(icp, kvco, r2, c1, c2, **options)
    state = np.array([0.0, 0.0, float(initial_error)])
    leads = np.empty(cycles)
    for cycle in range(cycles):
        leads[cycle] = state[2]
        state = update @ state
    return leads


def largest_difference_pct(measured, modelled):
    """Largest difference of two step responses in percent of the measured step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 2:
        raise ValueError("the responses must be two equal lists of two cycles or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a response holds a value that is not a number")
    if measured[0] == 0:
        raise ValueError("the measured response has no initial error")
    return float(np.max(np.abs(measured - modelled)) / abs(measured[0]) * 100)


def window_move(leads, window):
    """Mean of the last window leads less the mean of the window before them."""
    if len(leads) < 2 * window:
        raise ValueError(f"a window move needs {2 * window} leads, got {len(leads)}")
    return float(np.mean(leads[-window:]) - np.mean(leads[-2 * window:-window]))


def settled_cycles(leads, window=16, limit=3.125e-12):
    """Fewest cycles after which the window move stays under limit, or None."""
    leads = np.asarray(leads, dtype=float)
    result = None
    for length in range(len(leads), 2 * window - 1, -1):
        if abs(window_move(leads[:length], window)) >= limit:
            break
        result = length
    return result


def fitted_gain(measured, kvco, r2, c1, c2, around, span=3.0):
    """Pump gain at which the model's step best matches a measured one.

    The largest difference in percent of the step is the figure that the
    agreement is judged by, so it is the one minimised. A coarse scan from
    around/span to around*span finds the valley before a bounded search.
    """
    measured = np.asarray(measured, dtype=float)
    if around <= 0 or span <= 1:
        raise ValueError("the fit needs a positive gain to start from and a span above 1")

    def error(log_gain):
        modelled = step_response(np.exp(log_gain), kvco, r2, c1, c2, measured[0], len(measured))
        return largest_difference_pct(measured, modelled)

    grid = np.linspace(np.log(around / span), np.log(around * span), 121)
    errors = [error(value) for value in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ValueError("the best gain lies at the edge of the search")
    result = minimize_scalar(error, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options={"xatol": 1e-6})
    return float(np.exp(result.x)), float(result.fun)


def read_leads(path):
    """Times and leads of a run's phase table (header line, then time_s lead_s)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no phase table {path}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds fewer than two cycles of time and lead")
    return table[:, 0], table[:, 1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    loop.add_loop_arguments(parser)
    parser.add_argument("--phase", help="phase table of the run")
    parser.add_argument("--offset", type=float, help="settled lead of the run, s")
    parser.add_argument("--output", help="table of the run's and the model's leads")
    parser.add_argument("--predict", type=float, metavar="ERROR",
                        help="print the cycles that a step of this size takes to settle, s")
    parser.add_argument("--fit", action="store_true",
                        help="also print the pump gain that best matches the run")
    options = parser.parse_args(arguments)

    if options.predict is not None:
        try:
            leads = step_response(options.icp, options.kvco, options.r2, options.c1, options.c2,
                                  options.predict, 1000)
        except ValueError as problem:
            print(f"step: {problem}", file=sys.stderr)
            return 1
        cycles = settled_cycles(leads)
        if cycles is None:
            print("step: the model does not settle within 1000 cycles", file=sys.stderr)
            return 1
        print(f"step_settle_cycles = {cycles}")
        return 0
    if options.phase is None or options.offset is None:
        parser.error("--phase and --offset are needed unless --predict is given")

    try:
        times, leads = read_leads(options.phase)
        measured = leads - options.offset
        modelled = step_response(options.icp, options.kvco, options.r2, options.c1, options.c2,
                                 measured[0], len(measured))
        error = largest_difference_pct(measured, modelled)
    except (OSError, ValueError) as problem:
        print(f"step: {problem}", file=sys.stderr)
        return 1

    # The fitted gain is a figure beside the agreement, so a run whose step no
    # gain within the span matches still prints the agreement, and says so.
    gain = None
    if options.fit:
        try:
            gain, fit_error = fitted_gain(measured, options.kvco, options.r2, options.c1,
                                          options.c2, options.icp)
        except ValueError as problem:
            print(f"settling_fit_failed: {problem}")

    if options.output:
        table = np.column_stack([times, leads, modelled + options.offset])
        np.savetxt(options.output, table, header="time_s lead_s model_lead_s", comments="")
    print(f"step_cycles = {len(measured)}")
    print(f"step_initial_ps = {measured[0] * 1e12:.3f}")
    print(f"step_error_pct = {error:.3f}")
    if gain is not None:
        print(f"settling_gain_ua = {gain * 1e6:.3f}")
        print(f"settling_fit_error_pct = {fit_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

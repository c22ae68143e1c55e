import json
import os

import cocotb

from expect import corner_curves
from harness import ACQUIRING, LOCKED, SETTLING, STOPPED, Checks, Harness
from model.plant import formula_curves

OUTPUTS = {"reg_rdata": 0, "band": 0, "coarse_t": 0, "fine_t": 0, "trim": 7, "preset": 1, "pump_en": 0,
           "pfd_en": 0, "osc_en": 0, "bias_en": 0, "locked": 0, "search_fail": 0}


class Unknowns(Checks):
    def __init__(self, case, log):
        super().__init__(case, log)
        self.unknowns = 0
        self.resets = 0
        self.unknown_outputs = []

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.case, "checks": self.total, "failed": self.failed,
                                         "unknowns": self.unknowns, "resets": self.resets,
                                         "unknown_outputs": self.unknown_outputs}) + "\n")


def read_outputs(dut):
    values = {}
    for name in OUTPUTS:
        value = getattr(dut, name).value
        values[name] = int(value) if value.is_resolvable else None
    return values


async def reset_here(dut, harness, checks, label):
    """Assert rst_n 7.3 ns into a period, hold it two periods, and release it mid-period."""
    seen = []
    checks.resets += 1
    state = harness.history[-1].state if harness.history else None
    harness.at(7300, lambda: setattr(dut.rst_n, "value", 0))
    harness.at(7301, lambda: seen.append(read_outputs(dut)))
    await harness.run(1)
    for _ in range(2):
        await harness.run(1)
        seen.append(read_outputs(dut))
    harness.at(13000, lambda: setattr(dut.rst_n, "value", 1))
    in_reset = list(seen)
    for _ in range(3):
        await harness.run(1)
        seen.append(read_outputs(dut))

    unknown = sorted({name for values in seen for name, value in values.items() if value is None})
    checks.unknowns += len(unknown)
    if unknown:
        checks.unknown_outputs.append(f"{label}: {', '.join(unknown)} unknown after reset")
    wrong = sorted({name for values in in_reset for name, value in values.items()
                    if value is not None and value != OUTPUTS[name]})
    if wrong:
        checks.failed.append(f"{label}: {', '.join(wrong)} not at their reset values")
    checks.log.info("%s: reset from sequencer state %s, %d unknown", label, state, len(unknown))


def internal(dut, path):
    handle = dut
    for name in path.split("."):
        handle = getattr(handle, name)
    value = handle.value
    return int(value) if value.is_resolvable else -1


@cocotb.test()
async def reset_from_every_state(dut):
    checks = Unknowns("reset_from_every_state", dut._log)
    typical, _ = corner_curves("typical")
    try:
        # power-up, every flop unknown
        harness = Harness(dut, typical)
        await reset_here(dut, harness, checks, "power-up")

        targets = [
            ("preset wait", typical, lambda: internal(dut, "sequencer.state") == SETTLING),
            ("search settling", typical, lambda: internal(dut, "band_search.state") == 1),
            ("search counting", typical, lambda: internal(dut, "band_search.state") == 2),
            # choosing lasts one period, and the reset comes in the period after the last count
            ("search choosing", typical, lambda: internal(dut, "band_search.state") == 2
             and internal(dut, "band_search.timer") == 127),
            ("acquiring", typical, lambda: internal(dut, "sequencer.state") == ACQUIRING),
            ("locked", typical, lambda: internal(dut, "sequencer.state") == LOCKED),
            ("stopped", formula_curves("unreachable"), lambda: internal(dut, "sequencer.state") == STOPPED),
        ]
        for label, curves, reached in targets:
            harness = Harness(dut, curves)
            await harness.reset()
            found = await harness.run(6000, until=lambda period: reached())
            checks(found, f"{label}: state never reached")
            await reset_here(dut, harness, checks, label)

        # states reached from lock
        harness = Harness(dut, typical)
        await harness.reset()
        checks(await harness.run(4000, until=lambda period: period.locked == 1), "no lock before the walk")
        await harness.write(0, 31)
        await harness.run(100)
        await reset_here(dut, harness, checks, "code walk")

        await harness.reset()
        checks(await harness.run(4000, until=lambda period: period.locked == 1), "no lock before the extra edge")
        harness.reference[harness.cycle + 2] = (0.0, 12e-9)
        found = await harness.run(20, until=lambda period: internal(dut, "detector_check.hold") == 1)
        checks(found, "detector hold never reached")
        await reset_here(dut, harness, checks, "detector hold")

        await harness.reset()
        checks(await harness.run(4000, until=lambda period: period.locked == 1), "no lock before the stop")
        harness.reference_stopped = True
        found = await harness.run(20, until=lambda period: internal(dut, "reference_watchdog.stalled") == 1)
        checks(found, "watchdog stall never reached")
        await reset_here(dut, harness, checks, "reference stopped")
        harness.reference_stopped = False

        await harness.reset()
        await harness.write(2, 0)
        await harness.run(10)
        await reset_here(dut, harness, checks, "disabled")
    except Exception as error:
        checks(False, f"crashed: {error!r}")
        raise
    finally:
        checks.save()
    assert not checks.failed and not checks.unknowns, \
        f"{len(checks.failed)} checks failed, {checks.unknowns} outputs unknown"

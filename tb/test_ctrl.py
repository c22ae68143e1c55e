import functools
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge

from expect import PRESET_WAIT, WINDOW, corner_curves, exact_curves, flat_curves
import harness as bench
import timed
from harness import PERIOD_PS, SEARCHING, STOPPED, Checks, Harness
from model.plant import formula_curves

# start-up budget: preset wait, five probes, sixteen windows
START_CYCLES = PRESET_WAIT + 5 * (WINDOW + 10) + 16 * WINDOW + 64


def case(function):
    @cocotb.test()
    @functools.wraps(function)
    async def wrapper(dut):
        checks = Checks(function.__name__, dut._log)
        bench.protocol_errors.clear()
        try:
            await function(dut, checks)
            checks(not bench.protocol_errors, f"outputs broke their encoding: {bench.protocol_errors[:3]}")
        except Exception as error:
            checks(False, f"crashed: {error!r}")
            raise
        finally:
            checks.save()
        assert not checks.failed, f"{len(checks.failed)} checks failed"
    return wrapper


async def start_up(dut, checks, curves, temperature=27.0, code=None, vctrl=0.0, divider_phase=0.0,
                   label="start-up"):
    harness = Harness(dut, curves, temperature=temperature, vctrl=vctrl, divider_phase=divider_phase)
    await harness.reset()
    if code is not None:
        await harness.write(0, code)
    locked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
    checks(locked, f"{label}: no lock within {START_CYCLES} cycles")
    return harness


def check_search(harness, checks, label, after=0):
    searches = harness.searches(after)
    checks(searches, f"{label}: no band search seen")
    for cycle, waited in searches:
        checks(waited >= PRESET_WAIT,
               f"{label}: search at cycle {cycle} began {waited} cycles after preset, not {PRESET_WAIT}")


def check_band(harness, checks, label, temperature=None):
    chosen, reachable = harness.expected(temperature)
    band = harness.history[-1].band
    checks(band in chosen, f"{label}: band {band} chosen, the bracket rule gives {sorted(chosen)}")
    return chosen, reachable


async def check_held(harness, checks, label, cycles=384):
    """Lock holds, the detectors stay paired and the lead is the code's."""
    start = len(harness.history)
    await harness.run(cycles)
    held = harness.history[start:]
    checks(all(period.locked == 1 for period in held), f"{label}: locked fell while held")
    checks(not any(period.active for period in held[8:]),
           f"{label}: a detector output was active at mid-period under lock")
    checks(not any(period.apart for period in held), f"{label}: the detectors were a cycle apart under lock")
    checks(all(period.arm == 1 and period.pfd_en == 1 for period in held),
           f"{label}: detectors were reset under steady lock")
    last = held[-1]
    checks(last.preset == 0 and last.pump_en == 1 and last.search_fail == 0,
           f"{label}: preset {last.preset}, pump_en {last.pump_en}, search_fail {last.search_fail} under lock")
    error = harness.lead_error()
    checks(abs(error) < 1.0, f"{label}: locked lead off the code's by {error:.2f} LSB")


async def start_up_corner(dut, checks, corner):
    curves, source = corner_curves(corner)
    checks.notes.append(f"tuning curves: {source}")
    harness = await start_up(dut, checks, curves, label=corner)
    check_search(harness, checks, corner)
    check_band(harness, checks, corner)
    await check_held(harness, checks, corner)
    return harness


@case
async def start_up_typical(dut, checks):
    await start_up_corner(dut, checks, "typical")


@case
async def start_up_slow(dut, checks):
    await start_up_corner(dut, checks, "slow")


@case
async def start_up_fast(dut, checks):
    await start_up_corner(dut, checks, "fast")


@case
async def calibration_cannot_succeed(dut, checks):
    harness = Harness(dut, formula_curves("unreachable"))
    await harness.reset()
    stopped = await harness.run(4 * (PRESET_WAIT + 5 * (WINDOW + 10)) + 200,
                                until=lambda period: period.state == STOPPED)
    checks(stopped, "the logic did not stop after its retries")
    searches = harness.searches()
    checks(len(searches) == 4, f"{len(searches)} searches, not one and three retries")
    check_search(harness, checks, "unreachable")
    checks(not any(period.pump_en == 1 or period.locked == 1 for period in harness.history),
           "pumps or locked rose although no band reaches 1.0 GHz")
    first_fail = harness.first(lambda period: period.search_fail == 1)
    checks(first_fail is not None and len(searches) > 1 and first_fail < searches[1][0],
           "search_fail did not rise at the first failed search")
    last = harness.history[-1]
    checks(last.search_fail == 1 and last.preset == 1 and last.pfd_en == 0,
           f"stopped with search_fail {last.search_fail}, preset {last.preset}, pfd_en {last.pfd_en}")
    status = await harness.read(4)
    checks(status == (3 << 3) | (1 << 2) | (1 << 1),
           f"status reads {status:#04x}, not stopped with search_fail after three retries")

    # stays stopped, then restarts from the enable bit
    mark = len(harness.history)
    await harness.run(600)
    checks(all(period.state == STOPPED and period.band == last.band for period in harness.history[mark:]),
           "the stopped logic moved on its own")
    harness.curves = harness.plant.curves = formula_curves("typical")
    await harness.write(2, 0)
    await harness.run(4)
    idle = harness.history[-1]
    checks(idle.osc_en == 0 and idle.search_fail == 0 and idle.preset == 1,
           "enable low did not return the logic to idle")
    await harness.write(2, 1)

    # a search cut short by the enable bit must not hold up the next one
    searching = await harness.run(PRESET_WAIT + 64, until=lambda period: period.state == SEARCHING)
    checks(searching, "no search after the restart")
    await harness.run(30)
    await harness.write(2, 0)
    mark = len(harness.history)
    await harness.write(2, 1)
    locked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
    checks(locked, "no lock after a restart with a reachable band set")
    check_search(harness, checks, "restart", after=mark)
    check_band(harness, checks, "restart")


async def end_band_case(dut, checks, kind, end_band):
    harness = await start_up(dut, checks, formula_curves(kind), label=kind)
    probed = {period.band for period in harness.history if period.state == SEARCHING}
    checks(end_band in probed, f"{kind}: band {end_band} was never counted")
    chosen = check_band(harness, checks, kind)[0]
    checks(chosen == {end_band}, f"{kind}: the rule itself should give band {end_band}")
    dut._log.info("%s: probed %s, kept band %d", kind, sorted(probed), harness.history[-1].band)
    await check_held(harness, checks, kind)


@case
async def every_band_fast(dut, checks):
    await end_band_case(dut, checks, "all_fast", 15)


@case
async def every_band_slow(dut, checks):
    await end_band_case(dut, checks, "all_slow", 0)


@case
async def only_band0_fast(dut, checks):
    await end_band_case(dut, checks, "band0_fast", 0)


@case
async def control_limit(dut, checks):
    curves = formula_curves("limit_fast")
    harness = await start_up(dut, checks, curves, temperature=-40.0, label="cold")
    check_band(harness, checks, "cold")
    low = harness.plant.window[0]

    # warm slowly enough for the loop to follow, until the floor of the band runs 0.5% fast
    ramp = 8000
    lost_at = None
    ramp_start = len(harness.history)
    for step in range(ramp):
        harness.temperature = -40.0 + 165.0 * (step + 1) / ramp
        await harness.run(1)
        if lost_at is None and harness.history[-1].locked == 0:
            lost_at = harness.history[-1].cycle
    ramp_end = harness.history[-1].cycle
    if lost_at is None:
        await harness.run(8 * WINDOW, until=lambda period: period.locked == 0)
        if harness.history[-1].locked == 0:
            lost_at = harness.history[-1].cycle
    rail = harness.first(lambda period: period.vctrl <= low + 1e-3, after=ramp_start)
    checks(rail is not None, "the control voltage never reached the window's low edge")
    checks(lost_at is not None, "the ring 0.5% fast at the control limit still reads as locked")
    if rail is None or lost_at is None:
        return
    checks(lost_at >= rail, f"lock fell at cycle {lost_at}, before the control reached its limit at {rail}")
    late = lost_at - max(rail, ramp_end)
    checks(late <= 5 * WINDOW, f"loss read {late} cycles after the ramp ended at the limit")
    dut._log.info("band %d, limit reached at cycle %d, ramp ended at %d, lock lost at %d",
                  harness.history[ramp_start].band, rail, ramp_end, lost_at)

    # the rerun finds a band that holds when hot
    mark = len(harness.history)
    locked = await harness.run(START_CYCLES + 64, until=lambda period: period.locked == 1)
    checks(locked, "no lock after the rerun at the hot end")
    check_search(harness, checks, "hot rerun", after=mark)
    check_band(harness, checks, "hot rerun")
    await check_held(harness, checks, "hot rerun", cycles=256)

    # a ring held 0.5% fast whatever the control voltage
    band = harness.history[-1].band
    harness.curves = harness.plant.curves = flat_curves(1.005e9, band)
    mark = len(harness.history)
    lost = await harness.run(8 * WINDOW, until=lambda period: period.locked == 0)
    counts = []
    for first in range(mark, len(harness.history) - WINDOW + 1, WINDOW):
        counts.append(sum(len(period.rises) for period in harness.history[first:first + WINDOW]))
    dut._log.info("0.5%% fast: window counts %s, lost after %d cycles", counts, len(harness.history) - mark)
    # a move of 3 at 0.64 a window takes 5 windows at most
    checks(lost and len(harness.history) - mark <= 5 * WINDOW,
           f"a ring 0.5% fast read as locked for {len(harness.history) - mark} cycles, over 5 windows")
    checks(all(abs(count - WINDOW) <= 1 for count in counts),
           f"window counts {counts} of a ring 0.5% fast are not all within 1 of 128")


@case
async def slip_from_below(dut, checks):
    curves, _ = corner_curves("typical")
    # the ring turns fast at four points of the lock detector's window
    for delay in (0, 32, 64, 96):
        label = f"fast {delay} cycles later"
        harness = await start_up(dut, checks, curves, label=label)
        await harness.run(256)

        # an extra reference edge leaves the running difference one below its value at lock
        harness.reference[harness.cycle + 3] = (0.0, 12e-9)
        await harness.run(3 * WINDOW + delay)
        checks(harness.history[-1].locked == 1, f"{label}: lock fell after the extra reference edge")

        band = harness.history[-1].band
        harness.curves = harness.plant.curves = flat_curves(1.005e9, band)
        mark = len(harness.history)
        lost = await harness.run(8 * WINDOW, until=lambda period: period.locked == 0)
        cycles = len(harness.history) - mark
        checks(lost and cycles <= 5 * WINDOW,
               f"{label}: a ring 0.5% fast from one below its lock value read as locked for {cycles} cycles")
        dut._log.info("%s: 0.5%% fast from one below the lock value, lost after %d cycles", label, cycles)


@case
async def release_every_divider_phase(dut, checks):
    # band 6 runs exactly 1.0 GHz at the preset voltage and every search is the same,
    # which moves the divider phase at the release with the starting phase
    phases = []
    for phase in range(20):
        label = f"divider phase {phase}"
        harness = Harness(dut, exact_curves(6), vctrl=0.9, divider_phase=phase)
        watcher = harness.watch_releases()
        await harness.reset()
        locked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
        checks(locked, f"{label}: no lock")
        released = harness.first(lambda period: period.pfd_en == 1)
        checks(released is not None, f"{label}: detectors never released")
        if released is None:
            watcher.cancel()
            continue
        armed = harness.history[released - harness.history[0].cycle - 1]
        rise = next((period.rises[0] for period in harness.history
                     if period.cycle >= armed.cycle and period.rises), None)
        phases.append(None if rise is None else round(rise * 1e9, 2))
        checks(len(harness.release_times) >= 1 and not harness.stray_releases(),
               f"{label}: pfd_en rose off fdiv3's falling edge at {harness.stray_releases()} ps")
        if locked:
            await check_held(harness, checks, label, cycles=256)
        watcher.cancel()
    dut._log.info("first fdiv1 rise after the release, ns into the period: %s", phases)
    checks(len(set(phases)) == 20, f"the release met only {len(set(phases))} divider phases")


@case
async def fdiv_in_reference_window(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, label="typical")
    await harness.run(128)

    # sweep fdiv3's rise from 500 ps before the reference edge to 500 ps after, 1 ps each two periods
    base = PERIOD_PS - round(harness.result.fdiv3_rises[0] * 1e12)
    captures = harness.captures
    sweep_start = harness.cycle

    def delay(cycle):
        return base - 500 + (cycle - sweep_start) // 2

    counts = []

    def probe(cycle):
        value = dut.fdiv_count.value
        counts.append(int(value) if value.is_resolvable else -1)

    harness.fdiv_delay = delay
    harness.probe = probe
    mark = len(harness.history)
    await harness.run(2002)
    harness.probe = None
    swept = harness.history[mark:]
    steps = [(after - before) % 1024 for before, after in zip(counts, counts[1:])]
    checks(all(step in (0, 1, 2) for step in steps),
           f"the synchronised count moved by {sorted(set(steps))} in one period")
    checks(all(period.locked == 1 for period in swept), "lock fell while fdiv3 crossed the reference edge")
    checks(any(step != 1 for step in steps[8:]), "the sweep never moved a count across a reference edge")
    checks(harness.captures - captures > 100,
           f"only {harness.captures - captures} captures inside the crossing's window")
    dut._log.info("count steps over the sweep: %s", {step: steps.count(step) for step in set(steps)})
    harness.fdiv_delay = 0
    await harness.run(200)
    checks(harness.history[-1].locked == 1, "lock fell after the sweep")


@case
async def reference_stops(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, label="typical")
    await harness.run(128)
    stop = harness.cycle
    harness.reference_stopped = True
    mark = len(harness.history)
    await harness.run(200)
    stopped = harness.history[mark:]
    cleared = harness.first(lambda period: period.locked == 0 and period.pump_en == 0, after=mark)
    checks(cleared is not None and cleared - stop <= 5,
           f"locked and pump_en cleared {None if cleared is None else cleared - stop} periods after the stop")
    if cleared is not None:
        index = cleared - harness.history[0].cycle
        checks(all(period.locked == 0 and period.pump_en == 0 and period.pfd_en == 0
                   for period in harness.history[index:]), "locked or the pumps came back while stopped")
    low = harness.plant.window[0]
    checks(stopped[-1].vctrl > low + 0.1,
           f"the control voltage held {stopped[-1].vctrl:.3f} V at the end of the stop")
    dut._log.info("locked and pump_en cleared %s periods after the last reference edge, vctrl held %.3f V",
                  None if cleared is None else cleared - stop, stopped[-1].vctrl)

    harness.reference_stopped = False
    mark = len(harness.history)
    locked = await harness.run(START_CYCLES + 64, until=lambda period: period.locked == 1)
    checks(locked, "no lock after the reference came back")
    check_search(harness, checks, "return", after=mark)
    check_band(harness, checks, "return")
    await check_held(harness, checks, "return", cycles=256)


async def slip_event(dut, checks, harness, code, kind):
    label = f"{kind} edge at code {code}"
    cycle = harness.cycle + 3
    harness.reference[cycle] = (0.0, 12e-9) if kind == "extra" else ()
    mark = len(harness.history)
    released_before = len(harness.release_times)
    losses = harness.rule_losses
    await harness.run(400)
    after = harness.history[mark:]
    apart = any(period.apart for period in after[:8])
    dropped = next((period.cycle for period in after if period.pfd_en == 0), None)
    if apart:
        checks(dropped is not None and dropped - cycle <= 6,
               f"{label}: pfd_en dropped {None if dropped is None else dropped - cycle} periods after the edge")
        releases = harness.release_times[released_before:]
        checks(releases and not harness.stray_releases(releases[0] if releases else 0),
               f"{label}: detectors not released again on fdiv3's falling edge")
    else:
        # both detectors can gain or lose the edge together, and the loop then slews one period
        checks.notes.append(f"{label}: both detectors took the edge alike")
    checks(not any(period.apart for period in after[-200:]), f"{label}: detectors still a cycle apart")
    if after[-1].locked != 1 and harness.rule_losses > losses:
        # Each extra edge leaves the running difference one lower, so three in
        # one lock can move it by 3, which the lock rule reads as a loss (the
        # bench checks the logic against the rule every window). The loop must
        # then lock again at the code.
        dut._log.info("%s: lock lost by the lock rule, %d windows read as lost", label,
                      harness.rule_losses - losses)
        relocked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
        checks(relocked, f"{label}: no lock again after the rule's loss")
        await harness.run(256)
    checks(harness.history[-1].locked == 1, f"{label}: not locked at the end")
    error = harness.lead_error()
    checks(abs(error) < 1.0, f"{label}: lead off the code's by {error:.2f} LSB after the release")
    dut._log.info("%s: pfd_en dropped %s periods after the edge, locked throughout %s", label,
                  None if dropped is None else dropped - cycle, all(period.locked == 1 for period in after))
    return apart


@case
async def reference_edge_slip(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, code=8, label="code 8")
    watcher = harness.watch_releases()
    for code in (8, 16, 24):
        if code != 8:
            await harness.write(0, code)
            await harness.run(8 * 64 + 64)
        await harness.run(256)
        last = harness.history[-1]
        checks(last.coarse * 8 + last.fine == code and last.locked == 1,
               f"code {code}: not locked at the code before the edges")
        split = [await slip_event(dut, checks, harness, code, kind) for kind in ("extra", "missing")]
        checks(any(split), f"code {code}: neither edge put the detectors a cycle apart")
    watcher.cancel()


async def acquisition_slip(dut, checks, code, kind, after_release):
    label = f"{kind} edge {after_release} periods into acquisition at code {code}"
    curves, _ = corner_curves("typical")
    harness = Harness(dut, curves)
    watcher = harness.watch_releases()
    await harness.reset()
    await harness.write(0, code)
    released = await harness.run(START_CYCLES, until=lambda period: period.pfd_en == 1
                                 and period.coarse * 8 + period.fine == code)
    checks(released, f"{label}: detectors not released at the code")
    await harness.run(after_release)
    checks(harness.history[-1].locked == 0, f"{label}: locked before the edge")
    cycle = harness.cycle + 1
    harness.reference[cycle] = (0.0, 12e-9) if kind == "extra" else ()
    mark = len(harness.history)
    released_before = len(harness.release_times)
    await harness.run(48)
    apart = any(period.apart for period in harness.history[mark:mark + 8])
    if not apart:
        checks.notes.append(f"{label}: both detectors took the edge alike")
    dropped = next((period.cycle for period in harness.history[mark:] if period.pfd_en == 0), None)
    if apart:
        checks(dropped is not None and dropped - cycle <= 6,
               f"{label}: pfd_en dropped {None if dropped is None else dropped - cycle} periods after the edge")
        checks(len(harness.release_times) > released_before and not harness.stray_releases(),
               f"{label}: detectors not released again on fdiv3's falling edge")
    locked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
    checks(locked, f"{label}: no lock after the edge")
    await harness.run(256)
    held = harness.history[-256:]
    checks(not any(period.apart for period in held), f"{label}: the detectors ended a cycle apart")
    checks(all(period.locked == 1 for period in held), f"{label}: lock did not hold")
    error = harness.lead_error()
    checks(abs(error) < 1.0, f"{label}: lead off the code's by {error:.2f} LSB at the end")
    dut._log.info("%s: pfd_en dropped %s periods after the edge, lead error %.2f LSB", label,
                  None if dropped is None else dropped - cycle, error)
    watcher.cancel()
    return apart


@case
async def acquisition_edge_slip(dut, checks):
    for code in (16, 20):
        split = []
        for kind in ("extra", "missing"):
            for after_release in (20, 200):
                split.append(await acquisition_slip(dut, checks, code, kind, after_release))
        checks(any(split), f"code {code}: no edge put the detectors a cycle apart in acquisition")


@case
async def lock_timeout(dut, checks):
    harness = Harness(dut, formula_curves("short_reach"))
    await harness.reset()
    stopped = await harness.run(4 * (PRESET_WAIT + 5 * (WINDOW + 10) + 16 * WINDOW) + 400,
                                until=lambda period: period.state == STOPPED)
    checks(stopped, "the logic did not stop after four tries that never locked")
    checks(not any(period.locked == 1 for period in harness.history), "locked rose on a band that can't reach")
    spans = []
    start = None
    for period in harness.history:
        if period.pump_en == 1 and start is None:
            start = period.cycle
        elif period.pump_en != 1 and start is not None:
            spans.append(period.cycle - start)
            start = None
    dut._log.info("acquisition tries lasted %s cycles", spans)
    checks(len(spans) == 4, f"{len(spans)} acquisition tries, not one and three retries")
    checks(all(abs(span - 16 * WINDOW) <= 4 for span in spans),
           f"tries lasted {spans} cycles, not 16 windows")
    check_search(harness, checks, "short reach")
    last = harness.history[-1]
    checks(last.search_fail == 1 and last.preset == 1 and last.pump_en == 0,
           "not stopped with search_fail, preset and the pumps off")


@case
async def code_walk(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, code=31, label="code 31")
    await harness.run(31 * 64, until=lambda period: period.coarse * 8 + period.fine == 31)
    await harness.run(256)
    checks(harness.history[-1].coarse * 8 + harness.history[-1].fine == 31, "the code never reached 31")

    changes = []

    async def watch(signal):
        while True:
            await Edge(signal)
            changes.append((get_sim_time("ps"), int(dut.coarse_t.value), int(dut.fine_t.value),
                            int(dut.trim.value)))

    watchers = [cocotb.start_soon(watch(signal)) for signal in (dut.coarse_t, dut.fine_t, dut.trim)]
    mark = len(harness.history)
    await harness.write(0, 0)
    await harness.write(1, 10)
    plateaus = []
    for _ in range(31 * 64 + 128):
        await harness.run(1)
        period = harness.history[-1]
        code = period.coarse * 8 + period.fine
        if not plateaus or plateaus[-1][0] != code:
            plateaus.append([code, period.cycle])
    for watcher in watchers:
        watcher.cancel()
    walked = harness.history[mark:]

    codes = [code for code, _ in plateaus]
    checks(codes == list(range(31, -1, -1)), f"the walk went {codes}")
    spacing = {b[1] - a[1] for a, b in zip(plateaus[1:], plateaus[2:])}
    checks(spacing == {64}, f"code steps spaced {sorted(spacing)} periods")
    times = sorted({time for time, *_ in changes})
    off_mid = [time for time in times if (time - harness.start) % 20000 != 10000]
    checks(not off_mid, f"code or trim changed away from mid-period at {off_mid[:4]} ps")
    trims = []
    for period in walked:
        if not trims or trims[-1] != period.trim:
            trims.append(period.trim)
    checks(trims == [7, 8, 9, 10], f"the trim went {trims}")
    checks(all(period.locked == 1 for period in walked), "lock fell during the walk")
    error = harness.lead_error()
    checks(abs(error) < 1.0, f"lead off code 0 by {error:.2f} LSB after the walk")
    dut._log.info("walk of %d codes in %d periods, locked throughout", len(codes), len(walked))


@case
async def unused_addresses(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, label="typical")
    await harness.write(0, 5)
    await harness.run(6 * 64)
    before = [await harness.read(address) for address in range(8)]
    outputs = harness.history[-1]
    for address in (4, 5, 6, 7):
        await harness.write(address, 0xFF)
    await harness.run(128)
    after = [await harness.read(address) for address in range(8)]
    checks(after == before, f"registers read {before} before and {after} after writes to unused addresses")
    checks(after[7] == 0, f"the unused address reads {after[7]:#04x}")
    checks(before[0] == 5 and before[1] == 7 and before[2] == 1 and before[6] == 5,
           f"phase, trim, control and applied code read {before[0]}, {before[1]}, {before[2]}, {before[6]}")
    checks(before[4] & 1 == 1 and before[5] == outputs.band, f"status {before[4]:#04x}, band {before[5]}")
    now = harness.history[-1]
    same = [name for name in ("band", "coarse", "fine", "trim", "preset", "pump_en", "pfd_en", "osc_en",
                              "bias_en", "locked", "search_fail") if getattr(now, name) != getattr(outputs, name)]
    checks(not same, f"outputs {same} changed after writes to unused addresses")


@case
async def band_override(dut, checks):
    curves, _ = corner_curves("typical")
    harness = Harness(dut, curves)
    await harness.reset()
    chosen = sorted(harness.expected()[0])[0]
    band = chosen + 1
    await harness.write(3, band)
    await harness.write(2, 0b11)
    locked = await harness.run(START_CYCLES, until=lambda period: period.locked == 1)
    checks(locked, f"no lock on band {band} set by the override")
    checks(not any(period.state == SEARCHING for period in harness.history), "searched with the band overridden")
    checks(harness.history[-1].band == band, f"locked on band {harness.history[-1].band}, not {band}")
    pumps_on = harness.first(lambda period: period.pump_en == 1)
    checks(pumps_on is not None and pumps_on - harness.history[0].cycle >= PRESET_WAIT,
           "the pumps started before the preset wait ended")
    checks(await harness.read(5) == band, "the band register does not read the overridden band")


@case
async def preset_wait(dut, checks):
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, label="power-up")
    check_search(harness, checks, "power-up")
    check_band(harness, checks, "power-up")
    preset = harness.plant.vdd / 2
    searches = harness.searches()
    if searches:
        index = searches[0][0] - harness.history[0].cycle
        vctrl = harness.history[index].vctrl
        checks(abs(vctrl - preset) < 0.01, f"the search began with vctrl at {vctrl:.3f} V, not the preset voltage")

    # The rerun after a loss starts from the top of the window. The loop pulls back
    # from a single throw to the rail without losing lock, so the control is held
    # there, as by a stuck pump, until lock falls.
    await harness.run(128)
    mark = len(harness.history)
    lost = False
    for _ in range(8 * WINDOW):
        harness.plant.v1 = harness.plant.v2 = harness.plant.window[1]
        lost = await harness.run(1, until=lambda period: period.locked == 0)
        if lost:
            break
    checks(lost, "no loss of lock with the control voltage thrown to the rail")
    locked = await harness.run(START_CYCLES + 64, until=lambda period: period.locked == 1)
    checks(locked, "no lock after the rerun")
    check_search(harness, checks, "rerun", after=mark)
    check_band(harness, checks, "rerun")
    searches = harness.searches(mark)
    if searches:
        index = searches[0][0] - harness.history[0].cycle
        vctrl = harness.history[index].vctrl
        checks(abs(vctrl - preset) < 0.01, f"the rerun began with vctrl at {vctrl:.3f} V, not the preset voltage")


@case
async def timed_detectors(dut, checks):
    # the transistor detectors' state outputs, in lock and a cycle apart, replayed into ctrl
    path = os.environ.get("LOGIC_TIMED")
    checks(bool(path) and Path(path).is_file(), f"no waveform of the transistor detectors at {path}")
    if not path or not Path(path).is_file():
        return
    found = timed.groups(timed.read(path))
    curves, _ = corner_curves("typical")
    harness = await start_up(dut, checks, curves, code=16, label="code 16")
    await harness.run(128)
    for name in timed.GROUPS:
        harness.replay = timed.replay(found[name])
        if name.startswith("lock"):
            released = await harness.run(16, until=lambda period: period.pfd_en == 1)
            checks(released, f"{name}: detectors not released")
            mark = len(harness.history)
            await harness.run(64)
            held = harness.history[mark:]
            checks(all(period.pfd_en == 1 and period.arm == 1 for period in held),
                   f"{name}: the slip check reset the detectors in lock")
            checks(all(period.locked == 1 for period in held), f"{name}: locked fell")
        else:
            mark = len(harness.history)
            dropped = await harness.run(12, until=lambda period: period.pfd_en == 0)
            periods = len(harness.history) - mark
            checks(dropped and periods <= 6, f"{name}: pfd_en dropped {periods if dropped else None} periods "
                   "into the replay")
            checks.notes.append(f"{name}: pfd_en dropped {periods if dropped else None} periods into the replay")
    harness.replay = None

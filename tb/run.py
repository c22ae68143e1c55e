import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

import timed

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["reset_synchroniser.sv", "fdiv_counter.sv", "reference_watchdog.sv", "band_search.sv", "lock_detector.sv",
           "detector_check.sv", "registers.sv", "code_controller.sv", "sequencer.sv",
           "detector_release.sv", "ctrl.sv"]


def run_module(runner, folder, module, results, only=None, waves=None):
    if results.exists():
        results.unlink()
    xml = folder / f"{module}.xml"
    runner.test(test_module=module, hdl_toplevel="ctrl", build_dir=folder / "build",
                testcase=only,
                test_dir=folder, results_xml=str(xml), log_file=folder / f"{module}.log",
                timescale=("1ns", "1ps"),
                extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tb")]),
                           "LOGIC_RESULTS": str(results), "LOGIC_TIMED": str(waves or "")})
    if not xml.exists():
        raise RuntimeError(f"{module} wrote no results")
    cases = {}
    for case in ElementTree.parse(xml).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases[case.get("name")] = failed
    if not cases:
        raise RuntimeError(f"{module} ran no test")
    records = []
    if results.exists():
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return cases, records


def timed_case(folder):
    """Run the transistor detectors and judge the check's instants on their outputs; return (failures, waves)."""
    print("timed detectors (transistor detectors, tt, 27 C)")
    try:
        waves = timed.run(folder / "timed")
        columns = timed.read(waves)
        found = timed.groups(columns)
    except Exception as error:
        print(f"  fail, {error}")
        return 1, None
    failures = 0
    end = columns["time"][-1]
    for name, group in found.items():
        seen = timed.judge(group, end)
        slip = name.startswith("slip")
        if not any(label == "fdiv3 fall" for label, *_ in seen) or \
                not any(label == "reference fall" for label, *_ in seen):
            failures += 1
            print(f"  {name}: fail, the run holds no steady instant of each kind")
            continue
        if slip:
            missed = not any(value for _, _, value, _, _ in seen)
        else:
            missed = any(value for _, _, value, _, _ in seen)
        failures += int(missed)
        verdict = "fail" if missed else "pass"
        want = "an output differing from its twin" if slip else "no output active"
        print(f"  {name}: {verdict}, wants {want} (seen, margin to the nearest change)")
        for label in ("reference fall", "fdiv3 fall"):
            values = [(value, margin) for kind, _, value, margin, _ in seen if kind == label]
            text = ", ".join(f"{'yes' if value else 'no'} {margin:.0f} ps" for value, margin in values)
            print(f"    {label}: {text}")
    return failures, waves


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    started = time.monotonic()
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="ctrl",
                 build_dir=folder / "build", build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")

    timed_started = time.monotonic()
    failures, waves = timed_case(folder)
    timed_seconds = time.monotonic() - timed_started

    bench_started = time.monotonic()
    # LOGIC_CASES picks bench cases by name while working on one
    only = os.environ.get("LOGIC_CASES")
    cases, records = run_module(runner, folder, "test_ctrl", folder / "bench_results.jsonl",
                                only.split(",") if only else None, waves)
    bench_seconds = time.monotonic() - bench_started
    by_case = {record["case"]: record for record in records}
    print("bench cases")
    for name, crashed in cases.items():
        record = by_case.get(name)
        if record is None:
            failures += 1
            print(f"  {name}: fail, no checks recorded")
            continue
        failed = len(record["failed"])
        if crashed and not failed:
            failed = 1
        failures += failed
        verdict = "pass" if not failed else "fail"
        print(f"  {name}: {verdict}, {record['checks']} checks, {failed} failed")
        for note in record.get("notes", []):
            print(f"    {note}")
        for message in record["failed"]:
            print(f"    {message}")
    for name in by_case:
        if name not in cases:
            failures += 1
            print(f"  {name}: fail, recorded but not reported by cocotb")

    reset_started = time.monotonic()
    cases, records = run_module(runner, folder, "test_reset", folder / "reset_results.jsonl")
    reset_seconds = time.monotonic() - reset_started
    if not records or any("crashed" in message for record in records for message in record["failed"]):
        raise RuntimeError("the reset test crashed or recorded nothing")
    unknowns = sum(record["unknowns"] for record in records)
    print("reset test")
    for record in records:
        failures += len(record["failed"])
        print(f"  {record['case']}: {record['resets']} resets, {record['unknowns']} unknown outputs,"
              f" {len(record['failed'])} failed checks")
        for message in record["unknown_outputs"] + record["failed"]:
            print(f"    {message}")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic_timed_run_s = {timed_seconds:.1f}")
    print(f"logic_bench_run_s = {bench_seconds:.1f}")
    print(f"logic_reset_run_s = {reset_seconds:.1f}")
    print(f"logic_run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)

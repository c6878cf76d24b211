"""Monitor bench: abalun_ctrl against the model fitted at this corner"""
import json
import math
import sys
import time

import block_fit as fit
import spice
from logic import RTL, TOP_SOURCES, BenchError, runner

# Both ends and the middle of the range (oscillator, Hz)
WORDS = (3.12e9, 3.21e9, 3.28e9)


def band_error(params, frequency, band, model_band):
    """The logic's band less the model's, or 0 where the two bands tie within one monitor count.

    Each 4,096-cycle count is quantised to one count by the window's phase, so two bands whose
    vmid counts lie equally far from the target within one count are both right choices.
    """
    bands = len(params.oscillator.frequency)
    if not (0 <= band < bands and 0 <= model_band < bands):
        raise ValueError(f"band {band} or model band {model_band} outside 0..{bands - 1}")
    per_hz = 4096 / 32 / params.fref

    def distance(code):
        return abs(params.oscillator.band_frequency(code, params.taps["vmid"]) - frequency) * per_hz
    if abs(distance(band) - distance(model_band)) <= 1.0:
        return 0
    return band - model_band


def read_readings(path):
    if not path.exists():
        return []
    return [json.loads(line) for line in path.read_text().splitlines()]


def main():
    started = time.time()
    folder = spice.run_folder()
    spice.environment_file("SIGNOFF_NETLIST")
    corner = spice.corner()

    # Fit the model to the block benches at this corner
    print(f"monitor: fitting the model at {corner}", flush=True)
    params = fit.measure(folder)
    table = folder / "params.json"
    params.to_json(table)
    print(f"monitor: fit done in {time.time() - started:.0f} s, written to {table.name} ({params.source})", flush=True)

    # Run the logic against the fitted model for each word
    work = folder / "logic"
    build = work / "abalun_ctrl"
    readings = work / "readings.jsonl"
    work.mkdir(exist_ok=True)
    readings.unlink(missing_ok=True)
    icarus = runner()
    print(f"monitor: building abalun_ctrl in {build}", flush=True)
    icarus.build(sources=[RTL / name for name in TOP_SOURCES], hdl_toplevel="abalun_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    simulated = time.time()
    env = {"ABALUN_PARAMS": str(table), "ABALUN_WORDS": ",".join(f"{word:.6e}" for word in WORDS),
           "ABALUN_READINGS": str(readings)}
    try:
        icarus.test(test_module="logic_tb", hdl_toplevel="abalun_ctrl", build_dir=build, test_dir=build,
                    testcase="monitor_words", extra_env=env, results_xml=str(build / "results.xml"), seed=1)
    except (Exception, SystemExit) as error:  # noqa: BLE001
        raise BenchError(f"the simulation stopped: {error}") from None
    print(f"monitor: logic runs took {time.time() - simulated:.0f} s", flush=True)

    # Print one set of figures per word; a word without a reading prints nan
    entries = read_readings(readings)
    if len(entries) != len(WORDS):
        raise BenchError(f"{len(entries)} of {len(WORDS)} words have a result; see {build}")
    for entry in entries:
        print(f"monitor: {entry['frequency'] / 1e9:.2f} GHz, band {entry.get('band')} trim {entry.get('trim')} "
              f"dcount {entry.get('dcount')}, model band {entry['model_band']} trim {entry['model_trim']} "
              f"dcount {entry['model_dcount']}, {entry['seconds']} s", flush=True)
        print(f"error_ppm = {entry.get('error_ppm', math.nan):.6g}", flush=True)
        for name in ("band", "trim"):
            if name not in entry:
                raise BenchError(f"the run at {entry['frequency'] / 1e9:.2f} GHz ended before calibration")
            print(f"{name} = {entry[name]}", flush=True)
        print(f"model_trim = {entry['model_trim']}", flush=True)
        print(f"band_error = {band_error(params, entry['frequency'], entry['band'], entry['model_band'])}", flush=True)
        print(f"trim_error = {entry['trim'] - entry['model_trim']}", flush=True)
        print(f"cal_fail = {entry['cal_fail']}", flush=True)
        if "mon_fail" not in entry:
            raise BenchError(f"the run at {entry['frequency'] / 1e9:.2f} GHz did not report mon_fail")
        print(f"# mon_fail {entry['mon_fail']} at {entry['frequency'] / 1e9:.2f} GHz", flush=True)
    print(f"monitor: {time.time() - started:.0f} s in all", flush=True)

    # A monitor that fails its own checks against the model fails the bench
    failed = [f"{entry['frequency'] / 1e9:.2f} GHz" for entry in entries if entry["mon_fail"]]
    if failed:
        raise BenchError(f"mon_fail set at {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"monitor: {error}", flush=True)
        sys.exit(1)

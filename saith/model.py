"""The model bench: the SAITH model (model/saith.va) fitted at a corner and compared with the transistors.

At the corner that signoff gives it, the bench
  1. simulates the blocks (saith.fit's records): saith_afe over temperature in afe/
     (benches/model_afe.sp), and the comparator against a forced tap in cold/ at 115 C and hot/
     at 75 C (benches/model_cmp.sp);
  2. fits the model's parameters to them (saith.fit);
  3. runs the model in ngspice (benches/model.cir, the OSDI file that make compiles into
     build/model/saith.osdi) in model/: EN high, the 1.2 V bandgap, TFORCE low, the die taken
     from -40 to 140 C and back at 0.01 C/us (a hundredth of a degree a decision time): the
     rising trip on the way up, the falling one on the way down, each where FLAG crosses VDD/2;
     then func's six cases (saith.func) at the transistors' trips, among them keep (fall + 2 C)
     and drop (fall - 2 C): TFORCE pulsed after READY, the state kept, then dropped;
  4. runs the transistors' trip deck itself (benches/trip.sp, read by saith.trip) in trip/.
Prints trip_err_c (the worse of the rising and falling trips' model-less-transistor magnitudes),
trip_c and release_c (the model's rising and falling trips), rise_err_c and fall_err_c (model less
transistors), the transistors' trips, the fitted parameters (saith.fit), keep_drop_errors (keep
and drop cases with a wrong flag) and func_errors (all six cases), and writes the fitted .model
card into model/saith_fit.model for records that use the model (benches/thermal.sp).

A command bench: signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. Each
ngspice run has a folder of its own under SIGNOFF_DIR with a .spiceinit (one thread). A failed
simulation, a refused record or a missing OSDI file exits non-zero with no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import fit, func, trip
from .func import BenchError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "saith.osdi"
SOURCE = ROOT / "model" / "saith.va"
US = 1e-6
# As signoff's own runs: one thread, the kit's models read as HSPICE writes them.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
# The model's ramp: -40 to 140 C and back, 0.01 C/us, a point at least every microsecond.
RAMP_LOW, RAMP_HIGH, RAMP_RATE = -40.0, 140.0, 0.01 / US
RAMP_HOLD = 20 * US


def folder_for(parent, name, osdi=False):
    """A run folder of its own with its .spiceinit (the model's runs load the OSDI file)."""
    folder = parent / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = SPICEINIT + ([f"osdi {OSDI}"] if osdi else [])
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_deck(folder, name, lines):
    """Write folder/name.sp from lines and run it; ngspice's failures raise BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    return func.ngspice(deck, folder)


def block_records(header, netlist, folder):
    """The block simulations that saith.fit reads: afe/, cold/ (115 C) and hot/ (75 C)."""
    run_deck(folder_for(folder, "afe"), "model_afe",
             ["* SAITH model bench: saith_afe over temperature", header, f'.include "{netlist}"',
              f'.include "{BENCHES / "model_afe.sp"}"'])
    for state, hot, temp in (("cold", 0, fit.COLD_TRIP), ("hot", 1, fit.HOT_TRIP)):
        run_deck(folder_for(folder, state), "model_cmp",
                 [f"* SAITH model bench: the comparator against the {state} tap at {temp:g} C",
                  func.header_at(header, temp), f'.include "{netlist}"', f".param hot={hot}",
                  f'.include "{BENCHES / "model_cmp.sp"}"'])


def transistor_trips(header, netlist, folder):
    """The transistors' rising and falling trips: the trip deck in trip/, read by saith.trip."""
    where = folder_for(folder, "trip")
    run_deck(where, "trip", ["* SAITH model bench: the transistors' trips", header, f'.include "{netlist}"',
                             f'.include "{BENCHES / "trip.sp"}"'])
    return trip.records("trip", where)


def model_deck(folder, name, params, vdd, settings, stop, step, vectors):
    """Run the model circuit with the fitted card; returns the wrdata file's path."""
    values = " ".join(f"{key}={value:.9g}" for key, value in settings.items())
    run_deck(folder, name, [
        f"* SAITH model bench: {name}", f".param vdd={vdd:.6g}", params.model_card("saith_fit"),
        f'.include "{BENCHES / "model.cir"}"', f".param {values}",
        ".control", f"save {' '.join(vectors)}", f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}", ".endc"])
    return folder / f"{name}.txt"


def ramp_trip(temps, flag, level, rising):
    """The temperature at which FLAG crosses level once on one leg of the ramp, the right way."""
    way = "upward" if rising else "downward"
    return trip.crossing(temps, flag, level, rising, where=f"the {way} ramp", error=BenchError,
                         signal="the model's FLAG")


def model_trips(params, vdd, folder):
    """(rise, fall) of the model: FLAG against T on the upward and downward ramps."""
    ramp = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    path = model_deck(folder, "model_ramp", params, vdd,
                      {"t_en1": 1 * US, "t_lo": RAMP_LOW, "t_hi": RAMP_HIGH, "t_hold": RAMP_HOLD, "t_ramp": ramp},
                      RAMP_HOLD + 2 * ramp, 1 * US, ["v(t)", "v(flag)", "v(vdd)"])
    table = fit.read_table(path, "time", ("v(t)", "v(flag)", "v(vdd)"))
    time, temps, flag = table["time"], table["v(t)"], table["v(flag)"]
    level = float(np.median(table["v(vdd)"])) / 2
    top = RAMP_HOLD + ramp
    up = (time >= RAMP_HOLD) & (time <= top)
    down = time >= top
    if np.count_nonzero(up) < 100 or np.count_nonzero(down) < 100:
        raise BenchError(f"{path}: the ramp wrote too few points")
    return ramp_trip(temps[up], flag[up], level, True), ramp_trip(temps[down], flag[down], level, False)


def model_cases(params, vdd, folder, rise, fall):
    """func's six cases on the model at the transistors' trips: {case name: (errors, misses)}."""
    results = {}
    for case in func.cases(rise, fall):
        settings = dict(case.times, t_lo=case.temp, t_hi=case.temp)
        path = model_deck(folder, f"model_{case.name}", params, vdd, settings, case.stop, 5e-9,
                          ["v(flag)", "v(ready)", "v(vdd)"])
        time, flag, ready, supply = func.read_wave(path)
        results[case.name] = func.judge(case, time, flag, ready, float(np.median(supply)) / 2)
    return results


def check_osdi():
    """The compiled model must be there and newer than its source (make model)."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: make model compiles model/saith.va")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}: make model")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        check_osdi()
        block_records(header, netlist, folder)
        params = fit.fit(folder)
        transistors = transistor_trips(header, netlist, folder)
        where = folder_for(folder, "model", osdi=True)
        rise, fall = model_trips(params, vdd, where)
        cases = model_cases(params, vdd, where, transistors["rise_c"], transistors["fall_c"])
    except (BenchError, fit.FitError, trip.SweepError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for line in (line for _, lines in cases.values() for line in lines):
        print(f"model miss: {line}")
    figures = {
        "trip_err_c": max(abs(rise - transistors["rise_c"]), abs(fall - transistors["fall_c"])),
        "trip_c": rise,
        "release_c": fall,
        "rise_err_c": rise - transistors["rise_c"],
        "fall_err_c": fall - transistors["fall_c"],
        "transistor_rise_c": transistors["rise_c"],
        "transistor_fall_c": transistors["fall_c"],
        **params.figures(),
        "keep_drop_errors": cases["keep"][0] + cases["drop"][0],
        "func_errors": sum(count for count, _ in cases.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    card = folder / "model" / "saith_fit.model"
    card.write_text(params.model_card("saith_fit") + "\n")
    print(f"model card: {card}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

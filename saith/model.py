"""The model bench: the SAITH model fitted at a corner and compared with the transistors."""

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
# the model's ramps: 0.01 C/us, written every microsecond
RAMP_LOW, RAMP_HIGH, RAMP_RATE = -40.0, 140.0, 0.01 / US
RAMP_HOLD = 20 * US
# The solver's step must stay under half the switch states' time constant (tau, 100 ns). At 1 us
# the trapezoidal rule carried x above 1 at the release, which held the hot tap, and the model
# released 0.06 C late.
RAMP_MAX_STEP = 50e-9
# the WARN ramp starts well below the WARN fall, to save time
WARN_RAMP_LOW = 60.0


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
    """The block simulations that saith.fit reads."""
    run_deck(folder_for(folder, "afe"), "model_afe",
             ["* SAITH model bench: saith_afe over temperature", header, f'.include "{netlist}"',
              f'.include "{BENCHES / "model_afe.sp"}"'])
    comparators = (("cold", 0, 0, 0, fit.COLD_TRIP, "the main comparator on the cold tap"),
                   ("hot", 1, 0, 0, fit.HOT_TRIP, "the main comparator on the hot tap"),
                   ("wrise", 0, 0, 1, fit.WARN_RISE, "the WARN comparator, WHYST open"),
                   ("wfall", 0, 1, 1, fit.WARN_FALL, "the WARN comparator, WHYST closed"))
    for name, hot, whyst, warn, temp, what in comparators:
        run_deck(folder_for(folder, name), "model_cmp",
                 [f"* SAITH model bench: {what} at {temp:g} C", func.header_at(header, temp),
                  f'.include "{netlist}"', f".param hot={hot} whyst={whyst} warn={warn}",
                  f'.include "{BENCHES / "model_cmp.sp"}"'])


def transistor_trips(header, netlist, folder):
    """The transistors' trips, WARN's among them: the trip deck in trip/, read by saith.trip."""
    where = folder_for(folder, "trip")
    run_deck(where, "trip", ["* SAITH model bench: the transistors' trips", header, f'.include "{netlist}"',
                             f'.include "{BENCHES / "trip.sp"}"'])
    return trip.records("trip", where)


def model_deck(folder, name, params, vdd, settings, stop, step, vectors, max_step=None):
    """Run the model circuit with the fitted card; returns the wrdata file's path.

    The waveform is written every step; the solver's step is at most max_step (default: step).
    """
    values = " ".join(f"{key}={value:.9g}" for key, value in settings.items())
    max_step = step if max_step is None else max_step
    run_deck(folder, name, [
        f"* SAITH model bench: {name}", f".param vdd={vdd:.6g}", params.model_card("saith_fit"),
        f'.include "{BENCHES / "model.cir"}"', f".param {values}", ".options interp",
        ".control", f"save {' '.join(vectors)}", f"tran {step:.9g} {stop:.9g} 0 {max_step:.9g}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}", ".endc"])
    return folder / f"{name}.txt"


def ramp_trip(temps, values, level, rising, signal="FLAG"):
    """The temperature at which an output crosses level once on one leg of a ramp, the right way."""
    way = "upward" if rising else "downward"
    return trip.crossing(temps, values, level, rising, where=f"the {way} ramp", error=BenchError,
                         signal=f"the model's {signal}")


def ramp(params, vdd, folder, name, low, high):
    """The model on a die ramp low -> high -> low: (upward, downward) as {column: array}."""
    length = (high - low) / RAMP_RATE
    columns = ("v(t)", "v(flag)", "v(warn)", "v(vdd)")
    path = model_deck(folder, name, params, vdd,
                      {"t_en1": 1 * US, "t_lo": low, "t_hi": high, "t_hold": RAMP_HOLD, "t_ramp": length},
                      RAMP_HOLD + 2 * length, 1 * US, list(columns), RAMP_MAX_STEP)
    table = fit.read_table(path, "time", columns)
    time = table["time"]
    top = RAMP_HOLD + length
    legs = ((time >= RAMP_HOLD) & (time <= top), time >= top)
    if min(np.count_nonzero(leg) for leg in legs) < 100:
        raise BenchError(f"{path}: the ramp wrote too few points")
    return tuple({key: values[leg] for key, values in table.items()} for leg in legs)


def model_trips(params, vdd, folder):
    """The model's {rise, fall, warn_rise, warn_fall}: FLAG and WARN against T on two ramps.

    The first ramp runs from -40 to 140 C and back. Once tripped, WARN is held to the main
    release, so WARN's own fall is taken as the transistors' is, in the cool state: the second
    ramp turns halfway between the WARN rise and the rising trip.
    """
    level = vdd / 2
    up, down = ramp(params, vdd, folder, "model_ramp", RAMP_LOW, RAMP_HIGH)
    trips = {"rise": ramp_trip(up["v(t)"], up["v(flag)"], level, True),
             "fall": ramp_trip(down["v(t)"], down["v(flag)"], level, False),
             "warn_rise": ramp_trip(up["v(t)"], up["v(warn)"], level, True, "WARN")}
    release = ramp_trip(down["v(t)"], down["v(warn)"], level, False, "WARN")
    if abs(release - trips["fall"]) > 0.05:
        raise BenchError(f"the model's WARN fell at {release:.3f} C after the trip, not with FLAG at {trips['fall']:.3f} C")
    if not trips["warn_rise"] < trips["rise"] - 1:
        raise BenchError(f"the model's WARN rise {trips['warn_rise']:.3f} C is not below its rising trip {trips['rise']:.3f} C")
    turn = (trips["warn_rise"] + trips["rise"]) / 2
    up, down = ramp(params, vdd, folder, "model_warn_ramp", WARN_RAMP_LOW, turn)
    again = ramp_trip(up["v(t)"], up["v(warn)"], level, True, "WARN")
    if abs(again - trips["warn_rise"]) > 0.05:
        raise BenchError(f"the model's WARN rose at {again:.3f} C on the second ramp, {trips['warn_rise']:.3f} C on the first")
    if np.max(down["v(flag)"]) > level:
        raise BenchError(f"the model's FLAG rose on the ramp that turned at {turn:.2f} C")
    trips["warn_fall"] = ramp_trip(down["v(t)"], down["v(warn)"], level, False, "WARN")
    return trips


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
        missing = {"rise_c", "fall_c", "warn_rise_c", "warn_fall_c"} - set(transistors)
        if missing:
            raise BenchError(f"the trip deck gave no {', '.join(sorted(missing))}")
        where = folder_for(folder, "model", osdi=True)
        trips = model_trips(params, vdd, where)
        cases = model_cases(params, vdd, where, transistors["rise_c"], transistors["fall_c"])
    except (BenchError, fit.FitError, trip.SweepError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for line in (line for _, lines in cases.values() for line in lines):
        print(f"model miss: {line}")
    errors = {name: trips[name] - transistors[f"{name}_c"] for name in trips}
    figures = {
        "trip_err_c": max(abs(errors["rise"]), abs(errors["fall"])),
        "warn_err_c": max(abs(errors["warn_rise"]), abs(errors["warn_fall"])),
        "trip_c": trips["rise"],
        "release_c": trips["fall"],
        "warn_rise_c": trips["warn_rise"],
        "warn_fall_c": trips["warn_fall"],
        "rise_err_c": errors["rise"],
        "fall_err_c": errors["fall"],
        "warn_rise_err_c": errors["warn_rise"],
        "warn_fall_err_c": errors["warn_fall"],
        "transistor_rise_c": transistors["rise_c"],
        "transistor_fall_c": transistors["fall_c"],
        "transistor_warn_rise_c": transistors["warn_rise_c"],
        "transistor_warn_fall_c": transistors["warn_fall_c"],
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

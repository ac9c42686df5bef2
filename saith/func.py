"""The func bench: the whole SAITH macro closed loop, either side of each trip."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trip

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
# settling after an edge
# READY and TFORCE act through gates (tens of ns). A released state moves the tap by tens of
# mV, which the comparator resolves well inside a microsecond.
GATES = 0.2 * US
DECIDE = 1.0 * US


class BenchError(RuntimeError):
    """The bench could not judge the circuit: a failed simulation or a forcing that did not act."""


@dataclasses.dataclass
class Case:
    """warn: WARN's level in the cool state after READY, 1 on a die above the WARN rise."""
    name: str
    temp: float
    stop: float
    times: dict = dataclasses.field(default_factory=dict)
    warn: int = None


@dataclasses.dataclass
class Window:
    """FLAG, and READY and WARN where given, must hold these levels from start to end."""
    what: str
    start: float
    end: float
    flag: int
    ready: int = None
    warn: int = None


def cases(rise, fall, warn_rise=None):
    """The cases at this corner's trips, with WARN's two where its rise is given.

    cool and hot sit either side of the rising trip, keep and drop either side of the release,
    and warn_below and warn_above either side of the WARN rise. cool also forces the tripped
    state and cycles EN, and cold_end and hot_end start at the ends of the range. Without
    warn_rise, WARN is not judged (the model bench's use).
    """
    found = [
        Case("cool", rise - 2, 46 * US, {"t_en1": 2 * US, "t_force_on": 20 * US, "t_force_off": 23 * US,
                                         "t_en_off": 26 * US, "t_en2": 28 * US}),
        Case("hot", rise + 2, 20 * US, {"t_en1": 2 * US}),
        Case("cold_end", -40, 20 * US, {"t_en1": 2 * US}),
        Case("hot_end", 140, 20 * US, {"t_en1": 2 * US}),
        Case("keep", fall + 2, 26 * US, {"t_en1": 2 * US, "t_force_on": 19 * US, "t_force_off": 22 * US}),
        Case("drop", fall - 2, 26 * US, {"t_en1": 2 * US, "t_force_on": 19 * US, "t_force_off": 22 * US}),
    ]
    if warn_rise is None:
        return found
    found += [Case("warn_below", warn_rise - 2, 20 * US, {"t_en1": 2 * US}),
              Case("warn_above", warn_rise + 2, 20 * US, {"t_en1": 2 * US})]
    for case in found:
        case.warn = int(case.temp > warn_rise)
    return found


def rises(time, signal, level):
    """Times at which signal rises through level."""
    high = signal > level
    return [float(time[i + 1]) for i in np.flatnonzero(~high[:-1] & high[1:])]


def ready_after(time, ready, level, start):
    """The first READY rise after start, or None."""
    return next((t for t in rises(time, ready, level) if t > start), None)


def windows(case, time, ready, level):
    """The windows that this case's outputs must meet. A READY that never rises is a window of its own."""
    t, stop, cool, found = case.times, case.stop, case.warn, []
    first = ready_after(time, ready, level, t["t_en1"])
    if case.name in ("hot", "hot_end"):
        found.append(Window("FLAG and WARN high from the start, READY included", 0.0, stop, 1, None, 1))
        found.append(Window("READY high at the end", stop - GATES, stop, 1, 1, 1))
        return found
    if first is None:
        return [Window("READY never rose", t["t_en1"], stop, 0, 1)]
    if "t_force_on" not in t:
        return [Window("cool after READY", first + GATES, stop, 0, 1, cool)]
    found.append(Window("cool after READY", first + GATES, t["t_force_on"], 0, 1, cool))
    found.append(Window("forced by TFORCE", t["t_force_on"] + GATES, t["t_force_off"], 1, 1, 1))
    if case.name == "drop":
        found.append(Window("dropped after release", t["t_force_off"] + DECIDE, stop, 0, 1, cool))
        return found
    end = t.get("t_en_off", stop)
    found.append(Window("kept after release", t["t_force_off"] + GATES, end, 1, 1, 1))
    if "t_en_off" in t:
        second = ready_after(time, ready, level, t["t_en2"])
        found.append(Window("EN low: not ready, flagged", t["t_en_off"] + GATES, t["t_en2"], 1, 0, 1))
        if second is None:
            found.append(Window("READY never rose after the EN cycle", t["t_en2"], stop, 0, 1))
        else:
            found.append(Window("cool after the new READY", second + GATES, stop, 0, 1, cool))
    return found


def wrong_in(window, time, outputs, level):
    """The outputs that leave their levels somewhere in the window, in order. An empty window misses all."""
    inside = (time >= window.start) & (time <= window.end)
    wanted = [(name, getattr(window, name.lower())) for name in ("FLAG", "READY", "WARN")]
    wanted = [(name, want) for name, want in wanted if want is not None and name in outputs]
    if window.end <= window.start or not np.any(inside):
        return [name for name, _ in wanted]
    return [name for name, want in wanted if np.any((outputs[name][inside] > level) != bool(want))]


def warn_low_under_flag(time, flag, warn, level):
    """The first instant at which WARN is low while FLAG is high, or None.

    FLAG's high spans are trimmed by GATES at both ends first, because the two outputs come from
    different gates and may switch a few ns apart.
    """
    high = flag > level
    held = high.copy()
    for i in np.flatnonzero(high[1:] != high[:-1]):
        edge = time[i + 1]
        held &= ~((time > edge - GATES) & (time < edge + GATES))
    bad = np.flatnonzero(held & (warn <= level))
    return float(time[bad[0]]) if bad.size else None


def judge(case, time, flag, ready, level, warn=None):
    """(errors, [descriptions of the misses]): one a missed window, and one for WARN low under FLAG.

    A forcing window whose FLAG or READY is missed raises BenchError: TFORCE did not act. WARN is
    judged where it is given.
    """
    outputs = {"FLAG": flag, "READY": ready}
    if warn is not None:
        outputs["WARN"] = warn
    found = []
    for window in windows(case, time, ready, level):
        wrong = wrong_in(window, time, outputs, level)
        if not wrong:
            continue
        if window.what == "forced by TFORCE" and wrong != ["WARN"]:
            raise BenchError(f"case {case.name}: TFORCE did not force the tripped state "
                             f"({window.start / US:.1f} to {window.end / US:.1f} us)")
        found.append(f"{case.name} at {case.temp:.2f} C: {window.what} missed by {' and '.join(wrong)} "
                     f"({window.start / US:.2f} to {window.end / US:.2f} us)")
    low = None if warn is None else warn_low_under_flag(time, flag, warn, level)
    if low is not None:
        found.append(f"{case.name} at {case.temp:.2f} C: WARN low while FLAG is high (first at {low / US:.2f} us)")
    return len(found), found


def read_wave(path, names=("v(flag)", "v(ready)", "v(vdd)")):
    """[time, then the named columns] from a wrdata file with a header."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: the transient wrote no waveform")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
        header = [name.lower() for name in lines[0]]
        columns = [table[:, header.index(name)] for name in ("time", *names)]
    except (ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from None
    return columns


def ngspice(deck, folder):
    """Run one deck in batch mode; a failed run raises BenchError."""
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log.write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                        r"unable to open|could not find", line, re.I)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:1]}; see {log}")
    return done.stdout


def header_at(header, temp):
    """The corner's header with the case's temperature in place of the corner's."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:.4f}", header)
    if count != 1:
        raise BenchError(f"the header has {count} .temp lines, not one")
    return text


def run_case(case, header, netlist, folder):
    """One case in a folder of its own (folder/NAME), so that no two ngspice runs share one."""
    folder = folder / case.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"func_{case.name}.sp"
    params = " ".join(f"{name}={value:.9g}" for name, value in case.times.items())
    deck.write_text("\n".join([
        f"* SAITH func case {case.name} at {case.temp:.3f} C",
        header_at(header, case.temp),
        f'.include "{netlist}"',
        f'.include "{ROOT / "benches" / "func.cir"}"',
        f".param {params}",
        ".control",
        "save v(flag) v(ready) v(warn) v(vdd) v(en) v(tforce)",
        f"tran 20n {case.stop:.9g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata func_{case.name}.txt v(flag) v(ready) v(warn) v(vdd)",
        ".endc", ".end", ""]))
    ngspice(deck, folder)
    time, flag, ready, warn, vdd = read_wave(folder / f"func_{case.name}.txt", ("v(flag)", "v(ready)", "v(warn)", "v(vdd)"))
    return judge(case, time, flag, ready, float(np.median(vdd)) / 2, warn)


def measure_trips(header, netlist, folder):
    """The trip deck's rise_c, fall_c and warn_rise_c at this corner."""
    deck = folder / "func_trip.sp"
    deck.write_text(f"* SAITH func: this corner's trips\n{header}\n.include \"{netlist}\"\n"
                    f".include \"{ROOT / 'benches' / 'trip.sp'}\"\n.end\n")
    ngspice(deck, folder)
    found = trip.records("trip", folder)
    missing = [name for name in ("rise_c", "fall_c", "warn_rise_c") if name not in found]
    if missing:
        raise BenchError(f"the trip deck gave no {', '.join(missing)}")
    return found


def jobs(count):
    """ngspice workers: SAITH_FUNC_JOBS where a caller shares the cores (make signoff), else one a case."""
    text = os.environ.get("SAITH_FUNC_JOBS", "")
    if not text:
        return count
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"SAITH_FUNC_JOBS={text!r} is not a positive count")
    return min(int(text), count)


def main():
    # signoff sets these for a command bench
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"func: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        trips = measure_trips(header, netlist, folder)
        chosen = cases(trips["rise_c"], trips["fall_c"], trips["warn_rise_c"])
        workers = jobs(len(chosen))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda case: run_case(case, header, netlist, folder), chosen))
    except (BenchError, trip.SweepError) as error:
        print(f"func bench failed: {error}", file=sys.stderr)
        return 1
    for line in (line for _, lines in results for line in lines):
        print(f"func miss: {line}")
    print(f"rise_c = {trips['rise_c']:.4f}")
    print(f"fall_c = {trips['fall_c']:.4f}")
    print(f"warn_rise_c = {trips['warn_rise_c']:.4f}")
    for case, (count, _) in zip(chosen, results):
        print(f"errors_{case.name} = {count}")
    print(f"errors = {sum(count for count, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

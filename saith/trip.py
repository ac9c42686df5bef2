"""Trip measurement: the die temperature at which TRIP crosses half the supply.

A bench deck sweeps temperature twice for each record: a coarse sweep over the whole
range, then a fine sweep around the coarse crossing (SAITH architecture, section 6). Each
sweep is a file that ngspice's wrdata writes with wr_singlescale and wr_vecnames: a header
of vector names, the first being the sweep's scale (temp-sweep), then one row of numbers
a temperature. The trip is interpolated on the fine sweep, and must agree with the
coarse one to within one coarse step.

The measurement refuses a sweep that it cannot trust, with a SweepError that names the
file and the fault: a missing or empty file, a missing or non-numeric column, a ragged row,
a temperature that does not rise, no crossing, more than one, or a crossing of the wrong
sense. A refused sweep makes the bench fail; it never prints a figure.

The trip bench's records (SAITH architecture, sections 6 and 11):

    figure       coarse sweep            fine sweep            column    state
    rise_c       cold_coarse.txt         cold_fine.txt         v(trip)   HYST 0, WHYST 0
    fall_c       hot_coarse.txt          hot_fine.txt          v(trip)   HYST 1, WHYST 1
    warn_rise_c  cold_coarse.txt         warn_rise_fine.txt    v(wtrip)  HYST 0, WHYST 0
    warn_fall_c  warn_fall_coarse.txt    warn_fall_fine.txt    v(wtrip)  HYST 0, WHYST 1

hyst_c = rise_c - fall_c, warn_hyst_c = warn_rise_c - warn_fall_c and warn_sep_c = rise_c -
warn_rise_c. WTRIP rises with temperature in both WHYST states, as TRIP does.

Run as a bench's post script, from the project's root:
    python3 -m saith.trip trip [FOLDER]    prints rise_c, fall_c, hyst_c and the warn_* figures
    python3 -m saith.trip line [FOLDER]    prints rise_c, rise_lo_c, rise_hi_c, shift_c
FOLDER defaults to $SIGNOFF_DIR, the run's folder, where the deck wrote its sweeps.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import wrdata

SCALE = "temp-sweep"
TRIP = "v(trip)"
WTRIP = "v(wtrip)"


class SweepError(ValueError):
    """A sweep that the measurement cannot trust."""


def read_sweep(path, column=TRIP, supply="v(vdd)"):
    """(temperatures, the column, the supply column) of one wrdata file, as numpy arrays."""
    data = wrdata.read(path, [column, supply], SweepError, what="sweep file", scale=SCALE,
                       scale_name="temperature")
    return data[SCALE], data[column.lower()], data[supply.lower()]


def crossing(temps, values, level, rising=True, where="sweep", error=SweepError, signal="TRIP", unit="C"):
    """The one scale value (a temperature, by default) at which values cross level, interpolated.

    rising says which way the values must cross as the scale rises. TRIP rises with
    temperature in both hysteresis states: V_D falls below the tap as the die warms. The model's
    fit and its bench use the same crossing on other scales, with their own error class, signal
    name and unit for the messages.
    """
    above = np.asarray(values) > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0:
        raise error(f"{where}: {signal} never crosses {level:.4g} V between {temps[0]:.6g} and {temps[-1]:.6g} {unit}")
    if flips.size > 1:
        at = ", ".join(f"{temps[i]:.6g}" for i in flips[:6])
        raise error(f"{where}: {signal} crosses {level:.4g} V {flips.size} times (near {at} {unit})")
    i = int(flips[0])
    if bool(above[i + 1]) != rising:
        raise error(f"{where}: {signal} crosses {level:.4g} V the wrong way at {temps[i]:.6g} {unit}: it "
                    f"{'falls' if rising else 'rises'} where it should {'rise' if rising else 'fall'}")
    t0, t1, v0, v1 = temps[i], temps[i + 1], values[i], values[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def trip(coarse, fine, column=TRIP, supply="v(vdd)", rising=True):
    """The trip temperature of one record: the fine sweep's crossing, checked against the coarse one."""
    found = []
    for path in (coarse, fine):
        temps, values, supply_volts = read_sweep(path, column, supply)
        found.append((crossing(temps, values, float(np.median(supply_volts)) / 2, rising, str(path)), temps))
    (rough, coarse_temps), (exact, fine_temps) = found
    step = float(np.max(np.diff(coarse_temps)))
    if float(np.max(np.diff(fine_temps))) > step / 4:
        raise SweepError(f"{fine}: the fine sweep's step ({float(np.max(np.diff(fine_temps))):g} C) is not finer than a quarter of the coarse one ({step:g} C)")
    if not fine_temps[0] <= rough <= fine_temps[-1]:
        raise SweepError(f"{fine}: the fine sweep ({fine_temps[0]:g} to {fine_temps[-1]:g} C) misses the coarse crossing at {rough:.3f} C")
    if abs(exact - rough) > step:
        raise SweepError(f"{fine}: the fine crossing {exact:.3f} C is more than a coarse step ({step:g} C) from the coarse one {rough:.3f} C")
    return exact


def records(kind, folder):
    """{figure: value} of one bench's run folder."""
    folder = Path(folder)

    def one(name, column=TRIP, supply="v(vdd)", fine=None):
        return trip(folder / f"{name}_coarse.txt", folder / f"{fine or name}_fine.txt", column, supply)

    if kind == "trip":
        rise, fall = one("cold"), one("hot")
        warn_rise = one("cold", WTRIP, fine="warn_rise")
        warn_fall = one("warn_fall", WTRIP)
        return {"rise_c": rise, "fall_c": fall, "hyst_c": rise - fall,
                "warn_rise_c": warn_rise, "warn_fall_c": warn_fall,
                "warn_hyst_c": warn_rise - warn_fall, "warn_sep_c": rise - warn_rise}
    if kind == "line":
        low, high = one("line", "v(trip_lo)", "v(vdd_lo)"), one("line", "v(trip_hi)", "v(vdd_hi)")
        return {"rise_c": one("line"), "rise_lo_c": low, "rise_hi_c": high, "shift_c": abs(high - low)}
    raise SweepError(f"unknown record kind {kind!r}: trip or line")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m saith.trip trip|line [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = records(argv[0], folder)
    except SweepError as error:
        print(f"trip measurement refused the sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The generator of SAITH's datasheet plots (doc/*.png, all but the layout pictures).

`make datasheet` runs the signoff sim commands in RUNS below, each into its folder under
build/datasheet, and then this script, which reads what the benches left in their run folders and
writes six PNGs into doc/:

    trip_vs_temp.png      TRIP against temperature in both hysteresis states, tt, ss_cold, ff_hot
    thresholds.png        the four thresholds on one axis: TRIP and WARN's comparator in each state
    trip_mismatch.png     rising and falling trips of the 30 mismatch samples at tt, mean and sigma
    wake.png              EN, VA, READY, FLAG, TRIP and WARN from EN rising, at -40 and 140 C (tt)
    buffer_loop_gain.png  the buffer's loop gain and phase at the corner of the worst phase margin
    idd_off_vs_temp.png   power-down supply current against temperature at tt and ff_hot

Every plot names its run (command and corner) and whether the macro or its analog blocks were
simulated as extracted layout or as schematics, read from each run's cells.spice. The script refuses a missing
or garbled input (a missing file or figure, a ragged or non-numeric row, a scale that does not
rise, a trip that saith.trip refuses): it prints what is wrong and exits 1, and plots nothing for
that figure. It never plots a default.

    python3 doc/plot_datasheet.py [BUILD [DOCS]]     defaults: build/datasheet doc
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
matplotlib.rcParams["figure.dpi"] = 100
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

from saith import wrdata  # noqa: E402
from saith.trip import SweepError, read_sweep, trip  # noqa: E402

# Each run's folder under BUILD and the command that fills it (the Makefile's datasheet target runs
# these, with --out BUILD/FOLDER and -j DATASHEET_JOBS).
RUNS = {
    "trip": "signoff sim signoff/saith.toml trip --corner tt,ss_cold,ff_hot --samples 0",
    "mismatch": "signoff sim signoff/saith.toml trip --corner tt --samples 30",
    "wake": "signoff sim signoff/saith.toml wake --corner tt --at temp=-40,140",
    "pm": "signoff sim signoff/saith.toml pm --corner tt,ss_cold,ff_hot",
    "supply": "signoff sim signoff/saith.toml supply --corner tt,ff_hot --at temp=-40,0,27,60,100,140",
}
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
WAKE_TEMPS = (-40, 140)
SUPPLY_CORNERS = ("tt", "ff_hot")
SUPPLY_TEMPS = (-40, 0, 27, 60, 100, 140)
ANALOG = ("saith_bias", "saith_buf", "saith_core")
MACRO = "saith"
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class InputError(ValueError):
    """An input that the plots cannot trust."""


# ---- reading ----

def run_folder(build, run, bench, name):
    """The run folder of one corner (and sample or --at point) of a bench, which must exist."""
    folder = Path(build) / run / "spec" / bench / name
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run folder (run: {RUNS[run]} --out {Path(build) / run})")
    return folder


def at_name(corner, temp):
    """signoff's folder name for a corner run with --at temp=T."""
    return f"{corner}_temp_{float(temp):.1f}"


def corner_line(folder):
    """The run's corner as its deck's first line says it: 'tt, 1.8 V, 27 C'."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise InputError(f"{deck}: no deck")
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = re.match(r"\*\s*run at (.+)$", first[0]) if first else None
    if not match:
        raise InputError(f"{deck}: the first line does not name the run's corner")
    return match.group(1).strip()


def corner_no_temp(folder):
    """The run's corner without its temperature, for benches that sweep temperature themselves."""
    return ", ".join(part for part in corner_line(folder).split(", ") if not re.fullmatch(r"-?[\d.]+ C", part))


def netlist_kind(folders):
    """What the runs simulated, from the header line that signoff writes for each cell in cells.spice:
    '* saith_core, extracted by Magic' for a drawn block, '* NAME' alone for a schematic. A run of
    the whole macro holds saith (the macro, drawn whole); a front-end run holds the three blocks."""
    kinds, gates, whole = set(), set(), set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise InputError(f"{cells}: no cells file")
        notes = {}
        for line in cells.read_text(errors="replace").splitlines():
            match = re.match(r"\*\s+(\w+)(?:,\s*(.*))?$", line)
            if match:
                notes[match.group(1)] = match.group(2) or ""
        judged = (MACRO,) if MACRO in notes else ANALOG
        whole.add(judged == (MACRO,))
        for cell in judged:
            if cell not in notes:
                raise InputError(f"{cells}: no header line for {cell}")
            kinds.add("extracted" if "extracted" in notes[cell] else "schematic")
        gates.update("extracted" if "extracted" in note else "schematic"
                     for name, note in notes.items() if name.startswith("sky130_fd_sc_"))
    what = {(True,): "the macro", (False,): "analog blocks"}.get(tuple(whole), "macro and analog blocks")
    if kinds == {"extracted"}:
        text = f"{what} as extracted layout (Magic, capacitance only)"
    elif kinds == {"schematic"}:
        text = f"{what} as schematics"
    else:
        text = f"{what} partly as extracted layout, partly as schematics"
    if gates:
        text += ", kit gates " + ("as extracted layout" if gates == {"extracted"} else "partly as schematics")
    return text


def figure(folder, name, count=1):
    """The values printed as 'name = number' in a run's log; exactly count of them."""
    log = folder / "run.log"
    if not log.is_file():
        raise InputError(f"{log}: no log")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != count:
        raise InputError(f"{log}: {len(found)} values of {name}, expected {count}")
    try:
        values = [float(word) for word in found]
    except ValueError:
        raise InputError(f"{log}: {name} is not a number ({' '.join(found)})") from None
    if not all(np.isfinite(values)):
        raise InputError(f"{log}: {name} is not finite")
    return values


def accepted(build, run, row):
    """{where: value} of a row in the run's spec/values.csv: the figures that signoff accepted (a run
    that ngspice voided has none)."""
    path = Path(build) / run / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line.split(",") for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise InputError(f"{path}: not signoff's values table")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(lines[0]):
            raise InputError(f"{path}, line {number}: {len(words)} fields for {len(lines[0])}")
        if words[0] == row:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise InputError(f"{path}, line {number}: a value that is not a number") from None
    return values


def table(path, columns):
    """{column: array} of a wrdata file (wr_singlescale, wr_vecnames), its scale first (saith.wrdata)."""
    return wrdata.read(path, columns, InputError)


def caption(fig, lines):
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=7, va="bottom", ha="left", color="0.25")


def save(fig, path):
    """The figure as a PNG of DPI dots an inch, its colours cut to a 64-colour palette (small files)."""
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    plt.close(fig)
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True, dpi=(DPI, DPI))
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


# ---- the plots ----

def trip_vs_temp(build, out):
    folders = {corner: run_folder(build, "trip", "trip", corner) for corner in CORNERS}
    fig, axes = plt.subplots(1, 3, figsize=(10, 4.2), gridspec_kw={"width_ratios": [1.6, 1, 1]})
    for corner, folder in folders.items():
        colour = COLOURS[corner]
        for state, style, rising_axis in (("cold", "-", axes[1]), ("hot", "--", axes[2])):
            coarse, fine = folder / f"{state}_coarse.txt", folder / f"{state}_fine.txt"
            at = trip(coarse, fine)
            t_c, v_c, _ = read_sweep(coarse)
            t_f, v_f, _ = read_sweep(fine)
            temps = np.concatenate([t_c[(t_c < t_f[0]) | (t_c > t_f[-1])], t_f])
            volts = np.concatenate([v_c[(t_c < t_f[0]) | (t_c > t_f[-1])], v_f])
            order = np.argsort(temps)
            label = f"{corner}, {'switch open' if state == 'cold' else 'switch closed'}"
            axes[0].plot(temps[order], volts[order], style, color=colour, lw=1.2, label=label)
            rising_axis.plot(t_f, v_f, style, color=colour, lw=1.2, label=f"{corner}: {at:.2f} C")
            rising_axis.axvline(at, color=colour, lw=0.6, ls=":")
    axes[0].set(xlabel="die temperature (C)", ylabel="TRIP (V)", xlim=(-40, 140),
                title="TRIP against temperature, both hysteresis states")
    axes[0].legend(fontsize=7, loc="center left")
    axes[1].set(xlabel="die temperature (C)", title="cold state (HYST 0): rising trip")
    axes[2].set(xlabel="die temperature (C)", title="hot state (HYST 1): falling release")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.title.set_fontsize(9)
    for ax in axes[1:]:
        ax.legend(fontsize=6.5, loc="upper left")
    caption(fig, [f"run: {RUNS['trip']} (trip bench, .dc temp: 2 C steps, then 0.02 C around each crossing; "
                  "trips interpolated at VDD/2 by saith.trip)",
                  "corners (temperature swept by the bench): "
                  + "; ".join(f"{c}: {corner_no_temp(f)}" for c, f in folders.items()),
                  f"{netlist_kind(list(folders.values()))}; HYST forced by a bench source"])
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    save(fig, out / "trip_vs_temp.png")


def thresholds(build, out):
    """The four thresholds on one temperature axis: TRIP and WARN in each forced state, three corners."""
    folders = {corner: run_folder(build, "trip", "trip", corner) for corner in CORNERS}
    states = (("TRIP, cool (HYST 0)", "cold", "cold", "v(trip)", True),
              ("TRIP, tripped (HYST 1)", "hot", "hot", "v(trip)", True),
              ("WARN's comparator, WHYST 0", "cold", "warn_rise", "v(wtrip)", True),
              ("WARN's comparator, WHYST 1", "warn_fall", "warn_fall", "v(wtrip)", True))
    fig, ax = plt.subplots(figsize=(9, 4.6))
    marks = {}
    for corner, folder in folders.items():
        for row, (label, coarse_name, fine_name, column, rising) in enumerate(states):
            coarse, fine = folder / f"{coarse_name}_coarse.txt", folder / f"{fine_name}_fine.txt"
            at = trip(coarse, fine, column, rising=rising)
            t_c, v_c, s_c = read_sweep(coarse, column)
            t_f, v_f, s_f = read_sweep(fine, column)
            outside = (t_c < t_f[0]) | (t_c > t_f[-1])
            temps = np.concatenate([t_c[outside], t_f])
            level = np.concatenate([v_c[outside] / s_c[outside], v_f / s_f])
            order = np.argsort(temps)
            offset = 1.5 * (len(states) - 1 - row)
            ax.plot(temps[order], level[order] + offset, color=COLOURS[corner], lw=1.2,
                    label=corner if row == 0 else None)
            marks.setdefault(row, []).append(at)
    for row, (label, *_rest) in enumerate(states):
        offset = 1.5 * (len(states) - 1 - row)
        low, high = min(marks[row]), max(marks[row])
        where = 61 if low > 90 else high + 2
        ax.text(where, offset + 0.5, f"{label}: {low:.2f} to {high:.2f} C", fontsize=8, va="center")
    ax.set(xlabel="die temperature (C)", xlim=(60, 125), yticks=[],
           ylabel="output / VDD, one state a trace",
           title="TRIP and WARN's comparator against temperature in each state")
    ax.title.set_fontsize(9)
    ax.grid(axis="x", alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    caption(fig, [f"run: {RUNS['trip']} (trip bench, .dc temp: 2 C steps, then 0.02 C around each crossing; "
                  "crossings at VDD/2 by saith.trip)",
                  "HYST and WHYST forced by bench sources; WARN = !READY | TRIP | TFORCE | WTRIP, so once tripped "
                  "WARN holds until the main release",
                  f"{netlist_kind(list(folders.values()))}"])
    fig.tight_layout(rect=(0, 0.12, 1, 1))
    save(fig, out / "thresholds.png")


def trip_mismatch(build, out):
    folders = [run_folder(build, "mismatch", "trip", f"tt_sample_{n}") for n in range(1, SAMPLES + 1)]
    rise = np.array([trip(f / "cold_coarse.txt", f / "cold_fine.txt") for f in folders])
    fall = np.array([trip(f / "hot_coarse.txt", f / "hot_fine.txt") for f in folders])
    nominal = run_folder(build, "mismatch", "trip", "tt")
    nominal_trips = (trip(nominal / "cold_coarse.txt", nominal / "cold_fine.txt"),
                     trip(nominal / "hot_coarse.txt", nominal / "hot_fine.txt"))
    corner = {corner_line(f) for f in folders}
    if len(corner) != 1:
        raise InputError(f"mismatch samples ran at more than one corner: {sorted(corner)}")
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.8))
    for ax, values, name, at in ((axes[0], rise, "rising trip", nominal_trips[0]),
                                 (axes[1], fall, "falling release", nominal_trips[1])):
        mean, sigma = values.mean(), values.std(ddof=1)
        ax.axvline(at, color="tab:red", lw=1, label=f"without mismatch: {at:.2f} C")
        ax.legend(fontsize=7, loc="lower right")
        jitter = np.random.default_rng(1).uniform(-0.25, 0.25, values.size)
        ax.plot(values, jitter, "o", ms=4, color="tab:blue", alpha=0.8)
        ax.axvline(mean, color="k", lw=1)
        for k in (-1, 1):
            ax.axvline(mean + k * sigma, color="k", lw=0.8, ls="--")
        ax.set(xlabel="temperature (C)", yticks=[], ylim=(-1, 1),
               title=f"{name}: mean {mean:.2f} C, sigma {sigma:.2f} C ({values.size} samples)")
        ax.title.set_fontsize(9)
        ax.grid(axis="x", alpha=0.3)
    caption(fig, [f"run: {RUNS['mismatch']} (fixed seeds; at {corner.pop()}); "
                  "black lines: mean and mean +/- 1 sigma (sample standard deviation)",
                  f"{netlist_kind(folders)}; each divider unit and finger its own device, with its own draw"])
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    save(fig, out / "trip_mismatch.png")
    return rise, fall


def wake(build, out):
    names = [("v(en)", "EN"), ("v(xdut.xafe.va)", "VA"), ("v(ready)", "READY"), ("v(flag)", "FLAG"),
             ("v(xdut.trip)", "TRIP"), ("v(warn)", "WARN")]
    fig, axes = plt.subplots(len(names), 2, figsize=(10, 7.2), sharex=True)
    folders = []
    for column, temp in enumerate(WAKE_TEMPS):
        folder = run_folder(build, "wake", "wake", at_name("tt", temp))
        folders.append(folder)
        # VA is a net of the macro's top level: v(xdut.xafe.va) in the schematic, and
        # v(xdut.xafe_va) where signoff names the flat extraction's nets
        names[1] = (va_column(folder / "wake.txt"), "VA")
        data = table(folder / "wake.txt", [n for n, _ in names])
        correct, ready = figure(folder, "correct_us")[0], figure(folder, "ready_us")[0]
        time_us = data["time"] * 1e6
        for row, (vector, label) in enumerate(names):
            ax = axes[row, column]
            ax.plot(time_us, data[vector], lw=1, color="tab:blue" if label != "VA" else "tab:orange")
            ax.set_ylim(-0.5, 2.1)
            ax.set_ylabel(f"{label} (V)", fontsize=8)
            ax.tick_params(labelsize=7)
            ax.grid(alpha=0.3)
        axes[0, column].set_title(f"{corner_line(folder)}: READY {ready:.2f} us after EN, "
                                  f"FLAG right from {correct:.2f} us", fontsize=9)
        axes[-1, column].set_xlabel("time (us)")
    caption(fig, [f"run: {RUNS['wake']} (wake bench: the whole macro, 1 MHz clock, EN rising at 2 us, "
                  "VBG valid before EN)",
                  f"{netlist_kind(folders)}"])
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, out / "wake.png")


def va_column(path):
    """The name under which a wake run wrote VA: the schematic's or the extraction's, not both."""
    try:
        header = path.read_text(errors="replace").splitlines()[0].split()
    except (OSError, IndexError):
        raise InputError(f"{path}: no header line") from None
    found = [name for name in ("v(xdut.xafe.va)", "v(xdut.xafe_va)") if name in header]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} columns for VA in the header {header}")
    return found[0]


def buffer_loop_gain(build, out):
    margins = {}
    for corner in CORNERS:
        folder = run_folder(build, "pm", "pm", corner)
        margins[corner] = (folder, figure(folder, "pm_deg", 2), figure(folder, "ugf_mhz", 2))
    worst = min(margins, key=lambda c: min(margins[c][1]))
    folder, pms, ugfs = margins[worst]
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    for (state, label, style), pm, ugf in zip((("cold", "HYST 0 (switch open)", "-"),
                                              ("hot", "HYST 1 (switch closed)", "--")), pms, ugfs):
        column = "t0_db" if state == "cold" else "t1_db"
        angle = "ph0" if state == "cold" else "ph1"
        data = table(folder / f"pm_{state}.txt", [column, angle])
        freq = data["frequency"]
        mag.semilogx(freq, data[column], style, lw=1.2, label=f"{label}: unity gain {ugf:.2f} MHz")
        phase.semilogx(freq, data[angle], style, lw=1.2, label=f"{label}: phase margin {pm:.1f} deg")
        mag.axvline(ugf * 1e6, color="0.5", lw=0.6, ls=":")
        phase.axvline(ugf * 1e6, color="0.5", lw=0.6, ls=":")
    mag.axhline(0, color="k", lw=0.6)
    phase.axhline(-180, color="k", lw=0.6)
    others = ", ".join(f"{c} {min(margins[c][1]):.1f}" for c in CORNERS)
    mag.set(ylabel="loop gain (dB)",
            title=f"Bandgap buffer loop gain at {worst} ({corner_line(folder)}): the worst phase margin")
    mag.title.set_fontsize(9)
    phase.set(ylabel="phase (deg)", xlabel="frequency (Hz)")
    for ax in (mag, phase):
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=7)
    caption(fig, [f"run: {RUNS['pm']}",
                  "pm bench: loop broken between VA and VFB by Middlebrook's voltage and current injections, "
                  "divider and comparator as load",
                  f"phase margin in the worse HYST state, deg: {others}",
                  f"{netlist_kind([m[0] for m in margins.values()])}"])
    fig.tight_layout(rect=(0, 0.11, 1, 1))
    save(fig, out / "buffer_loop_gain.png")
    return worst, margins


def idd_off(build, out):
    fig, ax = plt.subplots(figsize=(6.5, 4.2))
    folders, currents = [], {}
    table_values = accepted(build, "supply", "idd_off")
    for corner in SUPPLY_CORNERS:
        values = []
        for temp in SUPPLY_TEMPS:
            folder = run_folder(build, "supply", "supply", at_name(corner, temp))
            folders.append(folder)
            where = f"{corner} temp={float(temp):.1f}"
            if where not in table_values:
                raise InputError(f"{Path(build) / 'supply'}: signoff accepted no idd_off at {where}")
            logged = figure(folder, "idd_off_na")[0]
            if abs(logged - table_values[where]) > 1e-4 * abs(logged) + 1e-6:
                raise InputError(f"{folder}: idd_off_na {logged} in the log, {table_values[where]} in values.csv")
            values.append(logged)
        values = np.array(values)
        if np.any(values <= 0):
            raise InputError(f"supply at {corner}: an off current that is not positive: {values}")
        currents[corner] = values
        ax.semilogy(SUPPLY_TEMPS, values, "o-", color=COLOURS[corner], label=f"{corner} ({corner_no_temp(folder)})")
    ax.plot([27], [200], "kv", ms=7, label="row idd_off: at most 200 nA, at tt and 27 C only")
    ax.set(xlabel="die temperature (C)", ylabel="power-down supply current (nA)",
           title="Power-down current (EN low, 1 MHz clock running)")
    ax.title.set_fontsize(9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    caption(fig, [f"run: {RUNS['supply']}", "(supply bench: idd_off_na, mean over 4 to 9 us; "
                  "ff_hot with its temperature overridden; idd_off's row holds at tt and 27 C only)",
                  netlist_kind(folders)])
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    save(fig, out / "idd_off_vs_temp.png")
    return currents


def main(argv):
    if len(argv) > 2:
        print("usage: python3 doc/plot_datasheet.py [BUILD [DOCS]]", file=sys.stderr)
        return 2
    build = Path(argv[0]) if argv else ROOT / "build" / "datasheet"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    failed = 0
    for plot in (trip_vs_temp, thresholds, trip_mismatch, wake, buffer_loop_gain, idd_off):
        try:
            plot(build, out)
        except (InputError, SweepError) as error:
            print(f"plot_datasheet: {plot.__name__}: refused: {error}", file=sys.stderr)
            plt.close("all")
            failed += 1
    if failed:
        print(f"plot_datasheet: {failed} plot(s) refused; no default was plotted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

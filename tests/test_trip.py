"""Tests of the trip measurement (SAITH specification, section 8).

A synthetic diode-versus-divider crossing has a known answer: V_D falls 2 mV/C through a
tap held at a fixed fraction of 1.2 V, and a comparator of finite gain turns the difference
into TRIP. WTRIP is the same crossing at the WARN temperatures. The garbled sweeps in
tests/cases/sweeps each carry one fault that must be refused.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saith import trip

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweeps"
VDD = 1.8


def diode(temps, at_c, slope=-2e-3, tap=0.5):
    """V_D of a pnp that equals the tap at at_c, falling 2 mV/C."""
    return tap + slope * (np.asarray(temps) - at_c)


def comparator(vd, tap=0.5, width=5e-3, vdd=VDD):
    """TRIP of a comparator whose output moves over about +/-10 mV of input: high when V_D < TAP."""
    return vdd / (1 + np.exp(-(tap - vd) / width))


def write(path, temps, values, vdd=VDD, names=("temp-sweep", "v(trip)", "v(vdd)")):
    rows = [" ".join(names)] + [f"{t:.8e} {v:.8e} {vdd:.8e}" for t, v in zip(temps, values)]
    path.write_text("\n".join(rows) + "\n")
    return path


def sweep_pair(folder, name, at_c, flip=False):
    """A coarse and a fine sweep of one record, as the trip deck writes them."""
    coarse = np.arange(-40, 140.5, 1.0)
    fine = np.arange(round(at_c) - 1.5, round(at_c) + 1.5 + 1e-9, 0.01)
    for label, temps in (("coarse", coarse), ("fine", fine)):
        values = comparator(diode(temps, at_c))
        write(folder / f"{name}_{label}.txt", temps, values[::-1] if flip else values)


def fine_temps(at_c):
    return np.arange(round(at_c) - 1.2, round(at_c) + 1.2 + 1e-9, 0.02)


def trip_records(folder, rise=115.0, fall=75.0, warn_rise=101.0, warn_fall=96.5):
    """Every sweep of the trip deck: TRIP and WTRIP share the cold coarse sweep, and WARN's fall
    has a coarse window of its own round its rise (2 C steps, as the deck runs them)."""
    coarse = np.arange(-40, 140.5, 2.0)
    rows = ["temp-sweep v(trip) v(vdd) v(wtrip)"]
    rows += [f"{t:.8e} {a:.8e} {VDD:.8e} {b:.8e}" for t, a, b in
             zip(coarse, comparator(diode(coarse, rise)), comparator(diode(coarse, warn_rise)))]
    (folder / "cold_coarse.txt").write_text("\n".join(rows) + "\n")
    temps = fine_temps(rise)
    write(folder / "cold_fine.txt", temps, comparator(diode(temps, rise)))
    temps = fine_temps(warn_rise)
    write(folder / "warn_rise_fine.txt", temps, comparator(diode(temps, warn_rise)), names=WARN_NAMES)
    temps = np.arange(round(warn_rise) - 16, round(warn_rise) + 8.5, 2.0)
    write(folder / "warn_fall_coarse.txt", temps, comparator(diode(temps, warn_fall)), names=WARN_NAMES)
    temps = fine_temps(warn_fall)
    write(folder / "warn_fall_fine.txt", temps, comparator(diode(temps, warn_fall)), names=WARN_NAMES)
    sweep_pair(folder, "hot", fall)


WARN_NAMES = ("temp-sweep", "v(wtrip)", "v(vdd)")


def test_known_crossing(tmp_path):
    trip_records(tmp_path)
    found = trip.records("trip", tmp_path)
    assert found["rise_c"] == pytest.approx(115.0, abs=0.02)
    assert found["fall_c"] == pytest.approx(75.0, abs=0.02)
    assert found["hyst_c"] == pytest.approx(40.0, abs=0.04)


def test_known_warn_crossings(tmp_path):
    """WARN at 101.13 C rising and 96.51 C falling, as the schematic gave at tt: hysteresis 4.62 C,
    13.66 C under a rising trip of 114.79 C."""
    trip_records(tmp_path, rise=114.79, warn_rise=101.13, warn_fall=96.51)
    found = trip.records("trip", tmp_path)
    assert found["warn_rise_c"] == pytest.approx(101.13, abs=0.02)
    assert found["warn_fall_c"] == pytest.approx(96.51, abs=0.02)
    assert found["warn_hyst_c"] == pytest.approx(4.62, abs=0.04)
    assert found["warn_sep_c"] == pytest.approx(13.66, abs=0.04)


def test_unround_crossing(tmp_path):
    """A crossing between grid points is interpolated, not snapped to the grid."""
    trip_records(tmp_path, rise=113.337, fall=76.871, warn_rise=99.613, warn_fall=95.249)
    found = trip.records("trip", tmp_path)
    assert found["rise_c"] == pytest.approx(113.337, abs=0.02)
    assert found["fall_c"] == pytest.approx(76.871, abs=0.02)
    assert found["warn_rise_c"] == pytest.approx(99.613, abs=0.02)
    assert found["warn_fall_c"] == pytest.approx(95.249, abs=0.02)


def test_warn_read_from_wtrip(tmp_path):
    """WARN's rise comes from the cold coarse sweep's WTRIP column, not from its TRIP column, and
    a warn fall above its rise (a switch of the wrong sense) gives a negative hysteresis."""
    trip_records(tmp_path, rise=115.0, warn_rise=100.0, warn_fall=104.5)
    found = trip.records("trip", tmp_path)
    assert found["warn_rise_c"] == pytest.approx(100.0, abs=0.02)
    assert found["warn_sep_c"] == pytest.approx(15.0, abs=0.04)
    assert found["warn_hyst_c"] == pytest.approx(-4.5, abs=0.04)


def test_warn_fine_sweep_of_the_main_trip_is_refused(tmp_path):
    """A WARN fine sweep placed round the main trip misses WTRIP's coarse crossing."""
    trip_records(tmp_path)
    temps = fine_temps(115.0)
    write(tmp_path / "warn_rise_fine.txt", temps, comparator(diode(temps, 101.0)), names=WARN_NAMES)
    with pytest.raises(trip.SweepError, match="never crosses"):
        trip.records("trip", tmp_path)


def test_cold_sweep_without_wtrip_is_refused(tmp_path):
    """A cold coarse sweep with no WTRIP column (the deck before the warning threshold)."""
    trip_records(tmp_path)
    (tmp_path / "cold_coarse.txt").write_bytes((CASES / "cold_no_wtrip.txt").read_bytes())
    with pytest.raises(trip.SweepError, match=r"no column 'v\(wtrip\)'"):
        trip.records("trip", tmp_path)


def test_missing_warn_fall_is_refused(tmp_path):
    """No cool-state WARN fall (its window's measure failed, so the deck wrote no sweep)."""
    trip_records(tmp_path)
    (tmp_path / "warn_fall_fine.txt").unlink()
    with pytest.raises(trip.SweepError, match="no such sweep file"):
        trip.records("trip", tmp_path)


def test_coarse_sweep_as_fine_is_refused(tmp_path):
    """A sweep at the coarse step where a fine one belongs (a fine sweep that never ran leaves
    ngspice's wrdata writing the last plot again)."""
    trip_records(tmp_path)
    (tmp_path / "warn_rise_fine.txt").write_bytes((CASES / "coarse_as_fine.txt").read_bytes())
    with pytest.raises(trip.SweepError, match="not finer"):
        trip.records("trip", tmp_path)


def test_level_is_half_the_supply(tmp_path):
    """TRIP is judged at VDD/2: at VDD/4 the same sweep would read 2.7 C low, at the full supply never."""
    temps = np.arange(100, 130.01, 0.01)
    values = comparator(diode(temps, 115.0))
    assert trip.crossing(temps, values, VDD / 2) == pytest.approx(115.0, abs=0.02)
    assert trip.crossing(temps, values, VDD / 4) == pytest.approx(115.0 - np.log(3) * 5e-3 / 2e-3, abs=0.02)


def test_twice_the_slope_is_not_the_same_answer(tmp_path):
    """A factor of 2 in the diode's slope about another centre moves the answer far beyond the tolerance."""
    temps = np.arange(-40, 140.01, 0.01)
    one = trip.crossing(temps, comparator(diode(temps, 115.0, tap=0.5), tap=0.5), VDD / 2)
    two = trip.crossing(temps, comparator(0.5 - 4e-3 * (temps - 95.0), tap=0.5), VDD / 2)
    assert one == pytest.approx(115.0, abs=0.02) and two == pytest.approx(95.0, abs=0.02)


def test_swapped_records_are_told_apart(tmp_path):
    """Swapping the cold and hot files swaps the answers: rise and fall are read from their own records."""
    trip_records(tmp_path, rise=75.0, fall=115.0)
    found = trip.records("trip", tmp_path)
    assert found["rise_c"] == pytest.approx(75.0, abs=0.02)
    assert found["hyst_c"] == pytest.approx(-40.0, abs=0.04)


def test_swapped_sense_is_refused(tmp_path):
    """TRIP that falls as the die warms (a swapped comparator input) is a crossing of the wrong sense."""
    trip_records(tmp_path)
    sweep_pair(tmp_path, "hot", 75.0, flip=True)
    with pytest.raises(trip.SweepError, match="wrong way"):
        trip.records("trip", tmp_path)


def test_swapped_warn_sense_is_refused(tmp_path):
    """WTRIP that falls as the die warms, in WARN's fall record."""
    trip_records(tmp_path)
    temps = fine_temps(96.5)
    write(tmp_path / "warn_fall_fine.txt", temps, comparator(diode(temps, 96.5))[::-1], names=WARN_NAMES)
    with pytest.raises(trip.SweepError, match="wrong way"):
        trip.records("trip", tmp_path)


def test_fine_sweep_that_misses_the_crossing_is_refused(tmp_path):
    sweep_pair(tmp_path, "cold", 115.0)
    temps = np.arange(100, 103.0, 0.01)
    write(tmp_path / "cold_fine.txt", temps, comparator(diode(temps, 101.0)))
    with pytest.raises(trip.SweepError, match="misses the coarse crossing"):
        trip.trip(tmp_path / "cold_coarse.txt", tmp_path / "cold_fine.txt")


def test_line_records(tmp_path):
    """The line bench's three legs, each judged at half its own supply."""
    coarse = np.arange(-40, 140.5, 1.0)
    fine = np.arange(112.0, 118.0 + 1e-9, 0.01)
    for label, temps in (("coarse", coarse), ("fine", fine)):
        rows = ["temp-sweep v(trip) v(vdd) v(trip_lo) v(vdd_lo) v(trip_hi) v(vdd_hi)"]
        nominal = comparator(diode(temps, 115.0))
        low = comparator(diode(temps, 114.2), vdd=1.7)
        high = comparator(diode(temps, 115.9), vdd=1.95)
        rows += [f"{t:.8e} {a:.8e} 1.8 {b:.8e} 1.7 {c:.8e} 1.95" for t, a, b, c in zip(temps, nominal, low, high)]
        (tmp_path / f"line_{label}.txt").write_text("\n".join(rows) + "\n")
    found = trip.records("line", tmp_path)
    assert found["rise_lo_c"] == pytest.approx(114.2, abs=0.02)
    assert found["rise_hi_c"] == pytest.approx(115.9, abs=0.02)
    assert found["shift_c"] == pytest.approx(1.7, abs=0.04)
    assert found["rise_c"] == pytest.approx(115.0, abs=0.02)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("empty_rows.txt", "too few"),
    ("missing_column.txt", r"no column 'v\(trip\)'"),
    ("non_numeric.txt", "not a number"),
    ("ragged.txt", "2 values for 3 columns"),
    ("not_monotonic.txt", "does not rise"),
    ("no_crossing.txt", "never crosses"),
    ("two_crossings.txt", "3 times"),
    ("wrong_sense.txt", "wrong way"),
    ("absent.txt", "no such sweep file"),
])
def test_garbled_sweep_is_refused(name, message):
    with pytest.raises(trip.SweepError, match=message):
        temps, values, supply = trip.read_sweep(CASES / name)
        trip.crossing(temps, values, float(np.median(supply)) / 2, where=name)


@pytest.mark.parametrize("name", ["empty.txt", "no_crossing.txt", "wrong_sense.txt", "non_numeric.txt"])
def test_garbled_sweep_fails_the_bench(tmp_path, name):
    """As the bench's post script, a refused sweep exits non-zero and prints no figure."""
    trip_records(tmp_path)
    (tmp_path / "cold_fine.txt").write_bytes((CASES / name).read_bytes())
    done = subprocess.run([sys.executable, "-m", "saith.trip", "trip", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "refused" in done.stderr


def test_good_sweep_prints_figures(tmp_path):
    trip_records(tmp_path)
    done = subprocess.run([sys.executable, "-m", "saith.trip", "trip", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "rise_c = 115.00" in done.stdout and "fall_c = 75.00" in done.stdout
    assert "warn_rise_c = 101.00" in done.stdout and "warn_fall_c = 96.50" in done.stdout

"""Tests of the SAITH model's fit (saith.fit) and of the compiled model (model/saith.va, saith.model)."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saith import fit, model
from saith.func import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
VDD = 1.8
# Known parameters, each away from zero, from one and from the others, so that a swapped sign,
# a factor of two or two names exchanged moves the fit. The WARN comparator's own ratio differs
# a little from the tap's, so its offset must be taken at the bench's VA.
TRUTH = dict(vg0=1.13, vd0=0.553, eta=4.6, kc=0.431, kh=0.492, vosr=1.1e-3, vosf=0.5e-3, vw=40e-6,
             nwc=2.31, nwh=2.94, kw=0.433, voswr=-0.8e-3, voswf=-0.3e-3)
VA_OFFSET = {"cold": 0.5e-3, "hot": 0.3e-3, "held": 0.7e-3}   # VA - VBG at each state's trip
VA_COLD, VA_HOT = 1.2 + VA_OFFSET["cold"], 1.2 + VA_OFFSET["hot"]


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "".join(" " + "  ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" " + "  ".join(names) + "\n" + rows)


def output_of(vin, va, k, vos, vw=TRUTH["vw"]):
    """A comparator's output: y = tanh((k VA - V - V_os)/V_w), from 0 to VDD."""
    return VDD / 2 * (1 + np.tanh((k * va - vin - vos) / vw))


def comparators(truth):
    """{record: (k, V_os)} of the four comparator records."""
    return {"cold": (truth["kc"], truth["vosr"]), "hot": (truth["kh"], truth["vosf"]),
            "wrise": (truth["kw"], truth["voswr"]), "wfall": (truth["kw"], truth["voswf"])}


def records(folder, truth=TRUTH):
    """Block records from known parameters, as benches/model_afe.sp and model_cmp.sp write them."""
    temps = np.arange(55.0, 136.0, 10.0)
    vd = fit.diode_voltage(temps, truth["vg0"], truth["vd0"], truth["eta"])
    vt = fit.K_OVER_Q * (temps + fit.CELSIUS0)
    for state in ("cold", "hot", "held"):
        trip_temp = {"cold": fit.COLD_TRIP, "hot": fit.HOT_TRIP, "held": fit.WARN_FALL}[state]
        va = 1.2 + VA_OFFSET[state] + 2e-6 * (temps - trip_temp)
        vw = vd - vt * np.log(truth["nwh"] if state == "held" else truth["nwc"])
        write(folder / "afe" / f"afe_{state}.txt",
              ["temp-sweep", "v(xleg.xdut.i_d)", "v(xleg.xdut.i_w)", "v(xleg.xdut.va)", "v(xleg.vbg)", "v(vdd)"],
              [temps, vd, vw, va, np.full(temps.size, 1.2), np.full(temps.size, VDD)])
    for state, (k, vos) in comparators(truth).items():
        for name, va in (("lo", 1.15), ("hi", 1.25)):
            at = k * va - vos
            sweeps = {"coarse": np.arange(0.35, 0.75 + 1e-9, 0.01),
                      "medium": np.round(at, 2) + np.arange(-0.006, 0.006 + 1e-9, 0.00025),
                      "fine": at + 3e-6 + np.arange(-0.0003, 0.0003 + 1e-9, 0.00001)}
            for sweep, points in sweeps.items():
                write(folder / state / f"cmp_{name}_{sweep}.txt", ["v-sweep", "v(out)", "v(vdd)", "v(va)"],
                      [points, output_of(points, va, k, vos), np.full(points.size, VDD), np.full(points.size, va)])
    return folder


@pytest.fixture
def good(tmp_path):
    return records(tmp_path / "run")


# ---- the diode law --------------------------------------------------------------------------

def test_diode_law_recovered_exactly():
    temps = np.array(fit.DIODE_TEMPS)
    volts = fit.diode_voltage(temps, 1.17, 0.548, 3.9)
    vg0, vd0, eta = fit.diode_law(temps, volts)
    assert vg0 == pytest.approx(1.17, abs=1e-9)
    assert vd0 == pytest.approx(0.548, abs=1e-9)
    assert eta == pytest.approx(3.9, abs=1e-6)


def test_diode_law_is_the_kelvin_law():
    """V_T ln(T_K/T0) in kelvin (review DR-10): the law at T0 is V_D0, and its slope is the textbook one."""
    assert fit.diode_voltage(fit.T0 - fit.CELSIUS0, 1.2, 0.55, 4.0) == pytest.approx(0.55, abs=1e-12)
    slope = (fit.diode_voltage(95.001, 1.2, 0.55, 4.0) - fit.diode_voltage(94.999, 1.2, 0.55, 4.0)) / 0.002
    assert slope == pytest.approx(-(1.2 - 0.55) / fit.T0 - 3.0 * fit.K_OVER_Q, rel=1e-6)


def test_diode_law_refuses_a_rising_voltage_and_too_few_points():
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.diode_law([55, 95, 135], [0.50, 0.55, 0.60])
    with pytest.raises(fit.FitError, match="three points"):
        fit.diode_law([55, 135], [0.63, 0.48])


# ---- the whole fit --------------------------------------------------------------------------

def test_fit_recovers_known_parameters(good):
    found = fit.fit(good)
    assert found.vg0 == pytest.approx(TRUTH["vg0"], abs=1e-7)
    assert found.vd0 == pytest.approx(TRUTH["vd0"], abs=1e-9)
    assert found.eta == pytest.approx(TRUTH["eta"], abs=1e-5)
    assert found.kc == pytest.approx(TRUTH["kc"], abs=2e-5)
    assert found.kh == pytest.approx(TRUTH["kh"], abs=2e-5)
    assert found.nwc == pytest.approx(TRUTH["nwc"], rel=1e-6)
    assert found.nwh == pytest.approx(TRUTH["nwh"], rel=1e-6)
    assert found.vosr == pytest.approx(TRUTH["vosr"], abs=5e-6)
    assert found.vosf == pytest.approx(TRUTH["vosf"], abs=5e-6)
    # the WARN comparator's ratio is not the tap's: its offset at the cold state's VA takes up the difference
    shift = (TRUTH["kc"] - TRUTH["kw"]) * VA_COLD
    assert found.voswr == pytest.approx(TRUTH["voswr"] + shift, abs=5e-6)
    assert found.voswf == pytest.approx(TRUTH["voswf"] + shift, abs=5e-6)
    assert found.vw == pytest.approx(TRUTH["vw"], rel=0.02)
    assert found.vbor == pytest.approx(VA_OFFSET["cold"], abs=1e-9)
    assert found.vbof == pytest.approx(VA_OFFSET["hot"], abs=1e-9)
    assert found.law_error < 1e-9


def test_fitted_thresholds_meet_the_records(good):
    """Each comparator's threshold in the model lands where its record puts it, at that trip's VA."""
    found = fit.fit(good)
    va_cold, va_hot = 1.2 + found.vbor, 1.2 + found.vbof
    model_side = {"cold": found.kc * va_cold - found.vosr, "hot": found.kh * va_hot - found.vosf,
                  "wrise": found.kc * va_cold - found.voswr, "wfall": found.kc * va_cold - found.voswf}
    truth_va = {"cold": VA_COLD, "hot": VA_HOT, "wrise": VA_COLD, "wfall": VA_COLD}
    for state, (k, vos) in comparators(TRUTH).items():
        assert model_side[state] == pytest.approx(k * truth_va[state] - vos, abs=5e-6), state


def test_ratio_taken_at_the_warn_trips(tmp_path):
    """N_W that drifts with temperature is read at the WARN rise (cool) and fall (held), not elsewhere."""
    run = records(tmp_path / "run")
    for state, n in (("cold", TRUTH["nwc"]), ("held", TRUTH["nwh"])):
        path = run / "afe" / f"afe_{state}.txt"
        table = fit.read_table(path, "temp-sweep", ("v(xleg.xdut.i_d)", "v(xleg.xdut.i_w)", "v(xleg.xdut.va)",
                                                    "v(xleg.vbg)", "v(vdd)"))
        temps = table["temp-sweep"]
        drifting = n * (1 + 0.002 * (temps - 100.0))
        vw = table["v(xleg.xdut.i_d)"] - fit.K_OVER_Q * (temps + fit.CELSIUS0) * np.log(drifting)
        write(path, ["temp-sweep", "v(xleg.xdut.i_d)", "v(xleg.xdut.i_w)", "v(xleg.xdut.va)", "v(xleg.vbg)", "v(vdd)"],
              [temps, table["v(xleg.xdut.i_d)"], vw, table["v(xleg.xdut.va)"], table["v(xleg.vbg)"], table["v(vdd)"]])
    found = fit.fit(run)
    assert found.nwc == pytest.approx(TRUTH["nwc"] * (1 + 0.002 * (fit.WARN_RISE - 100)), rel=1e-4)
    assert found.nwh == pytest.approx(TRUTH["nwh"] * (1 + 0.002 * (fit.WARN_FALL - 100)), rel=1e-4)


def test_figures_carry_units_and_signs(good):
    figures = fit.fit(good).figures()
    assert figures["vos_rise_mv"] == pytest.approx(1.1, abs=5e-3)
    assert figures["vos_fall_mv"] == pytest.approx(0.5, abs=5e-3)
    assert figures["vbo_rise_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vbo_fall_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vw_mv"] == pytest.approx(0.04, rel=0.02)
    assert figures["nw_cool"] < figures["nw_held"]
    assert figures["kc"] < figures["kh"]


def test_model_card_names_the_models_parameters(good):
    """Every name on the card is a parameter of model/saith.va (a misspelt one would be dropped)."""
    source = (ROOT / "model" / "saith.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    card = fit.fit(good).model_card()
    names = re.findall(r"(\w+)=", card)
    assert names and set(names) <= declared
    assert set(names) == {"vg0", "vd0", "eta", "t0", "nwc", "nwh", "kc", "kh", "vosr", "vosf", "voswr", "voswf",
                          "vw", "vbor", "vbof"}


# ---- refused records ------------------------------------------------------------------------

@pytest.mark.parametrize("case, target, message", [
    ("cmp_empty.txt", "cold/cmp_lo_coarse.txt", "empty"),
    ("cmp_header_only.txt", "cold/cmp_lo_medium.txt", "too few"),
    ("cmp_missing_column.txt", "hot/cmp_hi_coarse.txt", "no column 'v\\(va\\)'"),
    ("cmp_non_numeric.txt", "wrise/cmp_hi_fine.txt", "not a number"),
    ("cmp_ragged.txt", "hot/cmp_lo_fine.txt", "5 columns|4 columns|values for"),
    ("cmp_not_monotonic.txt", "wfall/cmp_lo_coarse.txt", "does not rise"),
    ("cmp_no_crossing.txt", "hot/cmp_lo_coarse.txt", "never crosses"),
    ("cmp_two_crossings.txt", "cold/cmp_hi_coarse.txt", "2 times"),
    ("cmp_wrong_sense.txt", "wrise/cmp_hi_coarse.txt", "should fall"),
    ("afe_vd_rising.txt", "afe/afe_cold.txt", "does not fall"),
    ("afe_missing_point.txt", "afe/afe_cold.txt", "no point at 95 C"),
    ("afe_off_law.txt", "afe/afe_cold.txt", "leaves the fitted law"),
    ("afe_wrong_column.txt", "afe/afe_hot.txt", "no column"),
    ("afe_wrong_column.txt", "afe/afe_held.txt", "no column"),
    ("afe_vw_above.txt", "afe/afe_cold.txt", "not below V_D"),
])
def test_garbled_record_refused(good, case, target, message):
    shutil.copy(CASES / case, good / target)
    with pytest.raises(fit.FitError, match=message):
        fit.fit(good)


@pytest.mark.parametrize("target", ["afe/afe_hot.txt", "afe/afe_held.txt", "cold/cmp_hi_fine.txt",
                                    "hot/cmp_lo_medium.txt", "wrise/cmp_lo_coarse.txt", "wfall/cmp_hi_fine.txt"])
def test_missing_record_refused(good, target):
    (good / target).unlink()
    with pytest.raises(fit.FitError, match="no such block record"):
        fit.fit(good)


def test_fine_sweep_off_the_crossing_refused(good):
    """A fine sweep placed away from the coarse crossing (a stale measure) is refused."""
    path = good / "cold" / "cmp_lo_fine.txt"
    points = np.arange(0.40, 0.4006, 0.00001)
    write(path, ["v-sweep", "v(out)", "v(vdd)", "v(va)"],
          [points, output_of(points, 1.15, 0.4003 / 1.15, 0.0), np.full(points.size, VDD), np.full(points.size, 1.15)])
    with pytest.raises(fit.FitError, match="misses the coarser crossing"):
        fit.fit(good)


def test_switch_that_lowers_the_tap_refused(tmp_path):
    swapped = dict(TRUTH, kc=TRUTH["kh"], kh=TRUTH["kc"], kw=TRUTH["kh"])
    with pytest.raises(fit.FitError, match="not above"):
        fit.fit(records(tmp_path / "run", swapped))


def test_warn_comparator_off_the_tap_refused(tmp_path):
    with pytest.raises(fit.FitError, match="not the cold tap"):
        fit.fit(records(tmp_path / "run", dict(TRUTH, kw=TRUTH["kh"])))


def test_whyst_of_the_wrong_sense_is_modelled(tmp_path):
    """A WHYST that raises V_W (fault 6) is the circuit's to fail, not the fit's: its N_W is fitted as it is."""
    found = fit.fit(records(tmp_path / "run", dict(TRUTH, nwh=1.8)))
    assert found.nwh == pytest.approx(1.8, rel=1e-6) and found.nwh < found.nwc


# ---- the bench's own reading ----------------------------------------------------------------

def test_ramp_trip_once_and_the_right_way():
    temps = np.linspace(-40, 140, 181)
    flag = np.where(temps > 114.5, VDD, 0.0)
    assert model.ramp_trip(temps, flag, VDD / 2, True) == pytest.approx(114.5, abs=0.5)
    with pytest.raises(BenchError, match="wrong way"):
        model.ramp_trip(temps, VDD - flag, VDD / 2, True)
    with pytest.raises(BenchError, match="2 times"):
        model.ramp_trip(temps, np.where((temps > 0) & (temps < 100), VDD, 0.0), VDD / 2, True)


def test_bench_outside_signoff_says_so(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2
    assert "signoff runs this bench" in capsys.readouterr().err


# ---- the compiled model ---------------------------------------------------------------------

def law_trip(params, k, vbo, vos, ratio=1.0):
    """Where the model's own law trips: V_D(T) - V_T ln(ratio) = k (1.2 + vbo) - vos, by bisection."""
    low, high = -40.0, 140.0
    threshold = k * (1.2 + vbo) - vos
    for _ in range(60):
        middle = (low + high) / 2
        vt = fit.K_OVER_Q * (middle + fit.CELSIUS0)
        if fit.diode_voltage(middle, params.vg0, params.vd0, params.eta, params.t0) - vt * np.log(ratio) > threshold:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_compiled_model_trips_where_its_law_does(tmp_path, monkeypatch):
    assert shutil.which("openvaf") and shutil.which("ngspice"), "needs openvaf and ngspice"
    osdi = tmp_path / "saith.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "saith.va"), "-o", str(osdi)], check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    monkeypatch.setattr(model, "OSDI", osdi)
    params = fit.Parameters(vg0=1.10, vd0=0.555, eta=6.0, kc=0.43, kh=0.493, vosr=-0.7e-3, vosf=0.4e-3, vw=5e-6,
                            vbor=0.6e-3, vbof=0.2e-3, nwc=2.2, nwh=3.1, voswr=0.9e-3, voswf=-0.5e-3)
    folder = model.folder_for(tmp_path, "model", osdi=True)
    trips = model.model_trips(params, VDD, folder)
    assert trips["rise"] == pytest.approx(law_trip(params, params.kc, params.vbor, params.vosr), abs=0.03)
    assert trips["fall"] == pytest.approx(law_trip(params, params.kh, params.vbof, params.vosf), abs=0.03)
    assert trips["warn_rise"] == pytest.approx(law_trip(params, params.kc, params.vbor, params.voswr, params.nwc), abs=0.03)
    assert trips["warn_fall"] == pytest.approx(law_trip(params, params.kc, params.vbor, params.voswf, params.nwh), abs=0.03)
    results = model.model_cases(params, VDD, folder, trips["rise"], trips["fall"])
    assert {name: count for name, (count, _) in results.items()} == dict.fromkeys(
        ("cool", "hot", "cold_end", "hot_end", "keep", "drop"), 0)

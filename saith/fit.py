"""Fit of the SAITH model's parameters (model/saith.va) to the blocks' transistor simulations.

The model (SAITH architecture, section 7) trips where the diode voltage meets the comparator's
threshold on the divider's tap:

    V_D(T) = V_G0 - (V_G0 - V_D0) T_K/T0 - (eta - 1) V_T ln(T_K/T0),  T_K = T + 273.15
    TAP    = VA (k_c + (k_h - k_c) x),  VA = VBG + V_BO
    y      = tanh((TAP - V_D - V_os)/V_w)

Two block records give its parameters (benches/model_afe.sp, benches/model_cmp.sp):

  diode and buffer  saith_afe over temperature, in both hysteresis states (afe/afe_cold.txt,
                    afe/afe_hot.txt): V_D at 55, 95 and 135 C gives V_G0, V_D0 and eta by an exact
                    three-point solve (the law is linear in V_G0, V_D0 and eta - 1); VA - VBG at the
                    trips (115 C cold, 75 C hot) gives the buffer offset V_BO.
  comparator        saith_bias and saith_core with VA and HYST forced and V_D swept upward (cold/ at
                    115 C, hot/ at 75 C; cmp_lo_* at VA = 1.15 V, cmp_hi_* at 1.25 V): TRIP falls
                    through VDD/2 at V_D* = k VA - V_os. Two VA values give k and V_os in each state
                    (k_c cold, k_h hot); the model's one V_os is the two states' mean. TRIP's steepest
                    slope on the fine sweep gives V_w = VDD/(2 slope), the width of a tanh of that
                    slope (at most half the fine step where TRIP switches within one step).

Each record is a wrdata file (wr_singlescale, wr_vecnames): a header of vector names, the sweep's
scale first, then a row of numbers a point. A record that the fit cannot trust is refused with a
FitError naming the file and the fault: missing or empty, a missing or non-numeric column, a
ragged row, a scale that does not rise, a diode voltage that does not fall with temperature or
leaves the law, no crossing, several, or one of the wrong sense. A refused record gives no figure.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import trip, wrdata

K_OVER_Q = 1.380649e-23 / 1.602176634e-19   # V/K
CELSIUS0 = 273.15                            # K at 0 C
T0 = 368.15                                  # K: the law's reference temperature, 95 C
DIODE_TEMPS = (55.0, 95.0, 135.0)            # C: the three points of the diode law
COLD_TRIP, HOT_TRIP = 115.0, 75.0            # C: where the buffer offset is taken (the trips)
# A diode voltage off the fitted law by more than this at any swept temperature is refused: the
# kit's pnp fed by the reference follows the law to about 0.2 mV over 35-155 C.
LAW_TOLERANCE = 2e-3                         # V


class FitError(ValueError):
    """A block record that the fit cannot trust."""


def read_table(path, scale, columns):
    """{name: numpy array} of one wrdata file: the scale and the named columns (lower case)."""
    return wrdata.read(path, columns, FitError, what="block record", scale=scale,
                       scale_name=f"the sweep's {scale}")


# ---- the diode ------------------------------------------------------------------------------

def diode_terms(temp_c, t0=T0):
    """The law's three terms at temp_c: V_D = V_G0 (1 - t) + V_D0 t - (eta - 1) V_T ln t, t = T_K/T0."""
    tk = np.asarray(temp_c, dtype=float) + CELSIUS0
    t = tk / t0
    return np.stack([1 - t, t, -K_OVER_Q * tk * np.log(t)], axis=-1)


def diode_voltage(temp_c, vg0, vd0, eta, t0=T0):
    """V_D at temp_c (C) by the law."""
    return diode_terms(temp_c, t0) @ np.array([vg0, vd0, eta - 1])


def diode_law(temps_c, volts, t0=T0):
    """(V_G0, V_D0, eta) through three (temperature C, V_D) points: an exact solve."""
    temps_c, volts = np.asarray(temps_c, dtype=float), np.asarray(volts, dtype=float)
    if temps_c.shape != (3,) or volts.shape != (3,):
        raise FitError(f"the diode law needs three points, not {temps_c.size} temperatures and {volts.size} voltages")
    order = np.argsort(temps_c)
    temps_c, volts = temps_c[order], volts[order]
    if np.any(np.diff(temps_c) < 1.0):
        raise FitError(f"the diode law's temperatures are not distinct: {temps_c}")
    if np.any(volts <= 0) or np.any(volts >= 1.2):
        raise FitError(f"a diode voltage outside (0, 1.2) V: {volts}")
    if np.any(np.diff(volts) >= 0):
        raise FitError(f"the diode voltage does not fall with temperature: {volts} V at {temps_c} C")
    vg0, vd0, eta_less_one = np.linalg.solve(diode_terms(temps_c, t0), volts)
    if not vg0 > vd0 > 0:
        raise FitError(f"the diode law's fit is not a diode's: V_G0 {vg0:.4f} V, V_D0 {vd0:.4f} V")
    return float(vg0), float(vd0), float(eta_less_one + 1)


# ---- the comparator against the tap ---------------------------------------------------------

def falling_crossing(x, y, level, where):
    """The one V_D at which TRIP falls through level (TRIP = 1 while V_D is under the tap)."""
    return trip.crossing(x, y, level, rising=False, where=where, error=FitError, unit="V")


@dataclasses.dataclass
class Decision:
    """Where TRIP falls through VDD/2 at one VA: V_D* = k VA - V_os, and the transition width."""
    va: float
    vd: float
    vw: float


def decision(paths):
    """The comparator's decision from one VA's sweeps (coarse, medium, fine): each has one falling
    crossing, and each finer sweep holds the coarser one's crossing within the coarser step."""
    found = []
    for path in paths:
        table = read_table(path, "v-sweep", ("v(trip)", "v(vdd)", "v(va)"))
        vd, trip_v, vdd, va = table["v-sweep"], table["v(trip)"], table["v(vdd)"], table["v(va)"]
        if np.ptp(va) > 1e-6:
            raise FitError(f"{path}: VA is not constant over the sweep ({va.min():.6f} to {va.max():.6f} V)")
        if not 0.9 <= va[0] <= 1.5:
            raise FitError(f"{path}: VA {va[0]:.4f} V is no bandgap's")
        supply = float(np.median(vdd))
        found.append((vd, trip_v, supply, float(va[0]), falling_crossing(vd, trip_v, supply / 2, str(path))))
    for (coarse_vd, _, _, coarse_va, coarse_at), (vd, _, _, va, at), path in zip(found, found[1:], paths[1:]):
        step = float(np.max(np.diff(coarse_vd)))
        if abs(va - coarse_va) > 1e-6:
            raise FitError(f"{path}: VA {va:.6f} V, where the coarser sweep had {coarse_va:.6f} V")
        if not vd[0] <= coarse_at <= vd[-1]:
            raise FitError(f"{path}: the sweep ({vd[0]:.6f} to {vd[-1]:.6f} V) misses the coarser crossing "
                           f"at {coarse_at:.6f} V")
        if abs(at - coarse_at) > step:
            raise FitError(f"{path}: the crossing {at:.6f} V is more than a step ({step:g} V) from the coarser "
                           f"one {coarse_at:.6f} V")
    vd, trip_v, vdd, va, at = found[-1]
    slope = float(np.max(np.abs(np.diff(trip_v) / np.diff(vd))))
    if slope <= 0:
        raise FitError(f"{paths[-1]}: TRIP has no slope")
    return Decision(va=va, vd=at, vw=vdd / (2 * slope))


def divider(low, high):
    """(k, V_os) from the decisions at two VA values: V_D* = k VA - V_os."""
    if high.va - low.va < 0.01:
        raise FitError(f"the two VA values ({low.va:.4f}, {high.va:.4f} V) are not 10 mV apart and rising")
    k = (high.vd - low.vd) / (high.va - low.va)
    if not 0.2 < k < 0.8:
        raise FitError(f"the divider ratio {k:.4f} is no tap's (the comparator's range is 0.35-0.65 V)")
    return k, k * low.va - low.vd


# ---- the whole fit --------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    """The model's parameters (model/saith.va's names), in volts."""
    vg0: float
    vd0: float
    eta: float
    kc: float
    kh: float
    vos: float
    vw: float
    vbo: float
    t0: float = T0
    # Checks, not model parameters: the diode law's worst miss, and the two states' offsets.
    law_error: float = 0.0
    vos_cold: float = 0.0
    vos_hot: float = 0.0

    def model_card(self, name="saith_fit"):
        """A .model card for the compiled model (module saith)."""
        return (f".model {name} saith vg0={self.vg0:.9g} vd0={self.vd0:.9g} eta={self.eta:.9g} "
                f"t0={self.t0:.9g} kc={self.kc:.9g} kh={self.kh:.9g} vos={self.vos:.9g} "
                f"vw={self.vw:.9g} vbo={self.vbo:.9g}")

    def figures(self):
        """The printed figures, "name = number"."""
        return {"vg0_v": self.vg0, "vd0_v": self.vd0, "eta": self.eta, "kc": self.kc, "kh": self.kh,
                "vos_mv": 1e3 * self.vos, "vos_cold_mv": 1e3 * self.vos_cold, "vos_hot_mv": 1e3 * self.vos_hot,
                "vw_mv": 1e3 * self.vw, "vbo_mv": 1e3 * self.vbo, "vd_law_err_mv": 1e3 * self.law_error}


def at_temperature(table, temp_c, column, path):
    """The column's value at one swept temperature."""
    hits = np.flatnonzero(np.abs(table["temp-sweep"] - temp_c) < 1e-6)
    if hits.size != 1:
        raise FitError(f"{path}: no point at {temp_c:g} C")
    return float(table[column][hits[0]])


def fit(folder):
    """The model's Parameters from the block records in folder (afe/, cold/, hot/)."""
    folder = Path(folder)
    columns = ("v(xleg.xdut.i_d)", "v(xleg.xdut.va)", "v(xleg.vbg)")
    afe = {}
    for state in ("cold", "hot"):
        path = folder / "afe" / f"afe_{state}.txt"
        afe[state] = (read_table(path, "temp-sweep", columns), path)
    cold, cold_path = afe["cold"]
    temps = cold["temp-sweep"]
    vd = cold["v(xleg.xdut.i_d)"]
    if np.any(np.diff(vd) >= 0):
        raise FitError(f"{cold_path}: the diode voltage does not fall with temperature")
    points = [at_temperature(cold, temp, "v(xleg.xdut.i_d)", cold_path) for temp in DIODE_TEMPS]
    vg0, vd0, eta = diode_law(DIODE_TEMPS, points)
    law_error = float(np.max(np.abs(diode_voltage(temps, vg0, vd0, eta) - vd)))
    if law_error > LAW_TOLERANCE:
        raise FitError(f"{cold_path}: the diode voltage leaves the fitted law by {1e3 * law_error:.2f} mV")
    offsets = []
    for state, temp in (("cold", COLD_TRIP), ("hot", HOT_TRIP)):
        table, path = afe[state]
        offsets.append(at_temperature(table, temp, "v(xleg.xdut.va)", path)
                       - at_temperature(table, temp, "v(xleg.vbg)", path))
    vbo = float(np.mean(offsets))
    if abs(vbo) > 0.05:
        raise FitError(f"{folder / 'afe'}: buffer offset {1e3 * vbo:.1f} mV; VA does not follow VBG")
    ratios = {}
    widths = []
    for state in ("cold", "hot"):
        low, high = (decision([folder / state / f"cmp_{va}_{sweep}.txt" for sweep in ("coarse", "medium", "fine")])
                     for va in ("lo", "hi"))
        ratios[state] = divider(low, high)
        widths += [low.vw, high.vw]
    (kc, vos_cold), (kh, vos_hot) = ratios["cold"], ratios["hot"]
    if not kh > kc:
        raise FitError(f"the hot ratio {kh:.4f} is not above the cold one {kc:.4f}: the switch does not raise the tap")
    return Parameters(vg0=vg0, vd0=vd0, eta=eta, kc=kc, kh=kh, vos=(vos_cold + vos_hot) / 2,
                      vw=max(widths), vbo=vbo, law_error=law_error, vos_cold=vos_cold, vos_hot=vos_hot)

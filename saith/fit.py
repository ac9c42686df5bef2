"""Fit of the SAITH model's parameters (model/saith.va) to the blocks' transistor simulations."""

import dataclasses
from pathlib import Path

import numpy as np

from . import trip, wrdata

K_OVER_Q = 1.380649e-23 / 1.602176634e-19   # V/K
CELSIUS0 = 273.15                            # K at 0 C
T0 = 368.15                                  # K: the law's reference temperature, 95 C
DIODE_TEMPS = (55.0, 95.0, 135.0)            # C: the three points of the diode law
COLD_TRIP, HOT_TRIP = 115.0, 75.0            # C: the main trips
WARN_RISE, WARN_FALL = 101.0, 97.0           # C: the WARN trips, in the cool state
VBG = 1.2                                    # V: the bench's bandgap
# the afe record's columns: the two emitters, VA and the bandgap pin
VD, VW, VA, VBG_NODE = "v(xleg.xdut.i_d)", "v(xleg.xdut.i_w)", "v(xleg.xdut.va)", "v(xleg.vbg)"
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
    """Where the output falls through VDD/2 at one VA: V* = k VA - V_os, and the transition width."""
    va: float
    vd: float
    vw: float


def decision(paths):
    """The comparator's decision from one VA's sweeps (coarse, medium, fine): each has one falling
    crossing, and each finer sweep holds the coarser one's crossing within the coarser step."""
    found = []
    for path in paths:
        table = read_table(path, "v-sweep", ("v(out)", "v(vdd)", "v(va)"))
        vd, trip_v, vdd, va = table["v-sweep"], table["v(out)"], table["v(vdd)"], table["v(va)"]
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
    """(k, V_os) from the decisions at two VA values: V* = k VA - V_os."""
    if high.va - low.va < 0.01:
        raise FitError(f"the two VA values ({low.va:.4f}, {high.va:.4f} V) are not 10 mV apart and rising")
    k = (high.vd - low.vd) / (high.va - low.va)
    if not 0.2 < k < 0.8:
        raise FitError(f"the divider ratio {k:.4f} is no tap's (the comparator's range is 0.35-0.65 V)")
    return k, k * low.va - low.vd


def threshold(low, high, va):
    """The decision's input voltage at va, on the line through the two decisions."""
    return low.vd + (high.vd - low.vd) * (va - low.va) / (high.va - low.va)


# ---- the whole fit --------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    """The model's parameters (model/saith.va's names), in volts."""
    vg0: float
    vd0: float
    eta: float
    kc: float
    kh: float
    vosr: float
    vosf: float
    vw: float
    vbor: float
    vbof: float
    nwc: float = 2.25
    nwh: float = 3.0
    voswr: float = 0.0
    voswf: float = 0.0
    t0: float = T0
    # a check, not a model parameter
    law_error: float = 0.0

    def model_card(self, name="saith_fit"):
        """A .model card for the compiled model (module saith)."""
        values = {key: getattr(self, key) for key in
                  ("vg0", "vd0", "eta", "t0", "nwc", "nwh", "kc", "kh", "vosr", "vosf", "voswr", "voswf", "vw", "vbor", "vbof")}
        return f".model {name} saith " + " ".join(f"{key}={value:.9g}" for key, value in values.items())

    def figures(self):
        """The printed figures, "name = number"."""
        return {"vg0_v": self.vg0, "vd0_v": self.vd0, "eta": self.eta, "kc": self.kc, "kh": self.kh,
                "nw_cool": self.nwc, "nw_held": self.nwh,
                "vos_rise_mv": 1e3 * self.vosr, "vos_fall_mv": 1e3 * self.vosf,
                "vos_warn_rise_mv": 1e3 * self.voswr, "vos_warn_fall_mv": 1e3 * self.voswf,
                "vw_mv": 1e3 * self.vw, "vbo_rise_mv": 1e3 * self.vbor, "vbo_fall_mv": 1e3 * self.vbof, "vd_law_err_mv": 1e3 * self.law_error}


def at_temperature(table, temp_c, column, path):
    """The column's value at one swept temperature."""
    hits = np.flatnonzero(np.abs(table["temp-sweep"] - temp_c) < 1e-6)
    if hits.size != 1:
        raise FitError(f"{path}: no point at {temp_c:g} C")
    return float(table[column][hits[0]])


def ratio(table, temp_c, path):
    """N_W = exp((V_D - V_W)/V_T) at temp_c, interpolated between the swept temperatures."""
    temps = table["temp-sweep"]
    if not temps[0] <= temp_c <= temps[-1]:
        raise FitError(f"{path}: the sweep ({temps[0]:g} to {temps[-1]:g} C) misses {temp_c:g} C")
    step = table[VD] - table[VW]
    if np.any(step <= 0):
        raise FitError(f"{path}: V_W is not below V_D at every temperature")
    n = np.exp(step / (K_OVER_Q * (temps + CELSIUS0)))
    found = float(np.interp(temp_c, temps, n))
    if not 1.2 < found < 6:
        raise FitError(f"{path}: N_W {found:.3f} at {temp_c:g} C is no ratio of the WARN mirror's units")
    return found


def comparator(folder, name):
    """The decisions of one comparator record (folder/name) at VA low and high."""
    return [decision([folder / name / f"cmp_{va}_{sweep}.txt" for sweep in ("coarse", "medium", "fine")])
            for va in ("lo", "hi")]


def fit(folder):
    """The model's Parameters from the block records in folder.

    afe/afe_STATE.txt is saith_afe over temperature with HYST and WHYST forced (cold: both open;
    hot: HYST closed; held: WHYST closed), which gives the diode law, N_W in each WHYST state and
    the buffer's offset in each HYST state. NAME/cmp_VA_SWEEP.txt is one comparator's input swept
    upward at VA = 1.15 (lo) and 1.25 V (hi), coarse, medium and fine, at one trip's temperature:
    cold and hot hold the main comparator at the rising trip and the release, wrise and wfall the
    WARN comparator at its rise and fall.
    """
    folder = Path(folder)
    afe = {}
    for state in ("cold", "hot", "held"):
        path = folder / "afe" / f"afe_{state}.txt"
        afe[state] = (read_table(path, "temp-sweep", (VD, VW, VA, VBG_NODE)), path)

    # diode law
    cold, cold_path = afe["cold"]
    temps = cold["temp-sweep"]
    vd = cold[VD]
    if np.any(np.diff(vd) >= 0):
        raise FitError(f"{cold_path}: the diode voltage does not fall with temperature")
    points = [at_temperature(cold, temp, VD, cold_path) for temp in DIODE_TEMPS]
    vg0, vd0, eta = diode_law(DIODE_TEMPS, points)
    law_error = float(np.max(np.abs(diode_voltage(temps, vg0, vd0, eta) - vd)))
    if law_error > LAW_TOLERANCE:
        raise FitError(f"{cold_path}: the diode voltage leaves the fitted law by {1e3 * law_error:.2f} mV")

    # WARN diode's current ratio in each WHYST state
    nwc = ratio(cold, WARN_RISE, cold_path)
    held, held_path = afe["held"]
    nwh = ratio(held, WARN_FALL, held_path)

    # buffer, in each HYST state at its trip (the divider loads it differently)
    buffer = {}
    for state, temp in (("cold", COLD_TRIP), ("hot", HOT_TRIP)):
        table, path = afe[state]
        buffer[state] = at_temperature(table, temp, VA, path) - at_temperature(table, temp, VBG_NODE, path)
        if abs(buffer[state]) > 0.05:
            raise FitError(f"{path}: buffer offset {1e3 * buffer[state]:.1f} mV; VA does not follow VBG")

    # comparators, each at its own trip
    decisions = {name: comparator(folder, name) for name in ("cold", "hot", "wrise", "wfall")}
    kc, _ = divider(*decisions["cold"])
    kh, _ = divider(*decisions["hot"])
    if not kh > kc:
        raise FitError(f"the hot ratio {kh:.4f} is not above the cold one {kc:.4f}: the switch does not raise the tap")
    for name in ("wrise", "wfall"):
        k, _ = divider(*decisions[name])
        if abs(k - kc) > 0.01:
            raise FitError(f"{folder / name}: the WARN comparator's tap ratio {k:.4f} is not the cold tap's {kc:.4f}")
    # WARN trips in the cool state, on the cold state's VA
    offsets = {}
    for name in decisions:
        k, va = (kh, VBG + buffer["hot"]) if name == "hot" else (kc, VBG + buffer["cold"])
        offsets[name] = k * va - threshold(*decisions[name], va)
    vw = max(found.vw for pair in decisions.values() for found in pair)
    return Parameters(vg0=vg0, vd0=vd0, eta=eta, kc=kc, kh=kh, vosr=offsets["cold"], vosf=offsets["hot"],
                      vw=vw, vbor=buffer["cold"], vbof=buffer["hot"], nwc=nwc, nwh=nwh, voswr=offsets["wrise"],
                      voswf=offsets["wfall"], law_error=law_error)

"""HAZIR rectifier model: the three-stage cascade on its coil tank, over one carrier cycle.

Equations, each with its source:

E1  PCE = P_out / P_in, with P_out = mean(vout)^2 / R_L, the load's DC power. Lin et al., "A Compact
    Size, Wide-Range Efficiency, and Self-biasing CMOS-IPD Rectenna Using 2.5D Wafer-level Packing for
    a Biomedical Wireless Power Transfer System", Section I, equation (1).
E2  P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)) over whole cycles: the real part only. The HAZIR
    specification's PCE definition. Capacitors store and return their charge, so the same power is
    the mean of v i where the drive enters each switch (cycle_power).
E3  One ideal stage lifts its lo by the input peak less its drop, V_out = V_in - V_drop, so three give
    3 (A - V_d). Cha, "A 13.56 MHz CMOS Multi-Stage Rectifier for Wireless Power Transfer in
    Biomedical Applications" (in Korean, English title), Section III, equation (2); Lin et al., Section II,
    equation (3). The model keeps this only as its known answer (tests/test_model.py).
E4  Switch current I(u, x[, lo]) of each of the twelve switches from its own DC table, drive u (gate
    less source side), drop x, and for stage 2 and 3 nMOS their lo level (body at the substrate).
    Measured on the netlist that signoff simulates (model/characterise.py); the pMOS wells follow the
    higher of the switch's ends, as the body selectors hold them.
E5  Charge balance of every node n over each phase step: sum_m K_nm dv_m + D_n dv_d + dt I_n = 0,
    backward in time, with zero mean current over the cycle. Kirchhoff's current law on the cascade's
    capacitors (coupling, rails v1 and v2, bottom plates, hold capacitor), derived here; the common
    level of the terminals floats.
E6  Terminal waveform v_d = V_1 sin + sum_h V_h, with V_h = -Z(h f) I_h for h >= 2 and
    Z = 1 / (1/R + j w C + 1/(j w L)), the coil tank of benches/tank.inc; V_1 is set so that the
    waveform's peak to peak is vin_pp, as conv measures it. Parallel resonant tank, derived here.
E7  Ripple: the peak to peak of vout over the cycle, as conv measures it.
E8  The model holds where a 1% change of input moves vout by no more than 4% or 20 mV (model/sweeps.py,
    bound); derived here from the tolerance of the off-grid comparison.
"""
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model.measure import MeasureError

HOLD_F = 1e-9          # hold capacitor of the testbench
CONDUCTANCE_SCALE = 1e-9   # S; tables are interpolated in asinh(g / CONDUCTANCE_SCALE)
PHASES = 128
SWITCH_KEYS = ("pp", "pn", "np", "nn")
STAGES = (1, 2, 3)
GAP = 1e-3            # V; least lo-to-hi step a stage is tried at


# CHARACTERISATION

class Switch:
    """Forward current of one switch against its drive u, its drop x and, for an nMOS, its lo level.

    The table is held as the switch's conductance I / x, bilinear on the characterisation grid in
    asinh(g / 1 nS), so that a channel that is linear in its drop interpolates exactly and the
    subthreshold decades interpolate evenly; linear between lo levels. Points off the grid take the
    edge value."""

    def __init__(self, drive, drop, tables, levels=None):
        self.drive, self.drop = drive, drop
        tables = np.asarray(tables, float)
        zero = int(np.argmin(np.abs(drop)))
        if abs(drop[zero]) > 1e-9 or zero in (0, drop.size - 1):
            raise MeasureError("the drop grid must hold 0 V inside its range")
        with np.errstate(divide="ignore", invalid="ignore"):
            conductance = tables / drop
        conductance[..., zero] = tables[..., zero + 1] / drop[zero + 1]   # the forward side sets it
        self.tables = np.arcsinh(conductance / CONDUCTANCE_SCALE)
        self.levels = levels

    @staticmethod
    def _index(axis, value):
        position = np.clip((value - axis[0]) / (axis[1] - axis[0]), 0, axis.size - 1 - 1e-9)
        index = position.astype(int)
        return index, position - index

    @staticmethod
    def _plane(table, i, fi, j, fj, stacked=False):
        """Bilinear value in one table, or with stacked, in table[n] for the n-th point."""
        if stacked:
            n = np.arange(np.size(i))
            return ((1 - fi) * (1 - fj) * table[n, i, j] + fi * (1 - fj) * table[n, i + 1, j]
                    + (1 - fi) * fj * table[n, i, j + 1] + fi * fj * table[n, i + 1, j + 1])
        return ((1 - fi) * (1 - fj) * table[i, j] + fi * (1 - fj) * table[i + 1, j]
                + (1 - fi) * fj * table[i, j + 1] + fi * fj * table[i + 1, j + 1])

    def __call__(self, drive, drop, level=0.0):
        drive, drop = np.broadcast_arrays(np.asarray(drive, float), np.asarray(drop, float))
        i, fi = self._index(self.drive, drive)
        j, fj = self._index(self.drop, drop)
        if self.levels is None:
            value = self._plane(self.tables[0], i, fi, j, fj)
        else:
            position = np.clip(np.interp(level, self.levels, np.arange(self.levels.size)),
                               0, self.levels.size - 1 - 1e-9)
            m = np.asarray(position).astype(int)
            fm = position - m
            stacked = m.ndim > 0
            if stacked:
                m = np.broadcast_to(m, drive.shape)
                fm = np.broadcast_to(fm, drive.shape)
                i, fi, j, fj = (np.broadcast_to(a, drive.shape) for a in (i, fi, j, fj))
            value = ((1 - fm) * self._plane(self.tables[m], i, fi, j, fj, stacked)
                     + fm * self._plane(self.tables[m + 1], i, fi, j, fj, stacked))
        return CONDUCTANCE_SCALE * np.sinh(value) * np.clip(drop, self.drop[0], self.drop[-1])


@dataclass
class Characterisation:
    switches: dict[str, Switch]
    coupling_f: dict[int, float]
    input_load_f: dict[int, float]
    bottom_plate_f: float
    rail_f: dict[int, float]
    tank: dict[str, float]
    output_level: np.ndarray
    limiter_a: np.ndarray
    monitor_a: np.ndarray
    freq: float

    def limiter(self, vout):
        return np.interp(vout, self.output_level, self.limiter_a)

    def monitor(self, vout):
        return np.interp(vout, self.output_level, self.monitor_a)


def load(path) -> Characterisation:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no characterisation file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable characterisation ({error})") from None
    try:
        drive = np.asarray(data["drive"], float)
        drop = np.asarray(data["drop"], float)
        levels = np.asarray(data["lo_levels"], float)
        switches = {}
        for k in STAGES:
            for key in SWITCH_KEYS:
                tables = np.asarray(data["switches"][f"s{k}_{key}"], float)
                if tables.ndim != 3 or tables.shape[1:] != (drive.size, drop.size):
                    raise MeasureError(f"{path}: switch s{k}_{key} has shape {tables.shape}")
                if not np.all(np.isfinite(tables)):
                    raise MeasureError(f"{path}: switch s{k}_{key} holds a non-finite current")
                if tables.shape[0] == 1:
                    switches[f"s{k}_{key}"] = Switch(drive, drop, tables)
                elif tables.shape[0] == levels.size:
                    switches[f"s{k}_{key}"] = Switch(drive, drop, tables, levels)
                else:
                    raise MeasureError(f"{path}: switch s{k}_{key} has {tables.shape[0]} lo levels")
        coupling = {int(k): float(v["cc_f"]) for k, v in data["coupling"].items()}
        loads = {int(k): float(v["input_load_f"]) for k, v in data["coupling"].items()}
        rails = {int(k): float(v) for k, v in data["rail_f"].items()}
        tank = {key: float(data["tank"][key]) for key in ("l", "c", "r")}
        result = Characterisation(switches, coupling, loads, float(data["bottom_plate_f"]), rails, tank,
                                  np.asarray(data["output_level"], float), np.asarray(data["limiter_a"], float),
                                  np.asarray(data["monitor_a"], float), float(data["freq"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: garbled characterisation ({error!r})") from None
    if set(coupling) != {2, 3} or min(coupling.values()) <= 0:
        raise MeasureError(f"{path}: coupling capacitors of stages 2 and 3 missing or not positive")
    if set(rails) != {1, 2} or min(rails.values()) <= 0:
        raise MeasureError(f"{path}: capacitors of v1 and v2 missing or not positive")
    if min(tank.values()) <= 0:
        raise MeasureError(f"{path}: coil tank values not positive")
    if not (result.output_level.size == result.limiter_a.size == result.monitor_a.size >= 2):
        raise MeasureError(f"{path}: limiter and monitor sweeps do not match their levels")
    return result


# ONE STAGE

@dataclass
class StageState:
    current: float        # A into hi, equal to the current drawn from lo
    power: float          # W drawn from the stage inputs
    centre: np.ndarray    # DC level of each input node
    offset: np.ndarray    # each input less its share of the drive, over the cycle


def node_currents(char, k, v_p, v_n, lo, hi):
    """Current leaving each input node into the stage over one carrier cycle, and into hi."""
    return switch_currents(char, k, v_p, v_n, lo, hi)[:3]


def stage(char, k, amplitude, lo, hi, start=None) -> StageState:
    """Stage k driven by a differential sine of this peak, between lo and hi held fixed.

    Stage 1 sits on the coil, whose inductor ties the two inputs together at DC, so they share one
    level at zero mean current. Stages 2 and 3 see each input through its own coupling capacitor,
    which moves the input by the charge it passes during the cycle (the droop). Their input
    waveforms over one periodic cycle are solved by Newton on the capacitor charge balance."""
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    swing = 0.5 * amplitude * np.sin(phase)
    delta = 1e-4

    if k == 1:
        centre = start.centre[0] if start is not None else 0.5 * (lo + hi)
        for _ in range(100):
            out_p, out_n, _ = node_currents(char, k, centre + swing, centre - swing, lo, hi)
            error = out_p.mean() + out_n.mean()
            shifted = node_currents(char, k, centre + delta + swing, centre + delta - swing, lo, hi)
            slope = (shifted[0].mean() + shifted[1].mean() - error) / delta
            move = float(np.clip(-error / slope if slope > 0 else 0.05, -0.05, 0.05))
            centre += move
            if abs(move) < 1e-6:
                break
        else:
            raise MeasureError(f"stage 1: input level not settled at {amplitude:.4g} V peak, hi {hi:.4g} V")
        offset = np.full((2, PHASES), centre)
    else:
        offset = start.offset.copy() if start is not None else np.full((2, PHASES), 0.5 * (lo + hi))
        gain = 1 / (char.freq * PHASES * char.coupling_f[k])   # V per A for one phase step
        # Charge passed up to and including each phase, counted from phase 0; the implicit sum
        # stays consistent where a switch's conductance times one phase step nears the capacitor.
        below = np.tril(np.ones((PHASES, PHASES)), 0)
        below[:, 0] = 0
        tie = np.eye(PHASES)
        tie[:, 0] -= 1
        tie[0] = 0

        def residual(trial):
            v_p, v_n = trial[0] + swing, trial[1] - swing
            outs = node_currents(char, k, v_p, v_n, lo, hi)[:2]
            rows = []
            for own, out in enumerate(outs):
                held = trial[own] - trial[own][0] + gain * (below @ out)
                held[0] = gain * out.sum()
                rows.append(held)
            return np.concatenate(rows), outs

        error, outs = residual(offset)
        for _ in range(60):
            v_p, v_n = offset[0] + swing, offset[1] - swing
            shift_p = node_currents(char, k, v_p + delta, v_n, lo, hi)
            shift_n = node_currents(char, k, v_p, v_n + delta, lo, hi)
            jacobian = []
            for own, out in enumerate(outs):
                by_p = (shift_p[own] - out) / delta
                by_n = (shift_n[own] - out) / delta
                rows_p, rows_n = gain * below * by_p, gain * below * by_n
                rows_p[0], rows_n[0] = gain * by_p, gain * by_n
                if own == 0:
                    rows_p = rows_p + tie
                else:
                    rows_n = rows_n + tie
                jacobian.append(np.hstack([rows_p, rows_n]))
            jacobian = np.vstack(jacobian)
            jacobian[np.abs(jacobian) < 1e-30] = 0.0   # subnormal entries slow the solve a hundredfold
            try:
                move = -np.linalg.solve(jacobian, error)
            except np.linalg.LinAlgError:
                raise MeasureError(f"stage {k}: singular charge balance at {amplitude:.4g} V peak") from None

            # Backtrack until the residual falls, so that a long first step cannot overshoot.
            size = np.max(np.abs(error))
            scale = min(1.0, 0.3 / max(np.max(np.abs(move)), 1e-12))
            for _ in range(12):
                trial = offset + scale * move.reshape(2, PHASES)
                trial_error, trial_outs = residual(trial)
                if np.max(np.abs(trial_error)) < size:
                    break
                scale *= 0.5
            offset, error, outs = trial, trial_error, trial_outs
            if np.max(np.abs(error)) < 1e-7:
                break
        else:
            if start is not None:
                return stage(char, k, amplitude, lo, hi)
            raise MeasureError(f"stage {k}: input waveforms not settled at {amplitude:.4g} V peak, "
                               f"lo {lo:.4g} V, hi {hi:.4g} V")

    v_p, v_n = offset[0] + swing, offset[1] - swing
    out_p, out_n, into_hi = node_currents(char, k, v_p, v_n, lo, hi)
    power = float(np.mean(swing * out_p - swing * out_n))
    return StageState(float(into_hi.mean()), power, offset.mean(axis=1), offset)


# CASCADE

@dataclass
class Solution:
    vin_pp: float
    rload: float
    vout: float
    levels: tuple          # mean v1 and v2
    load_a: float
    limiter_a: float
    monitor_a: float
    p_out: float
    p_in: float
    ripple_v: float        # peak to peak of vout over the cycle
    fundamental_v: float   # peak of the drive's fundamental at the terminals
    third_v: float         # peak of its third harmonic

    @property
    def pce_pct(self):
        return 100 * self.p_out / self.p_in


def bracketed_root(f, a, b, fa, fb, xtol, runs=200):
    """Root of f between a and b, where f(a) > 0 >= f(b) were found beforehand (Illinois method).

    The stage solve starts from the last state found, so f can give a slightly different value
    when it is asked again at the same point, and near a slipped stage its sign at a bracket end
    can flip. The ends are therefore never asked again: each step keeps the side whose sign it
    found, and halves the value kept at the other end when the same side moves twice."""
    side = 0
    for _ in range(runs):
        if b - a < xtol:
            return 0.5 * (a + b)
        c = b - fb * (b - a) / (fb - fa) if fb != fa else 0.5 * (a + b)
        if not a < c < b:
            c = 0.5 * (a + b)
        fc = f(c)
        if fc > 0:
            a, fa = c, fc
            if side == 1:
                fb *= 0.5
            side = 1
        else:
            b, fb = c, fc
            if side == -1:
                fa *= 0.5
            side = -1
    raise MeasureError(f"no root between {a:.6g} and {b:.6g} after {runs} steps")


def stage_amplitude(char, k, amplitude):
    """Peak that reaches the inputs of stage k through the coupling divider."""
    if k == 1:
        return amplitude
    cc = char.coupling_f[k]
    return amplitude * cc / (cc + char.input_load_f[k])


def fixed_rails(char, amplitude, rload):
    """First guess of the whole-cycle solve: v1, v2 and vout held as plain DC levels and a sine drive.

    For a trial current each stage in turn is given the hi level at which it passes exactly that
    current from the lo level below it, and the trial current is then set so that the output
    level draws it. Returns the guess of every node over the cycle, in the order of NODES."""
    ceiling = 3 * amplitude + 0.2
    memory = {}

    def load_current(vout):
        return vout / rload + char.limiter(vout) + char.monitor(vout)

    def chain(current):
        lo, states, his = 0.0, [], []
        for k in STAGES:
            peak = stage_amplitude(char, k, amplitude)

            def excess(hi):
                try:
                    state = stage(char, k, peak, lo, hi, memory.get(k))
                except MeasureError:
                    # Far from the operating point the droop passes can fail to settle. There the sign
                    # is plain: near lo the stage passes any load, near lo + peak it passes none.
                    return 1.0 if hi - lo < 0.5 * peak else -1.0
                memory[k] = state
                return state.current - current

            at_bottom = excess(lo + GAP)
            if at_bottom <= 0:
                return None
            top = lo + 1.2 * peak + 0.05
            at_top = excess(top)
            if at_top > 0:
                raise MeasureError(f"stage {k} still passes {current:.4g} A {top - lo:.3g} V above its lo")
            hi = bracketed_root(excess, lo + GAP, top, at_bottom, at_top, xtol=1e-5)
            states.append(stage(char, k, peak, lo, hi, memory.get(k)))
            his.append(hi)
            lo = hi
        return lo, states, his

    def mismatch(current):
        result = chain(current)
        if result is None:
            return 1.0
        return current - load_current(result[0])

    high = load_current(ceiling)
    low = 1e-12
    if mismatch(low) >= 0:
        raise MeasureError("the pump passes no current")
    current = brentq(mismatch, low, high, xtol=1e-12, rtol=1e-7)
    result = chain(current)
    if result is None:
        raise MeasureError(f"no stage levels at the balance current {current:.4g} A")
    vout, states, his = result
    swing = 0.5 * amplitude * np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
    guess = np.zeros((len(NODES), PHASES))
    guess[0] = states[0].centre[0]
    for k, row in ((2, 1), (3, 3)):
        share = stage_amplitude(char, k, amplitude) / amplitude
        guess[row] = states[k - 1].offset[0] + share * swing
        guess[row + 1] = states[k - 1].offset[1] - share * swing
    guess[5], guess[6], guess[7] = his[0], his[1], vout
    return guess


# WHOLE CASCADE OVER ONE CYCLE

NODES = ("cm", "a2p", "a2n", "a3p", "a3n", "v1", "v2", "vout")


def switch_currents(char, k, v_p, v_n, lo, hi):
    """Currents of stage k's four switches with every level a waveform: leaving each input, into hi,
    out of lo, and the power that the switches take."""
    s = char.switches
    level = lo if k > 1 else 0.0
    i_pp = s[f"s{k}_pp"](v_p - v_n, v_p - hi)
    i_pn = s[f"s{k}_pn"](v_n - v_p, v_n - hi)
    i_np = s[f"s{k}_np"](v_n - v_p, lo - v_p, level)
    i_nn = s[f"s{k}_nn"](v_p - v_n, lo - v_n, level)
    heat = i_pp * (v_p - hi) + i_pn * (v_n - hi) + i_np * (lo - v_p) + i_nn * (lo - v_n)
    return i_pp - i_np, i_pn - i_nn, i_pp + i_pn, i_np + i_nn, heat


def cascade_currents(char, wave, x, rload):
    """Current leaving each node of NODES over the cycle into the switches and the output load.

    For cm this is the current of stage 1 out of both terminals; the coupling capacitors' currents
    are the charge terms of the balance, not counted here."""
    cm, a2p, a2n, a3p, a3n, v1, v2, vout = x
    rfp, rfn = cm + 0.5 * wave, cm - 0.5 * wave
    p1, n1, hi1, lo1, _ = switch_currents(char, 1, rfp, rfn, 0.0, v1)
    p2, n2, hi2, lo2, _ = switch_currents(char, 2, a2p, a2n, v1, v2)
    p3, n3, hi3, lo3, _ = switch_currents(char, 3, a3p, a3n, v2, vout)
    load = vout / rload + char.limiter(vout) + char.monitor(vout)
    return np.array([p1 + n1, p2, n2, p3, n3, lo2 - hi1, lo3 - hi2, load - hi3])


def capacitance(char):
    """Charge matrix K of the node balance: the charge leaving node n through its capacitors for a
    step of each node, and D, the charge for a step of the differential drive."""
    c2, c3 = char.coupling_f[2], char.coupling_f[3]
    l2, l3 = char.input_load_f[2], char.input_load_f[3]
    k = np.zeros((len(NODES), len(NODES)))
    d = np.zeros(len(NODES))
    k[0, 0] = 2 * char.bottom_plate_f + 2 * c2 + 2 * c3
    k[0, 1:5] = (-c2, -c2, -c3, -c3)
    for row, (c, load, sign) in enumerate(((c2, l2, 1), (c2, l2, -1), (c3, l3, 1), (c3, l3, -1)), start=1):
        k[row, row] = c + load
        k[row, 0] = -c
        d[row] = -0.5 * sign * c
    k[5, 5], k[6, 6], k[7, 7] = char.rail_f[1], char.rail_f[2], HOLD_F
    return k, d


def periodic(char, wave, rload, guess, runs=60, tolerance=1e-4):
    """Every node of the cascade over one periodic cycle at once, for the given differential drive.

    Each node holds the charge balance of its capacitors (K) over each phase step against the current
    that leaves it, backward in time (implicit), with zero mean current over the cycle; the common
    level of the terminals floats, held only by the bottom plates. Newton from the guess, until each
    row balances within the tolerance in volts of the node's own capacitance: 0.1 mV is 6 fC a cycle
    at a coupled input of 60 pF, and 0.1 pC at vout's 1 nF, 1.4 uA of mean current. Solving again to
    1e-9 V moved vout by at most 3 uV at tt, 1.2 Vpp and at slow_cold, 0.8 Vpp."""
    n = wave.size
    dt = 1 / (char.freq * n)
    k, d = capacitance(char)
    scale = 1 / np.diag(k)                       # rows in volts
    below = np.tril(np.ones((n, n)), 0)
    below[:, 0] = 0
    below[0, :] = 1                              # row 0: the mean current
    tie = np.eye(n)
    tie[:, 0] -= 1
    tie[0] = 0
    x = np.array(guess, float)
    count = len(NODES)

    def residual(trial):
        current = cascade_currents(char, wave, trial, rload)
        held = k @ (trial - trial[:, :1]) + d[:, None] * (wave - wave[0])
        rows = held + dt * (below @ current.T).T
        rows[:, 0] = dt * current.sum(axis=1)
        return (scale[:, None] * rows).ravel(), current

    error, current = residual(x)
    delta = 1e-6
    damping = 1e-3
    for _ in range(runs):
        jacobian = np.zeros((count * n, count * n))
        for m in range(count):
            shifted = x.copy()
            shifted[m] += delta
            slope = (cascade_currents(char, wave, shifted, rload) - current) / delta   # [node, phase]
            for row in range(count):
                block = dt * below * slope[row][None, :] + k[row, m] * tie
                jacobian[row * n:(row + 1) * n, m * n:(m + 1) * n] = scale[row] * block
        jacobian[np.abs(jacobian) < 1e-30] = 0.0
        try:
            move = -np.linalg.solve(jacobian, error).reshape(count, n)
        except np.linalg.LinAlgError:
            raise MeasureError("singular charge balance of the cascade") from None
        size = np.max(np.abs(error))
        step = min(1.0, 0.2 / max(np.max(np.abs(move)), 1e-12))
        for _ in range(4):
            trial = x + step * move
            trial_error, trial_current = residual(trial)
            if np.max(np.abs(trial_error)) < 0.99 * size:
                break
            step *= 0.5
        else:
            # The common level of the terminals and coupled inputs is held only by small capacitors,
            # so a Newton step can run far along it and be cut to nothing. A damped least-squares
            # step (Levenberg-Marquardt) shortens that direction alone.
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ error
            norm = np.linalg.norm(error)
            for _ in range(16):
                move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient).reshape(count, n)
                trial = x + move
                trial_error, trial_current = residual(trial)
                if np.linalg.norm(trial_error) < norm:
                    damping = max(damping / 10, 1e-12)
                    break
                damping *= 10
        x, error, current = trial, trial_error, trial_current
        if np.max(np.abs(error)) < tolerance:
            break
    else:
        raise MeasureError(f"cascade cycle not settled (balance off by {np.max(np.abs(error)):.3g} V)")

    return x


def cycle_power(char, wave, x):
    """Real input power: the mean of v i at each node where the drive's power enters a switch, the
    terminals for stage 1 and the coupled inputs for stages 2 and 3. The coupling capacitors and the
    bottom plates store and return their charge each cycle and take no mean power, so this equals
    the mean of v i at the terminals over the whole cycle. Also returns the switches' own loss."""
    cm, a2p, a2n, a3p, a3n, v1, v2, vout = x
    rfp, rfn = cm + 0.5 * wave, cm - 0.5 * wave
    p1, n1, _, _, heat1 = switch_currents(char, 1, rfp, rfn, 0.0, v1)
    p2, n2, _, _, heat2 = switch_currents(char, 2, a2p, a2n, v1, v2)
    p3, n3, _, _, heat3 = switch_currents(char, 3, a3p, a3n, v2, vout)
    p_in = float(np.mean(rfp * p1 + rfn * n1 + a2p * p2 + a2n * n2 + a3p * p3 + a3n * n3))
    return p_in, float(np.mean(heat1 + heat2 + heat3))


def differential_current(char, wave, x):
    """Current that the tank drives into rfp and takes back from rfn, over the cycle: stage 1, the
    coupling capacitors and the bottom plates, each capacitor's current taken over the same backward
    phase step as the charge balance."""
    cm = x[0]
    dt = 1 / (char.freq * wave.size)
    rfp, rfn = cm + 0.5 * wave, cm - 0.5 * wave
    p1, n1, _, _, _ = switch_currents(char, 1, rfp, rfn, 0.0, x[5])

    def rate(v):
        return (v - np.roll(v, 1)) / dt

    c2, c3, bottom = char.coupling_f[2], char.coupling_f[3], char.bottom_plate_f
    into_p = p1 + c2 * rate(rfp - x[1]) + c3 * rate(rfp - x[3]) + bottom * rate(rfp)
    into_n = n1 + c2 * rate(rfn - x[2]) + c3 * rate(rfn - x[4]) + bottom * rate(rfn)
    return 0.5 * (into_p - into_n)


def tank_impedance(char, harmonic):
    """Impedance of the coil tank (inductor, tuning capacitor and loss resistor in parallel) at each
    harmonic of the carrier."""
    omega = 2 * np.pi * char.freq * np.maximum(harmonic, 1)
    tank = char.tank
    return 1 / (1 / tank["r"] + 1j * omega * tank["c"] + 1 / (1j * omega * tank["l"]))


def first_cycle(char, wave, rload):
    """The cycle at a sine drive, from the fixed-rail chain; where the chain finds no levels or its
    guess does not settle, from every rail at 0 V, the pump not yet started."""
    amplitude = 0.5 * np.ptp(wave)
    try:
        return periodic(char, wave, rload, fixed_rails(char, amplitude, rload))
    except MeasureError as first:
        share = {k: stage_amplitude(char, k, amplitude) / amplitude for k in (2, 3)}
        guess = np.zeros((len(NODES), wave.size))
        guess[1:5] = (0.5 * share[2] * wave, -0.5 * share[2] * wave, 0.5 * share[3] * wave, -0.5 * share[3] * wave)
        try:
            return periodic(char, wave, rload, guess)
        except MeasureError as second:
            raise MeasureError(f"{first}; from 0 V: {second}") from None


def solve(char, vin_pp, rload, runs=40, tolerance=1e-4) -> Solution:
    """The cascade on its coil tank at this peak-to-peak terminal amplitude, into this load.

    The terminal voltage is the carrier's fundamental plus the harmonics that the rectifier's own
    current makes across the tank, V_h = -Z(h f) I_h for h >= 2; the fundamental is scaled so that
    the waveform's peak-to-peak is vin_pp. The whole cycle is solved again for each new waveform
    until the waveform moves by less than the tolerance (V)."""
    if vin_pp <= 0 or rload <= 0:
        raise MeasureError(f"vin_pp {vin_pp} V and rload {rload} Ohm must be positive")
    case = f"{vin_pp:.4g} Vpp into {rload:.4g} Ohm"
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    carrier = np.sin(phase)
    harmonic = np.arange(PHASES // 2 + 1)
    impedance = tank_impedance(char, harmonic)
    fundamental = vin_pp / 2
    wave = fundamental * carrier
    try:
        x = first_cycle(char, wave, rload)
        for _ in range(runs):
            spectrum = np.fft.rfft(differential_current(char, wave, x))
            spectrum[:2] = 0
            distortion = np.fft.irfft(-impedance * spectrum, n=PHASES)
            for _ in range(20):
                fundamental *= vin_pp / np.ptp(fundamental * carrier + distortion)
            new = fundamental * carrier + distortion
            moved = float(np.max(np.abs(new - wave)))
            # A pass whose cycle does not settle from the last one is tried again with half the move
            for _ in range(4):
                try:
                    x = periodic(char, new, rload, x)
                    break
                except MeasureError:
                    new = 0.5 * (wave + new)
            else:
                x = periodic(char, new, rload, x)
            wave = new
            if moved < tolerance:
                break
        else:
            raise MeasureError(f"terminal waveform still moves by {moved:.3g} V after {runs} passes")
    except MeasureError as error:
        raise MeasureError(f"model not solved at {case}: {error}") from None
    vout = float(np.mean(x[7]))
    p_in, _ = cycle_power(char, wave, x)
    load_a = vout / rload
    third = 2 * abs(np.fft.rfft(wave)[3]) / PHASES
    return Solution(vin_pp, rload, vout, (float(np.mean(x[5])), float(np.mean(x[6]))), load_a,
                    float(char.limiter(vout)), float(char.monitor(vout)), vout * load_a, p_in,
                    float(np.ptp(x[7])), fundamental, float(third))

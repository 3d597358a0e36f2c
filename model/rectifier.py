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
    subthreshold decades interpolate evenly. Points off the grid take the edge value."""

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

    def _plane(self, table, i, fi, j, fj):
        return ((1 - fi) * (1 - fj) * table[i, j] + fi * (1 - fj) * table[i + 1, j]
                + (1 - fi) * fj * table[i, j + 1] + fi * fj * table[i + 1, j + 1])

    def __call__(self, drive, drop, level=0.0):
        i, fi = self._index(self.drive, np.asarray(drive, float))
        j, fj = self._index(self.drop, np.asarray(drop, float))
        if self.levels is None:
            value = self._plane(self.tables[0], i, fi, j, fj)
        else:
            position = float(np.clip(np.interp(level, self.levels, np.arange(self.levels.size)),
                                     0, self.levels.size - 1 - 1e-9))
            m = int(position)
            fm = position - m
            value = ((1 - fm) * self._plane(self.tables[m], i, fi, j, fj)
                     + fm * self._plane(self.tables[m + 1], i, fi, j, fj))
        return CONDUCTANCE_SCALE * np.sinh(value) * np.clip(drop, self.drop[0], self.drop[-1])


@dataclass
class Characterisation:
    switches: dict[str, Switch]
    coupling_f: dict[int, float]
    input_load_f: dict[int, float]
    bottom_plate_f: float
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
        result = Characterisation(switches, coupling, loads, float(data["bottom_plate_f"]),
                                  np.asarray(data["output_level"], float), np.asarray(data["limiter_a"], float),
                                  np.asarray(data["monitor_a"], float), float(data["freq"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: garbled characterisation ({error!r})") from None
    if set(coupling) != {2, 3} or min(coupling.values()) <= 0:
        raise MeasureError(f"{path}: coupling capacitors of stages 2 and 3 missing or not positive")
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
    """Current leaving each input node into the stage over one carrier cycle."""
    s = char.switches
    level = lo if k > 1 else 0.0
    i_pp = s[f"s{k}_pp"](v_p - v_n, v_p - hi)
    i_pn = s[f"s{k}_pn"](v_n - v_p, v_n - hi)
    i_np = s[f"s{k}_np"](v_n - v_p, lo - v_p, level)
    i_nn = s[f"s{k}_nn"](v_p - v_n, lo - v_n, level)
    return i_pp - i_np, i_pn - i_nn, i_pp + i_pn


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
    levels: tuple
    load_a: float
    limiter_a: float
    monitor_a: float
    p_out: float
    p_in: float
    p_bottom: float
    ripple_v: float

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


def solve(char, vin_pp, rload) -> Solution:
    """Output levels at which every stage passes the same current, which the load, the limiter and
    the monitor take at the output.

    For a trial current each stage in turn is given the hi level at which it passes exactly that
    current from the lo level below it, and the trial current is then set so that the output
    level draws it."""
    if vin_pp <= 0 or rload <= 0:
        raise MeasureError(f"vin_pp {vin_pp} V and rload {rload} Ohm must be positive")
    amplitude = vin_pp / 2   # differential peak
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
        raise MeasureError(f"no output at {vin_pp} Vpp: the pump passes no current")
    current = brentq(mismatch, low, high, xtol=1e-12, rtol=1e-7)
    vout, states, his = chain(current)
    p_bottom = 2 * char.bottom_plate_f * amplitude ** 2 * char.freq
    p_load = vout ** 2 / rload
    return Solution(vin_pp, rload, vout, tuple(his[:2]), vout / rload, float(char.limiter(vout)),
                    float(char.monitor(vout)), p_load, sum(state.power for state in states) + p_bottom,
                    p_bottom, load_current(vout) / (2 * char.freq * HOLD_F))

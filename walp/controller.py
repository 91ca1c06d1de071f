import math

import numpy as np
from scipy.integrate import solve_ivp

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
NODES = ("p_left", "p_right", "n_mirror", "rect", "fold")
KIND = {"p_left": PFET, "p_right": PFET, "n_mirror": NFET, "rect": NFET, "fold": PFET}
DELAY_STEP = 10e-9
DELAY_MAX = 3e-6
SINE_STEP = 20e-9


class ControllerError(Exception):
    pass


# Delay cell of the copy switch

def bias_unit(design, counts):
    """Current of one finger on the comparator's bias lines pb and nb."""
    return int(design.follower["bias_fingers"]) * counts["i_min"] / counts["m3"]


def delay_cell(design, counts, corner="tt", edge="off"):
    """Both starved stages of the copy switch's delay on its turn-on or turn-off edge. Each takes its
    MIM from its rail to the next stage's trip point, about one threshold away, which the schematic's
    delay showed; half the supply read twice the delay."""
    if edge not in ("on", "off"):
        raise ControllerError(f"no copy switch edge {edge!r}")
    current = int(design.follower[f"delay_{edge}_fingers"]) * bias_unit(design, counts)
    swing = design.fit(NFET, corner)["v_t0"]
    return 2 * design.c_delay * swing / current


# Lag of the comparator's reference behind the sensed current

def _capacitances(design, corner, out, counts):
    nodes = design.nodes(corner, out, counts["i_max"])
    cap = {name: nodes[name][1] for name in nodes}
    fold, rect = counts["fold"], design.rect_in
    # sensed nodes at their larger and the fold at its smaller capacitance, so the reference is not flattered
    cap["fold"] = 2 * fold * design.cgg(PFET, corner, counts["i_min"] / design.scale / fold)
    cap["rect"] = (1 + design.rect) * rect * design.cgg(NFET, corner,
                                                        design.gain * counts["i_max"] / (2 * design.k * rect))
    return cap


def ramp_time(design, counts, corner, copy=False):
    """Time constant of the tail's fall at turn-off: the starved pull-down takes the switch's gate
    down linearly, and the current falls by e for every n U_T of it."""
    fingers = int(design.ota["switch_fingers"]) // (design.scale if copy else 1)
    key = "ramp_copy_fingers" if copy else "ramp_fingers"
    gate = fingers * design.cgg(NFET, corner, counts["i_max"] / int(design.ota["switch_fingers"]))
    slope = int(design.follower[key]) * bias_unit(design, counts) / gate
    return design.fit(NFET, corner)["n"] * design.u_t(corner) / slope


def lag_margins(design, corner, out, counts, delay, epsilon):
    """Worst relative comparator margin after the tail switches down and up, the copy switch following
    after delay, with a replica mismatch of epsilon. At turn-off both the tail and its copy fall along
    their ramps; at turn-on they step."""
    n_u_t = {f: design.fit(f, corner)["n"] * design.u_t(corner) for f in (NFET, PFET)}
    cap = _capacitances(design, corner, out, counts)
    scale = np.array([cap[n] * n_u_t[KIND[n]] for n in NODES])
    ramps = (ramp_time(design, counts, corner), ramp_time(design, counts, corner, copy=True))
    margins = {}
    for direction, (i_from, i_to) in (("down", (counts["i_max"], counts["i_min"])),
                                      ("up", (counts["i_min"], counts["i_max"]))):
        drive = 0.0 if direction == "down" else min(1.0, 2 * design.switching_ratio(design.scale, 0))

        def current_at(time, start, ramp):
            if time < start:
                return i_from
            if direction == "up":
                return i_to
            return i_to + (i_from - i_to) * math.exp(-(time - start) / ramp)

        def inflow(state, tail, copy):
            left, right, nmir = np.exp(state[:3])
            sensed = (design.gain * right * (1 + epsilon) - nmir) / design.k
            return np.array([tail / 2 * (1 - drive), tail / 2 * (1 + drive), design.gain * left,
                             abs(sensed), copy / design.scale])

        def rates(time, state):
            tail, copy = current_at(time, 0.0, ramps[0]), current_at(time, delay, ramps[1])
            return (inflow(state, tail, copy) - np.exp(state)) / scale

        state = np.log(np.full(5, i_from / 4))
        for _ in range(50):
            state = np.log(np.maximum(inflow(state, i_from, i_from), 1e-15))
        slowest = max(cap[n] * n_u_t[KIND[n]] / (0.01 * i_to) for n in NODES) + delay + 5 * max(ramps)
        times = np.linspace(0.0, slowest, 4000)
        run = solve_ivp(rates, (0.0, slowest), state, method="LSODA", t_eval=times, rtol=1e-6, atol=1e-9,
                        max_step=min(ramps) / 4)
        if not run.success:
            raise ControllerError(f"lag integration failed at {corner}: {run.message}")
        current = np.exp(run.y)
        reference = current[4] + counts["i_0"]
        rectified = design.rect * current[3]
        # Down: the comparator must never flip back. Up: no dip below the settled margins.
        if direction == "down":
            margins[direction] = float(((reference - rectified) / reference).min())
        else:
            margin = (rectified - reference) / reference
            margins[direction] = float(margin.min() - min(margin[0], margin[-1]))
    return margins


def lag_checks(design, out, counts, delay):
    margins = {}
    for corner in design.corners:
        epsilon = design.goal["lag_mismatch_sigma"] * design.sigma_replica(corner, out)
        worst = {"down": math.inf, "up": math.inf}
        for sign in (1, -1):
            found = lag_margins(design, corner, out, counts, delay, sign * epsilon)
            worst = {key: min(worst[key], found[key]) for key in worst}
        margins[f"min_bias.{corner}"] = worst["down"]
        margins[f"max_bias.{corner}"] = worst["up"]
    return margins


def lag_met(design, margins):
    down = [value for key, value in margins.items() if key.startswith("min_bias")]
    up = [value for key, value in margins.items() if key.startswith("max_bias")]
    return min(down) > 0 and min(up) >= -design.goal["lag_dip"]


def needed_delay(design, out, counts):
    """Least delay of the copy switch for which the lag holds at every corner, and its margins."""
    top = round(DELAY_MAX / DELAY_STEP)
    margins = lag_checks(design, out, counts, top * DELAY_STEP)
    if not lag_met(design, margins):
        return math.inf, margins
    low, high = -1, top
    while high - low > 1:
        middle = (low + high) // 2
        trial = lag_checks(design, out, counts, max(middle, 0) * DELAY_STEP)
        if lag_met(design, trial):
            high, margins = middle, trial
        else:
            low = middle
    return max(high, 0) * DELAY_STEP, margins


# Sine through the controller

def copy_follows(switch, copy, index, on_delay, off_delay):
    """The copy switch at sample index: it rises on_delay samples after the switch and falls off_delay after it."""
    if off_delay >= on_delay:
        return bool(switch[index - on_delay] or (copy[index - 1] and switch[index - off_delay]))
    return bool(switch[index - off_delay] and (copy[index - 1] or switch[index - on_delay]))


def sine_error(design, corner, counts, c_int, spread=1.0, periods=3):
    """Peak |in - out| after two periods of the sine bench, from a transient of the two-state controller.

    The OTA gives B I_tail tanh(e / 2 n U_T); the comparator compares rect |i_out| / k with the tail
    copy's I_tail / scale plus i_0 and acts after the sensing delay, and the copy follows the switch
    after the delay cell's turn-on or turn-off delay.
    """
    bench = design.bench
    load = bench["sine_load_pf"] * 1e-12 + c_int
    frequency = bench["sine_khz"] * 1e3
    amplitude = bench["swing_v"] / 2
    two_n_u_t = 2 * design.fit(NFET, corner)["n"] * design.u_t(corner)
    i_min, i_max, i_0 = (spread * counts[key] for key in ("i_min", "i_max", "i_0"))
    comparator = round(design.sense_delay(i_min) / SINE_STEP)
    copy_on = round(delay_cell(design, counts, corner, "on") / SINE_STEP)
    copy_off = round(delay_cell(design, counts, corner, "off") / SINE_STEP)
    steps = round(periods / frequency / SINE_STEP)
    history = max(comparator, copy_on, copy_off) + 1
    decided = np.zeros(steps + history, dtype=bool)
    switch = np.zeros(steps + history, dtype=bool)
    copy = np.zeros(steps + history, dtype=bool)
    error, out, peak = 0.0, 0.0, 0.0
    for step in range(steps):
        index = step + history
        now = step * SINE_STEP
        source = amplitude * math.sin(2 * math.pi * frequency * now)
        switch[index] = decided[index - comparator]
        tail = i_min + (i_max if switch[index] else 0.0)
        copy[index] = copy_follows(switch, copy, index, copy_on, copy_off)
        copy_tail = i_min + (i_max if copy[index] else 0.0)
        error = source - out
        i_out = design.gain * tail * math.tanh(error / two_n_u_t)
        decided[index] = design.rect * abs(i_out) / design.k > copy_tail / design.scale + i_0
        out += i_out * SINE_STEP / load
        if now >= (periods - 1) / frequency:
            peak = max(peak, abs(error))
    return peak

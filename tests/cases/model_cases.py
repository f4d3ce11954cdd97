#!/usr/bin/env python3
# Model fit test runs

import math
import sys
from pathlib import Path

HERE = Path(__file__).parent
STEP = 1e-9

# a delayed exponential step
STEP_START = 1e-6
STEP_DELAY = 100e-9
STEP_TAU = 200e-9
STEP_FROM = 0.2
STEP_TO = 1.2

# reference start-up
# Every block run follows the model's own equations, so each fit has an exact answer.
EN_AT = 1e-6
ALIVE_GLITCH = (1.6e-6, 1.7e-6)
ALIVE_AT = 2.5e-6
RAMP_AT = 1.8e-6
SLEW = 0.5e6
VREF = 1.2
VBG = 1.203
SETTLE_AT = 1.5e-6
SETTLE_RATE = 1 / 250e-9
SETTLE_FREQUENCY = 600e3
SETTLE_SINE = 0.1
IDD_STARTUP = 60e-6
IDD_ON = 110e-6
IDD_DVDD = 1e-6

# boost and buffer
BOOST_AT = 1e-6
BOOST_SLEW = 3e6
BOOST_END = 1.18
BOOST_SQUARE = 1.6e7
BOOST_LINEAR = 4.5e6
RELEASE_AT = 4e-6
RELEASE_DROP = 30e-3
RELEASE_DELAY = 10e-9
BUFFER_SLEW = 0.5e6
BUFFER_TAU = 80e-9
GIVE_AT = 6e-6
GIVE = 8e-12
CAPACITANCE = 110e-12
SINK_SLEW = 0.6e6
EN_OFF = 7e-6
DISCHARGE_TAU = 50e-9
IDD_BOOST = 70e-6

# charge drawn and a steady load
DRAW_AT = 1e-6
DRAW = 7.7e-12
FAST_TAU = 40e-9
RING_RATE = 1 / 300e-9
RING_FREQUENCY = 560e3
RING_COSINE = -2e-3
RING_SINE = -1e-3
LOAD_AT = 5e-6
LOAD_END = 6.5e-6
LOAD = 20e-6
OUTPUT_RESISTANCE = 35.0
LOAD_DROOP = 5e-3
LOAD_TAU = 70e-9


def times(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def at(moment):
    """The sample index of a moment."""
    return int(round(moment / STEP))


def edge(t, moment, width=5e-9):
    return min(1.0, max(0.0, (t - moment) / width))


def step_run(tau=STEP_TAU, delay=STEP_DELAY, sample=10e-9):
    rows = []
    for index in range(int(round(5e-6 / sample)) + 1):
        t = index * sample
        age = t - STEP_START - delay
        rows.append([t, STEP_FROM if age < 0 else STEP_TO + (STEP_FROM - STEP_TO) * math.exp(-age / tau)])
    return ["time", "v(vref)"], rows


def vbg_at(t, rate=SETTLE_RATE, frequency=SETTLE_FREQUENCY):
    """vbg rising to 98 % of its final value at SETTLE_AT, then ringing."""
    if t < SETTLE_AT:
        return 0.98 * VBG * min(1.0, max(0.0, (t - EN_AT) / (SETTLE_AT - EN_AT)))
    age, omega = t - SETTLE_AT, 2 * math.pi * frequency
    return VBG + math.exp(-rate * age) * (-0.02 * VBG * math.cos(omega * age) + SETTLE_SINE * math.sin(omega * age))


def reference_run():
    rows = []
    for t in times(6e-6):
        en = 1.2 * edge(t, EN_AT)
        alive = 1.2 * (ALIVE_GLITCH[0] <= t < ALIVE_GLITCH[1] or t >= ALIVE_AT)
        vref = min(VREF, max(0.0, SLEW * (t - RAMP_AT)))
        vbg = vbg_at(t)
        avdd = -(IDD_STARTUP if EN_AT <= t < ALIVE_AT else IDD_ON if t >= ALIVE_AT else 1e-9)
        rows.append([t, en, alive, vref, vbg, 2.2 * edge(t, EN_AT), 3.3 - 0.9 * edge(t, EN_AT), avdd, -IDD_DVDD])
    names = ["time", "v(en)", "v(alive)", "v(vref)", "v(xdut.vbg)", "v(xdut.g)", "v(xdut.pb)", "i(vavdd)", "i(vdvdd)"]
    return names, rows


def settle_run(rate=SETTLE_RATE, frequency=SETTLE_FREQUENCY, stop=8e-6):
    rows = [[t, 1.2 * edge(t, EN_AT), vbg_at(t, rate, frequency)] for t in times(stop)]
    return ["time", "v(en)", "v(xdut.vbg)"], rows


def approach(level, final, rate, tau):
    """One sample of a slew-limited first-order approach."""
    if abs(final - level) > rate * tau:
        return level + math.copysign(rate * STEP, final - level)
    return final + (level - final) * math.exp(-STEP / tau)


def buffer_run():
    rows, vref = [], 0.0
    for index, t in enumerate(times(8e-6)):
        en = 1.2 * (edge(t, BOOST_AT) - edge(t, EN_OFF))
        boost = 1.2 * (edge(t, BOOST_AT) - edge(t, RELEASE_AT))
        load = -GIVE / STEP if index == at(GIVE_AT) else 0.0
        if index <= at(BOOST_AT):
            vref = 0.0
        elif index <= at(RELEASE_AT + RELEASE_DELAY):
            distance = BOOST_END - vref
            vref += min(BOOST_SLEW, BOOST_SQUARE * distance ** 2 + BOOST_LINEAR * distance) * STEP
        elif index == at(RELEASE_AT + RELEASE_DELAY) + 1:
            vref -= RELEASE_DROP
        elif index == at(GIVE_AT) + 1:
            vref += GIVE / CAPACITANCE
        elif index <= at(EN_OFF):
            vref = approach(vref, VREF, SINK_SLEW if vref > VREF else BUFFER_SLEW, BUFFER_TAU)
        else:
            vref *= math.exp(-STEP / DISCHARGE_TAU)
        supply = -IDD_BOOST if BOOST_AT <= t < RELEASE_AT else -1e-9
        rows.append([t, en, boost, vref, load, -60e-6, supply])
    names = ["time", "v(en)", "v(boost)", "v(vref)", "i(vmeter)", "i(vavdd_buf)", "i(vavdd_bst)"]
    return names, rows


def load_run():
    rows = []
    omega = 2 * math.pi * RING_FREQUENCY
    for index, t in enumerate(times(7e-6)):
        age = t - DRAW_AT
        if index < at(DRAW_AT):
            load, vref = 0.0, VREF
        elif index == at(DRAW_AT):
            load, vref = DRAW / STEP, VREF
        else:
            # the ring grows in as the buffer's answer fades, so the dip is the charge's alone
            fading = math.exp(-(age - STEP) / FAST_TAU)
            ring = math.exp(-RING_RATE * age) * (RING_COSINE * math.cos(omega * age) + RING_SINE * math.sin(omega * age))
            load, vref = 0.0, VREF - DRAW / CAPACITANCE * fading + ring * (1 - fading)
        if at(LOAD_AT) <= index < at(LOAD_END):
            load = LOAD
            vref -= OUTPUT_RESISTANCE * LOAD + LOAD_DROOP * math.exp(-(t - LOAD_AT) / LOAD_TAU)
        rows.append([t, vref, load, VBG])
    return ["time", "v(vref)", "i(vmeter)", "v(xdut.vbg)"], rows


def text(run, title=None):
    names, rows = run
    lines = [f"# {title}"] * bool(title) + [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


STEP_TITLE = "Generated by tests/cases/model_cases.py, so edit the script and not this file."


# Write the committed step. The tests write the block runs where they run.
def main():
    (HERE / "model_step.txt").write_text(text(step_run(), STEP_TITLE))
    print("model_cases.py: model_step.txt written", file=sys.stderr)


if __name__ == "__main__":
    main()

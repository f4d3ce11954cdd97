"""Leywake model fits."""

import math
import random
import re
from pathlib import Path

import numpy

from benches import cdac
from benches.measure import MeasureError, column, crossing, mean_over, rises, settled_at, value_at, worst_deviation

# every parameter of rtl/leywake_model.sv
PARAMETERS = [
    "capacitance", "startup_delay", "core_delay", "discharge_time_constant", "buffer_source_current",
    "buffer_sink_current", "buffer_time_constant", "output_resistance", "load_time_constant", "buffer_offset",
    "boost_current", "boost_overdrive", "boost_gain", "boost_conductance", "boost_release_charge", "vref_mid",
    "trim_bit0",
    "trim_bit1", "trim_bit2", "trim_bit3", "temperature_slope", "temperature_curvature", "trim_temperature_slope",
    "supply_slope", "supply_reference", "idd_off", "idd_startup", "idd_on", "idd_boost", "reference_time_constant",
    "reference_frequency", "reference_kick", "reference_kick_rate", "settle_delay", "settle_time_constant",
    "settle_frequency", "settle_level", "settle_slope",
]

REFERENCE_TEMPERATURE = 27.0
MID_CODE = 8
BAND = 1e-3


# Waveform fits

def window(time, values, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inner = [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points = [(start, value_at(time, values, start))] + inner + [(stop, value_at(time, values, stop))]
    return [moment for moment, _ in points], [value for _, value in points]


def line_fit(xs, ys):
    """Slope and intercept by least squares."""
    if len(xs) < 3 or len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} points to fit a line through, fewer than 3")
    slope, intercept = numpy.polyfit(numpy.asarray(xs, float), numpy.asarray(ys, float), 1)
    return float(slope), float(intercept)


def ramp_fit(time, values, low, high, after):
    """Slope of a rising ramp between the levels low and high, and the time at which its line leaves zero."""
    start = crossing(time, values, low, "rise", after=after)
    stop = crossing(time, values, high, "rise", after=start)
    moments, levels = window(time, values, start, stop)
    slope, intercept = line_fit(moments, levels)
    if slope <= 0:
        raise MeasureError("the ramp does not rise")
    return slope, -intercept / slope


def exponential_fit(time, values, final, start, high, low):
    """Time constant and delay of an approach to final that begins at start.

    The fit takes log|v - final| from the first sample after start that lies within high of final to the last
    before the signal comes within low of it, and every sample there must lie on one side of final. The delay
    is the time after start at which the fitted exponential is as far from final as the signal was at start.
    """
    if not 0 < low < high:
        raise MeasureError(f"the fit's band {low:g} to {high:g} is empty")
    initial = value_at(time, values, start)
    side = 1 if initial > final else -1
    if abs(initial - final) <= high:
        raise MeasureError(f"the signal starts {abs(initial - final):.4g} from its final value, within the band")
    moments, logs = [], []
    for moment, value in zip(time, values):
        if moment <= start:
            continue
        distance = (value - final) * side
        if distance <= low:
            break
        if distance <= high:
            moments.append(moment)
            logs.append(math.log(distance))
    else:
        raise MeasureError(f"the signal never comes within {low:g} of {final:g}")
    if len(moments) < 3:
        raise MeasureError(f"only {len(moments)} samples between {low:g} and {high:g} from the final value")
    slope, intercept = line_fit(moments, logs)
    if slope >= 0:
        raise MeasureError("the signal does not approach its final value")
    tau = -1 / slope
    return tau, (intercept - math.log(abs(initial - final))) * tau - start


def follower_fit(time, values, final, start, high, low):
    """Coefficients of a follower's approach to final, dv/dt = square d^2 + linear d with d = final - v, fitted
    by least squares to central differences from its first sample within high of final until it comes within
    low."""
    rates, distances = [], []
    for index in range(1, len(time) - 1):
        if time[index] <= start:
            continue
        distance = final - values[index]
        if distance <= low:
            break
        if distance <= high:
            rates.append((values[index + 1] - values[index - 1]) / (time[index + 1] - time[index - 1]))
            distances.append(distance)
    else:
        raise MeasureError(f"the signal never comes within {low:g} of {final:g}")
    if len(rates) < 10:
        raise MeasureError(f"only {len(rates)} samples between {low:g} and {high:g} below the final value")
    basis = numpy.column_stack([numpy.square(distances), distances])
    (square, linear), *_ = numpy.linalg.lstsq(basis, numpy.asarray(rates), rcond=None)
    if linear <= 0 or min(basis @ numpy.asarray([square, linear])) <= 0:
        raise MeasureError("the signal does not approach its final value as a follower does")
    return float(square), float(linear)


def settle_time_constant(step, band, settle, slew_rate):
    """Time constant of a first-order loop with a slew limit that brings a step within band in settle."""
    if step <= band:
        raise MeasureError(f"a step of {step:g} V lies within the band of {band:g} V")
    if slew_rate <= 0:
        raise MeasureError("the slew rate must be positive")

    def time_for(tau):
        linear = slew_rate * tau
        if step <= linear:
            return tau * math.log(step / band)
        return (step - linear) / slew_rate + tau * math.log(linear / band)

    if settle <= time_for(band / slew_rate):
        raise MeasureError(f"{settle:g} s is shorter than the slew alone takes for {step:g} V")
    low, high = band / slew_rate, settle
    while time_for(high) < settle:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if time_for(middle) < settle else (low, middle)
    return (low + high) / 2


def ringing_fit(time, values, start, final, fit_from, fit_to):
    """Decay rate, angular frequency and amplitudes of a damped ring e^(-rate t) (a cos wt + b sin wt), with t
    from start, fitted to values - final from fit_from to fit_to.

    A coarse grid of rates and frequencies over three decades from 100 krad/s is refined twice around its best
    point, and the amplitudes of each candidate come from linear least squares. A best point on the edge of the
    coarse grid fails."""
    moments, levels = window(time, values, fit_from, fit_to)
    age = numpy.asarray(moments) - start
    level = numpy.asarray(levels) - final
    if len(age) < 20:
        raise MeasureError(f"{len(age)} samples to fit a ring to, fewer than 20")

    def residuals(rates, frequencies):
        best = None
        for rate in rates:
            decay = numpy.exp(-rate * age)
            for frequency in frequencies:
                basis = numpy.column_stack([decay * numpy.cos(frequency * age), decay * numpy.sin(frequency * age)])
                amplitudes, *_ = numpy.linalg.lstsq(basis, level, rcond=None)
                error = float(numpy.sum((basis @ amplitudes - level) ** 2))
                if best is None or error < best[0]:
                    best = (error, rate, frequency, *amplitudes)
        return best

    rates = frequencies = numpy.logspace(5, 8, 31)
    best = residuals(rates, frequencies)
    if best[1] in (rates[0], rates[-1]) or best[2] in (frequencies[0], frequencies[-1]):
        raise MeasureError(f"the best ring lies on the edge of the search (rate {best[1]:.3g}/s, "
                           f"{best[2]:.3g} rad/s), so the signal is no damped ring")
    for spread in (1.26, 1.03):
        best = residuals(best[1] * numpy.linspace(1 / spread, spread, 21), best[2] * numpy.linspace(1 / spread, spread, 21))
    error, rate, frequency, cosine, sine = best
    scale = float(numpy.max(numpy.abs(level)))
    if scale == 0:
        raise MeasureError("the signal does not move in the fit's window")
    return {"rate": float(rate), "frequency": float(frequency), "cosine": float(cosine), "sine": float(sine),
            "residual": (error / len(age)) ** 0.5 / scale}


def largest_fall_rate(time, values, start, stop, span=5e-9):
    """The fastest fall of the signal over any span within the window, in V/s."""
    rates = []
    moment = start
    while moment + span <= stop:
        rates.append((value_at(time, values, moment) - value_at(time, values, moment + span)) / span)
        moment += span / 5
    if not rates:
        raise MeasureError(f"the window {start:g} to {stop:g} s is shorter than {span:g} s")
    return max(rates)


def wakeup_us(table, band=BAND):
    """EN rising to VREF last entering band of its final value, as the wake bench measures it."""
    time, vref, en = column(table, "time"), column(table, "v(vref)"), column(table, "v(en)")
    t_en = crossing(time, en, max(en) / 2, "rise")
    final = mean_over(time, vref, time[-1] - 1e-6, time[-1])
    return (settled_at(time, vref, final, band, after=t_en) - t_en) * 1e6


def alive_us(table):
    """EN rising to the last rise of ALIVE."""
    time, en, alive = column(table, "time"), column(table, "v(en)"), column(table, "v(alive)")
    t_en = crossing(time, en, max(en) / 2, "rise")
    moments = [moment for moment in rises(time, alive, max(en) / 2) if moment > t_en]
    if not moments or alive[-1] < max(en) / 2:
        raise MeasureError("ALIVE does not rise and stay up after EN")
    return (moments[-1] - t_en) * 1e6


def boost_end_v(table):
    """VREF as the last boost ends. ALIVE can fall back after its first rise and cut short the boost that it
    started."""
    time, boost = column(table, "time"), column(table, "v(boost)")
    moments = rises(time, boost, max(boost) / 2)
    if not moments:
        raise MeasureError("BOOST never rises")
    return value_at(time, column(table, "v(vref)"), crossing(time, boost, max(boost) / 2, "fall", after=moments[-1]))


def clock(table):
    """Time of the first rising CLK edge and the clock period, from a whole-circuit run."""
    time, clk = column(table, "time"), column(table, "v(clk)")
    edges = rises(time, clk, max(clk) / 2)
    if len(edges) < 2:
        raise MeasureError("CLK rises fewer than twice")
    edges = edges[:11]
    return edges[0], (edges[-1] - edges[0]) / (len(edges) - 1)


# Block simulations

def reference_parameters(table, vbg_nominal=1.2, tail=1e-6):
    """From the reference's start-up with the boost held off: the delays, the buffer's slew from zero, the
    supply currents and the reference's settled nodes."""
    time, en, vref = column(table, "time"), column(table, "v(en)"), column(table, "v(vref)")
    supply = [-(a + d) for a, d in zip(column(table, "i(vavdd)"), column(table, "i(vdvdd)"))]
    t_en = crossing(time, en, max(en) / 2, "rise")
    startup_delay = alive_us(table) * 1e-6
    end = time[-1] - tail
    levels = {name: mean_over(time, column(table, name), end, time[-1])
              for name in ("v(vref)", "v(xdut.vbg)", "v(xdut.g)", "v(xdut.pb)")}
    if abs(levels["v(xdut.vbg)"] - vbg_nominal) > 0.1 * vbg_nominal:
        raise MeasureError(f"vbg ends at {levels['v(xdut.vbg)']:.4g} V, so the reference did not start")
    if abs(levels["v(vref)"] - value_at(time, vref, end)) > BAND:
        raise MeasureError("VREF has not settled in the last microsecond of the run")
    slew_rate, ramp_start = ramp_fit(time, vref, 0.3 * levels["v(vref)"], 0.7 * levels["v(vref)"], t_en)
    return {
        "startup_delay": startup_delay,
        "core_delay": ramp_start - t_en,
        "slew_rate": slew_rate,
        "idd_startup": mean_over(time, supply, t_en, t_en + startup_delay),
        "idd_on": mean_over(time, supply, end, time[-1]),
        "buffer_offset": levels["v(xdut.vbg)"] - levels["v(vref)"],
        "vref_level": levels["v(vref)"],
        "vbg_level": levels["v(xdut.vbg)"],
        "g_level": levels["v(xdut.g)"],
        "pb_level": levels["v(xdut.pb)"],
    }


def settle_parameters(table, vbg_nominal=1.2, tail=1e-6, settle_band=0.02, residual_limit=0.1):
    """vbg's ring after its start-up, from a wake with the boost held on, fitted from its first coming within
    settle_band of its final value until the last microsecond of the run.

    The boost holds VREF a follower's overdrive below vbg from the start, so the buffer never slews VREF from
    zero and its overshoot cannot kick vbg while it rings. The ring must die out within the run."""
    time, en, vbg = column(table, "time"), column(table, "v(en)"), column(table, "v(xdut.vbg)")
    t_en = crossing(time, en, max(en) / 2, "rise")
    end = time[-1] - tail
    final = mean_over(time, vbg, end, time[-1])
    if abs(final - vbg_nominal) > 0.1 * vbg_nominal:
        raise MeasureError(f"vbg ends at {final:.4g} V, so the reference did not start")
    if abs(final - value_at(time, vbg, end)) > BAND / 10:
        raise MeasureError("vbg still moves in the last microsecond of the run")
    first = crossing(time, vbg, (1 - settle_band) * final, "rise", after=t_en)
    ring = ringing_fit(time, vbg, first, final, first, end)
    if ring["residual"] > residual_limit:
        raise MeasureError(f"vbg does not settle as a damped ring after its start-up (residual {ring['residual']:.3g})")
    return {
        "settle_delay": first - t_en,
        "settle_time_constant": 1 / ring["rate"],
        "settle_frequency": ring["frequency"] / (2 * math.pi),
        "settle_level": ring["cosine"],
        "settle_slope": ring["sine"] * ring["frequency"] - ring["rate"] * ring["cosine"],
        "settle_residual": ring["residual"],
    }


def buffer_parameters(table, vbg_level, slew_rate, band=BAND):
    """From the boost and buffer driven from the reference's nodes: a long boost, charge given to VREF, then EN
    low."""
    time, vref, load = column(table, "time"), column(table, "v(vref)"), column(table, "i(vmeter)")
    en, boost = column(table, "v(en)"), column(table, "v(boost)")
    high = max(en)
    t_boost = crossing(time, boost, high / 2, "rise")
    t_release = crossing(time, boost, high / 2, "fall", after=t_boost)
    t_give = crossing(time, load, min(load) / 2, "fall", after=t_release)
    t_off = crossing(time, en, high / 2, "fall", after=t_give)

    # boost: a current limit, an end level below vbg and the approach to it
    end_level = mean_over(time, vref, t_release - 0.2e-6, t_release)
    if abs(value_at(time, vref, t_release - 0.5e-6) - end_level) > band:
        raise MeasureError("VREF has not reached the boost's end level before BOOST falls")
    boost_slope, _ = ramp_fit(time, vref, 0.15 * end_level, 0.45 * end_level, t_boost)
    boost_square, boost_linear = follower_fit(time, vref, end_level, t_boost, 0.3, 5e-3)
    released = min(window(time, vref, t_release, t_release + 0.1e-6)[1])
    boost_supply = [-value for value in column(table, "i(vavdd_bst)")]

    # buffer: from the boost's release into the band, with the slew from zero
    final = mean_over(time, vref, t_give - 0.5e-6, t_give - 20e-9)
    moments, levels = window(time, vref, t_release, t_give - 20e-9)
    t_low = moments[levels.index(min(levels))]
    moments, levels = window(time, vref, t_low, t_give - 20e-9)
    settle = settled_at(moments, levels, final, band) - t_low
    buffer_tau = settle_time_constant(final - min(levels), band, settle, slew_rate)

    # sink current from the charge given
    if max(window(time, vref, t_give, t_give + 20e-9)[1]) - final <= band:
        raise MeasureError("the charge given does not lift VREF")
    sink_rate = largest_fall_rate(time, vref, t_give, t_give + 0.2e-6)

    # discharge while EN is low
    start = value_at(time, vref, t_off)
    discharge_tau, _ = exponential_fit(time, vref, 0.0, t_off, 0.5 * start, 0.05 * start)

    return {
        "boost_slew_rate": boost_slope,
        "boost_overdrive": vbg_level - end_level,
        "boost_square_rate": boost_square,
        "boost_linear_rate": boost_linear,
        "boost_release_drop": end_level - released,
        "idd_boost": mean_over(time, boost_supply, t_release - 0.2e-6, t_release - 10e-9),
        "buffer_time_constant": buffer_tau,
        "sink_rate": sink_rate,
        "discharge_time_constant": discharge_tau,
        "boost_end_v": end_level,
        "release_settle_us": settle * 1e6,
    }


def load_parameters(table, buffer_time_constant, residual_limit=0.1):
    """From the whole circuit at its operating point: the largest charge of a SAR trial drawn in a short pulse,
    then a steady load. The reference's own answer rings on after the buffer's, so it is fitted from ten of
    the buffer's time constants after the charge."""
    time, vref, load = column(table, "time"), column(table, "v(vref)"), column(table, "i(vmeter)")
    t_draw = crossing(time, load, max(load) / 2, "rise")
    steady = max(window(time, load, t_draw + 20e-9, time[-1])[1])
    if steady <= 0 or steady > max(load) / 10:
        raise MeasureError("no steady load after the charge step")
    t_load = crossing(time, load, steady / 2, "rise", after=t_draw + 20e-9)
    t_load_end = crossing(time, load, steady / 2, "fall", after=t_load)

    # capacitance from the charge drawn in a pulse far shorter than the loop's answer
    charge = mean_over(time, load, t_draw - 5e-9, t_draw + 10e-9) * 15e-9
    before = mean_over(time, vref, t_draw - 0.2e-6, t_draw - 5e-9)
    dip = min(window(time, vref, t_draw, t_draw + 20e-9)[1])
    if charge <= 0 or before - dip <= 0:
        raise MeasureError("the charge step draws no charge or leaves VREF where it was")
    capacitance = charge / (before - dip)

    # the reference's ring
    fit_from = t_draw + 10 * buffer_time_constant
    if fit_from >= t_load - 1e-6:
        raise MeasureError("the buffer settles too slowly to leave a microsecond of the reference's ring before the load")
    ring = ringing_fit(time, vref, t_draw, before, fit_from, t_load - 20e-9)
    if ring["residual"] > residual_limit:
        raise MeasureError(f"the reference's answer to the charge is no damped ring (residual {ring['residual']:.3g})")
    kick = ring["cosine"] / charge
    kick_rate = ring["sine"] * ring["frequency"] / charge - ring["rate"] * kick

    # DC output resistance and the loop's answer to a steady load
    unloaded = mean_over(time, vref, t_load - 0.3e-6, t_load - 20e-9)
    loaded = mean_over(time, vref, t_load_end - 0.3e-6, t_load_end - 20e-9)
    current = mean_over(time, load, t_load_end - 0.3e-6, t_load_end - 20e-9)
    moments, levels = window(time, vref, t_load, t_load_end - 20e-9)
    droop, where = worst_deviation(levels, loaded)
    if droop >= 0:
        raise MeasureError("the steady load does not pull VREF down")
    load_tau, _ = exponential_fit(time, vref, loaded, moments[where], 0.7 * abs(droop), 0.15 * abs(droop))

    return {
        "capacitance": capacitance,
        "output_resistance": (unloaded - loaded) / current,
        "load_time_constant": load_tau,
        "reference_time_constant": 1 / ring["rate"],
        "reference_frequency": ring["frequency"] / (2 * math.pi),
        "reference_kick": kick,
        "reference_kick_rate": kick_rate,
        "ring_residual": ring["residual"],
    }


def static_parameters(codes, sweeps, corner_temperature, supply_slope, supply):
    """VREF against trim code and temperature by least squares, each trim bit with its own weight.

    codes: [(code, vref)] at the corner's temperature; sweeps: {code: [(temperature, vref)]}."""
    rows, targets = [], []
    points = [(code, corner_temperature, vref) for code, vref in codes]
    points += [(code, temperature, vref) for code, pairs in sweeps.items() for temperature, vref in pairs]
    for sweep, temperature, vref in points:
        code = round(sweep)
        if abs(sweep - code) > 1e-6 or not 0 <= code < 16:
            raise MeasureError(f"{sweep:g} is no trim code")
        bits = [(code >> bit & 1) - (MID_CODE >> bit & 1) for bit in range(4)]
        warmer = temperature - REFERENCE_TEMPERATURE
        rows.append([1.0, *bits, warmer, warmer * warmer, (code - MID_CODE) * warmer])
        targets.append(vref)
    matrix = numpy.asarray(rows)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("too few distinct codes and temperatures to fit the static VREF")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.asarray(targets), rcond=None)
    residual = numpy.max(numpy.abs(matrix @ solution - numpy.asarray(targets)))
    names = ["vref_mid", "trim_bit0", "trim_bit1", "trim_bit2", "trim_bit3", "temperature_slope",
             "temperature_curvature", "trim_temperature_slope"]
    figures = dict(zip(names, (float(value) for value in solution)))
    figures.update(supply_slope=supply_slope, supply_reference=supply, static_residual_mv=float(residual) * 1e3)
    return figures


def model_parameters(reference, settle, buffer, load, static, idd_off):
    """Every parameter of the model, with the slew rates of the block simulations turned into currents."""
    capacitance = load["capacitance"]
    parameters = {name: value for part in (reference, settle, buffer, load, static) for name, value in part.items()
                  if name in PARAMETERS}
    parameters.update(
        buffer_source_current=reference["slew_rate"] * capacitance,
        buffer_sink_current=buffer["sink_rate"] * capacitance,
        boost_current=buffer["boost_slew_rate"] * capacitance,
        boost_gain=buffer["boost_square_rate"] * capacitance,
        boost_conductance=buffer["boost_linear_rate"] * capacitance,
        boost_release_charge=buffer["boost_release_drop"] * capacitance,
        idd_off=idd_off,
    )
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {name: parameters[name] for name in PARAMETERS}


# SAR bursts

def trial_charges(codes, unit, vref, clock_rate=cdac.CLOCK, start=0.0):
    """Charge drawn from VREF at each trial of the bench's SAR schedule, and the decision times.

    The top plate is sampled to AVSS with every bottom plate at AVSS, so it holds no charge while the trials
    switch bottom plates between AVSS and VREF. Plates that leave VREF return their charge to AVSS."""
    events, decisions = cdac.schedule(start, codes, clock_rate)
    total = 2 ** cdac.BITS * unit

    def capacitance(bits):
        return sum(2 ** bit for bit in bits) * unit

    plates, trials = set(), []
    for moment, change in events:
        after = set(plates)
        for gate, level in change.items():
            if gate.startswith("b"):
                (after.add if level else after.discard)(int(gate[1:]))
        if change.get("samp") == 1:
            after = set()
        elif after != plates:
            top_before, top_after = vref * capacitance(plates) / total, vref * capacitance(after) / total
            charge = (capacitance(after) * (vref - top_after) - capacitance(after & plates) * (vref - top_before)
                      + capacitance(after - plates) * top_before)
            trials.append((moment, charge))
        plates = after
    return trials, [moment for *_, moment in decisions]


def burst_events(bursts, unit, vref, seed=1):
    """Events of the model bench, "burst kind offset charge", sorted by time within each burst.

    The first conversions of every burst take the bench's own codes and the codes that draw the most charge,
    and the rest follow a fixed-seed sequence."""
    generator = random.Random(seed)
    lines = []
    for burst, count in enumerate(bursts):
        codes = (list(cdac.BURST_CODES) + list(range(6)))[:count]
        codes += [generator.randrange(2 ** cdac.BITS) for _ in range(count - len(codes))]
        trials, decisions = trial_charges(codes, unit, vref)
        events = sorted([(moment, 0, charge) for moment, charge in trials] + [(moment, 1, 0.0) for moment in decisions])
        lines += [f"{burst} {kind} {moment:.9e} {charge:.6e}" for moment, kind, charge in events]
    return "\n".join(lines) + "\n"


def read_samples(path):
    """{burst: (static vref, [vref at each decision])} from the model bench's samples file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4 or words[1] not in ("decision", "static"):
            raise MeasureError(f"{path}:{number}: not 'burst decision|static offset vref': {line}")
        try:
            burst, value = int(words[0]), float(words[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a burst and a number: {line}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: VREF is {words[3]}")
        static, decisions = found.setdefault(burst, [None, []])
        if words[1] == "static":
            found[burst][0] = value
        else:
            decisions.append(value)
    if not found:
        raise MeasureError(f"{path}: no samples")
    for burst, (static, decisions) in found.items():
        if static is None or not decisions:
            raise MeasureError(f"{path}: burst {burst} lacks its static value or its decisions")
    return {burst: (static, decisions) for burst, (static, decisions) in found.items()}


def reference_error(samples, bits=cdac.BITS):
    """The largest distance of VREF from its static value at any decision, in LSB of the static VREF, signed."""
    worst = 0.0
    for static, decisions in samples.values():
        error = worst_deviation(decisions, static)[0] / (static / 2 ** bits)
        if abs(error) > abs(worst):
            worst = error
    return worst


# Files

def log_values(text, names):
    """The values that a deck echoed as "name = number"."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise MeasureError(f"the log gives {name} {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise MeasureError(f"{name} is {matches[0]}, not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is {matches[0]}")
    return found


def pin_settings(text):
    """BOOST_CYCLES, READY_CYCLES and TRIM from the harness's .param lines."""
    bits = {}
    for name, value in re.findall(r"\b((?:bc|rc|tr)\d)=(\S+)", text):
        if value not in ("0", "1") or name in bits:
            raise MeasureError(f"the pin setting {name}={value} is not a single 0 or 1")
        bits[name] = int(value)
    widths = {"bc": 4, "rc": 6, "tr": 4}
    settings = {}
    for prefix, width in widths.items():
        missing = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in bits]
        if missing:
            raise MeasureError(f"the harness sets no {', '.join(missing)}")
        settings[prefix] = sum(bits[f"{prefix}{bit}"] << bit for bit in range(width))
    return settings["bc"], settings["rc"], settings["tr"]


def write_parameters(path, parameters, title):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(parameters[name])]
    if bad:
        raise MeasureError(f"{', '.join(bad)} is not a finite number")
    lines = [f"# {title}"] + [f"{name} {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")

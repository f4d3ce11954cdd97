"""Leywake bench measurements."""

import math
import os
import sys
from pathlib import Path

from benches import cdac


class MeasureError(Exception):
    pass


# Tables written by ngspice's wrdata

def read_table(path, scale="time"):
    """Columns by name. A DC sweep's table has its sweep as the scale, for example temp-sweep. Lines that
    begin with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header is not '{scale}' and distinct names: {' '.join(lines[0])}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    time = columns[scale]
    if scale == "time" and any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; the table has {', '.join(table)}") from None


# Waveform primitives

def crossing(time, values, level, edge="rise", after=None):
    """First time after `after` at which the signal passes `level` on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge}")
    start = -math.inf if after is None else after
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, now = values[index - 1] - level, values[index] - level
        rising = before < 0 <= now
        falling = before > 0 >= now
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - now)
            if moment > start:
                return moment
    raise MeasureError(f"the signal never {'rises' if edge == 'rise' else 'falls'} through {level:g}"
                       + (f" after {after:g} s" if after is not None else ""))


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            share = (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_over(time, values, start, stop):
    """Time average of the signal from start to stop (trapezoids)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settled_at(time, values, final, band, after=None):
    """Time at which the signal last enters final +- band; the start of the window if it never leaves."""
    start = time[0] if after is None else after
    if abs(values[-1] - final) > band:
        raise MeasureError(f"the signal ends {values[-1] - final:+.4g} from its final value, outside +-{band:g}")
    last = None
    for index in range(len(time) - 1, -1, -1):
        if time[index] < start:
            break
        if abs(values[index] - final) > band:
            last = index
            break
    if last is None:
        return start
    inside, outside = values[last + 1] - final, values[last] - final
    edge = band if outside > 0 else -band
    return time[last] + (time[last + 1] - time[last]) * (outside - edge) / (outside - inside)


def worst_deviation(values, reference):
    """The signed distance from the reference that is largest in size, and where it is."""
    if not values:
        raise MeasureError("no values to judge")
    index = max(range(len(values)), key=lambda position: abs(values[position] - reference))
    return values[index] - reference, index


# Bench figures

def wake(table):
    time, vref = column(table, "time"), column(table, "v(vref)")
    en, ready = column(table, "v(en)"), column(table, "v(ready)")
    high = max(en)
    t_en = crossing(time, en, high / 2, "rise")
    t_ready = crossing(time, ready, high / 2, "rise", after=t_en)
    final = mean_over(time, vref, time[-1] - 1e-6, time[-1])
    figures = {
        "vbg_at_en_v": value_at(time, column(table, "v(xdut.vbg)"), t_en),
        "vref_ready_v": value_at(time, vref, t_ready),
        "wakeup_us": (settled_at(time, vref, final, 1e-3, after=t_en) - t_en) * 1e6,
        "ready_us": (t_ready - t_en) * 1e6,
        "vref_final_v": final,
        "vref_peak_v": max(value for moment, value in zip(time, vref) if moment >= t_en),
    }
    after_ready = [value_at(time, vref, t_ready)] + [value for moment, value in zip(time, vref) if moment > t_ready]
    figures["vref_after_ready_mv"] = abs(worst_deviation(after_ready, final)[0]) * 1e3
    boost = column(table, "v(boost)")
    t_boost = crossing(time, boost, high / 2, "rise", after=t_en)
    figures["vref_boost_end_v"] = value_at(time, vref, crossing(time, boost, high / 2, "fall", after=t_boost))
    stresses = [name for name in table if name.startswith("vce")]
    if not stresses:
        raise MeasureError("no vce column")
    figures["vce_max_v"] = max(max(column(table, name)) for name in stresses)
    return figures


def burst(table, decisions, conversions):
    """decisions: bit-decision times; conversions: (start, stop) of each conversion, in seconds."""
    time, vref = column(table, "time"), column(table, "v(vref)")
    en, ready = column(table, "v(en)"), column(table, "v(ready)")
    t_ready = crossing(time, ready, max(en) / 2, "rise")
    static = mean_over(time, vref, time[-1] - 2e-6, time[-1])
    judged = [moment for moment in decisions if moment > t_ready]
    if not judged:
        raise MeasureError("no bit decision falls after READY")
    deviation, _ = worst_deviation([value_at(time, vref, moment) for moment in judged], static)
    whole = [(start, stop) for start, stop in conversions if start >= t_ready]
    if not whole:
        raise MeasureError("no whole conversion after READY")
    supply = [-(a + d) for a, d in zip(column(table, "i(vavdd)"), column(table, "i(vdvdd)"))]
    charge = sum(mean_over(time, supply, start, stop) * (stop - start) for start, stop in whole)
    return {
        "vref_deviation_mv": abs(deviation) * 1e3,
        "vref_deviation_signed_mv": deviation * 1e3,
        "decisions_judged": len(judged),
        "idd_conversion_ua": charge / sum(stop - start for start, stop in whole) * 1e6,
        "vref_static_v": static,
    }


def peaks(tables):
    """Largest VREF and vbg of every case, and the VREF peak of the worst case."""
    figures = {}
    for case, table in sorted(tables.items()):
        figures[f"vref_peak_{case}_v"] = max(column(table, "v(vref)"))
        figures[f"vbg_peak_{case}_v"] = max(column(table, "v(xdut.vbg)"))
    figures["vref_peak_v"] = max(value for name, value in figures.items() if name.startswith("vref_peak_"))
    figures["vbg_peak_v"] = max(value for name, value in figures.items() if name.startswith("vbg_peak_"))
    return figures


def step_recovery(table, band=0.5e-3):
    """Time from the AVDD step until VREF last enters band of its final value."""
    time, avdd, vref = column(table, "time"), column(table, "v(avdd)"), column(table, "v(vref)")
    final = avdd[-1]
    moment, last = None, None
    while True:
        try:
            moment = crossing(time, avdd, final - 0.05, "rise", after=moment)
        except MeasureError:
            break
        last = moment
    before = [value for t, value in zip(time, avdd) if last is not None and last - 2e-6 <= t <= last - 0.2e-6]
    if not before or max(before) - min(before) > 0.01 or final - max(before) < 0.1:
        raise MeasureError("AVDD does not step from a steady level")
    return (settled_at(time, vref, vref[-1], band, after=last) - last) * 1e6


def on_levels(table, vbg_nominal=1.2, window=0.1):
    """Core current and vbg at the end of the reference case, which must end with vbg near its nominal value."""
    time = column(table, "time")
    vbg = mean_over(time, column(table, "v(xdut.vbg)"), time[-1] - 0.2e-6, time[-1])
    if abs(vbg - vbg_nominal) > window * vbg_nominal:
        raise MeasureError(f"the reference case ends with vbg at {vbg:.4g} V, more than {window:.0%} from "
                           f"{vbg_nominal:g} V, so the core's on level is unknown")
    core = mean_over(time, column(table, "icore"), time[-1] - 0.2e-6, time[-1])
    if core <= 0:
        raise MeasureError(f"the reference case ends with the core current at {core:g}")
    return core, vbg


def rises(time, values, level):
    """Every moment at which values rise through level."""
    moments, moment = [], None
    while True:
        try:
            moment = crossing(time, values, level, "rise", after=moment)
        except MeasureError:
            return moments
        moments.append(moment)


def startup(tables, avdd_ok=2.7, reference="en_after_ramp", band=0.1, core_off=0.3):
    """tables: {case: table}; a case named ramp_* or dip times from AVDD last rising through avdd_ok, any other
    from the last EN rise.

    Every case is judged against the core current and vbg at the end of the reference case, so that a case
    whose core sticks at a low level or stays dead fails. Such a case is given the whole time from its start
    to the end of its run, and is counted in stuck_cases. Where a case records alive_hv, alive_wrong_us adds up
    the time in which AVDD is up, alive_hv is high and the core is below core_off of its on level.
    """
    if not tables:
        raise MeasureError("no start-up case")
    if reference not in tables:
        raise MeasureError(f"no reference case {reference}")
    core_on, vbg_on = on_levels(tables[reference])
    figures = {"core_on": core_on, "stuck_cases": 0, "alive_wrong_us": 0.0}
    for case, table in sorted(tables.items()):
        time, core = column(table, "time"), column(table, "icore")
        avdd = column(table, "v(avdd)")
        # At the low-supply corner AVDD tops out at exactly the limit, so its last 0.1 % counts as reaching it.
        avdd_up = min(avdd_ok, 0.999 * max(avdd))
        if case.startswith("ramp") or case == "dip":
            moments = rises(time, avdd, avdd_up)
            if not moments:
                raise MeasureError(f"case {case}: AVDD never reaches {avdd_up:g} V")
        else:
            en = column(table, "v(en)")
            moments = rises(time, en, max(en) / 2)
            if not moments:
                raise MeasureError(f"case {case}: EN never rises")
        start = moments[-1]
        if start >= time[-1]:
            raise MeasureError(f"case {case}: the run ends before the case starts")
        vbg_end = column(table, "v(xdut.vbg)")[-1]
        figures[f"core_end_{case}_pct"] = core[-1] / core_on * 100
        if abs(core[-1] - core_on) > band * core_on or abs(vbg_end - vbg_on) > band * vbg_on:
            figures["stuck_cases"] += 1
            moment = time[-1]
        else:
            moment = max(start, settled_at(time, core, core_on, band * core_on))
        figures[f"startup_{case}_us"] = (moment - start) * 1e6
        if "v(xdut.alive_hv)" in table:
            alive = column(table, "v(xdut.alive_hv)")
            wrong = sum(t1 - t0 for t0, t1, a, v, c in zip(time, time[1:], alive, avdd, core)
                        if v >= avdd_up and a > v / 2 and c < core_off * core_on)
            figures[f"alive_wrong_{case}_us"] = wrong * 1e6
            figures["alive_wrong_us"] += wrong * 1e6
    figures["startup_us"] = max(value for name, value in figures.items()
                                if name.startswith("startup_") and name.endswith("_us"))
    return figures


def operating_points(tables, floor=0.05, ceiling=1.3, dead_band=1e-9):
    """tables: {supply: table of v(vbg) and i(vforce) over a rising ramp of vbg}; the most sign changes of the
    forcing current between floor and ceiling.

    The loop is in equilibrium wherever the source that forces vbg carries no current. A change of sign counts
    only once the current has left the dead band on the other side, so that picoamperes around an off circuit
    are not counted. The zero state below floor is not counted.
    """
    if not tables:
        raise MeasureError("no ramp of vbg")
    figures = {}
    for supply, table in sorted(tables.items()):
        vbg, current = column(table, "v(vbg)"), column(table, "i(vforce)")
        if min(vbg) > floor or max(vbg) < ceiling:
            raise MeasureError(f"ramp {supply}: vbg spans only {min(vbg):.3g} to {max(vbg):.3g} V")
        if any(later < earlier - 1e-3 for earlier, later in zip(vbg, vbg[1:])):
            raise MeasureError(f"ramp {supply}: vbg falls")
        count, sign = 0, 0
        for voltage, value in zip(vbg, current):
            if not floor <= voltage <= ceiling or abs(value) <= dead_band:
                continue
            now = 1 if value > 0 else -1
            if sign and now != sign:
                count += 1
            sign = now
        if not sign:
            raise MeasureError(f"ramp {supply}: the forcing current never leaves the dead band")
        figures[f"operating_points_{supply}"] = count
    figures["operating_points"] = max(figures.values())
    return figures


def op_fallbacks(log):
    """Count ngspice's transient fallbacks for the operating point in a run's log."""
    if "Doing analysis at TEMP" not in log:
        raise MeasureError("the log shows no analysis")
    return log.count("Transient op started")


# Command line: python3 -m benches.measure BENCH, in the run folder given by SIGNOFF_DIR

def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("wake", "burst", "startup", "supply", "points", "oplog"):
        raise MeasureError("usage: python3 -m benches.measure wake|burst|startup|supply|points|oplog")
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "oplog":
        # A transient fallback can end in a state that is not the DC solution, so its figures are void.
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        count = op_fallbacks(log.read_text(errors="replace"))
        print(f"op_fallbacks = {count}")
        if count:
            raise MeasureError(f"the operating point fell back to a transient {count} times, so the figures are void")
        return
    if bench == "wake":
        figures = wake(read_table(folder / "wake.txt"))
    elif bench == "burst":
        figures = burst(read_table(folder / "burst.txt"), cdac.decision_times(), cdac.conversion_windows())
    elif bench == "startup":
        cases = {path.stem.removeprefix("startup_"): read_table(path) for path in sorted(folder.glob("startup_*.txt"))}
        figures = startup(cases)
        figures.update(peaks(cases))
    elif bench == "points":
        ramps = {path.stem.removeprefix("points_"): read_table(path) for path in sorted(folder.glob("points_*.txt"))}
        if len(ramps) != 2:
            raise MeasureError(f"{len(ramps)} ramps of vbg, not one at each end of the supply range")
        figures = operating_points(ramps)
    else:
        cases = {name: read_table(folder / f"{name}.txt") for name in ("step", "reboost")}
        figures = peaks(cases)
        figures["step_recovery_us"] = step_recovery(cases["step"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)

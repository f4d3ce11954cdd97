"""Tests of the bench measurements."""

import math
from pathlib import Path

import pytest

from benches import measure
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# Known answers

def test_settling_of_a_first_order_step():
    tau = 200e-9
    time = grid(5e-6, 1e-9)
    values = [1.2 * (1 - math.exp(-t / tau)) for t in time]
    moment = measure.settled_at(time, values, 1.2, 1e-3)
    assert moment == pytest.approx(tau * math.log(1.2 / 1e-3), rel=0.01)


def test_settling_from_above_and_below_gives_the_same_time():
    tau = 100e-9
    time = grid(3e-6, 1e-9)
    rising = [1.2 - 0.1 * math.exp(-t / tau) for t in time]
    falling = [1.2 + 0.1 * math.exp(-t / tau) for t in time]
    expected = tau * math.log(0.1 / 1e-3)
    assert measure.settled_at(time, rising, 1.2, 1e-3) == pytest.approx(expected, rel=0.01)
    assert measure.settled_at(time, falling, 1.2, 1e-3) == pytest.approx(expected, rel=0.01)


def test_a_signal_that_ends_outside_its_band_fails():
    time = grid(1e-6, 1e-8)
    with pytest.raises(MeasureError):
        measure.settled_at(time, [t * 1e6 for t in time], 2.0, 1e-3)


def test_crossing_tells_rising_from_falling_edges():
    time = grid(10e-6, 10e-9)
    pulse = [1.2 if 2e-6 <= t < 6e-6 else 0.0 for t in time]
    assert measure.crossing(time, pulse, 0.6, "rise") == pytest.approx(2e-6, abs=10e-9)
    assert measure.crossing(time, pulse, 0.6, "fall") == pytest.approx(6e-6, abs=10e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, pulse, 0.6, "rise", after=3e-6)


def test_value_and_mean_interpolate():
    time = [0.0, 1.0, 2.0]
    ramp = [0.0, 2.0, 4.0]
    assert measure.value_at(time, ramp, 0.25) == pytest.approx(0.5)
    assert measure.mean_over(time, ramp, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.value_at(time, ramp, 3.0)


def test_worst_deviation_keeps_its_sign_in_either_order():
    assert measure.worst_deviation([1.2001, 1.1997], 1.2) == (pytest.approx(-0.0003), 1)
    assert measure.worst_deviation([1.1997, 1.2001], 1.2) == (pytest.approx(-0.0003), 0)
    assert measure.worst_deviation([1.2004, 1.1999], 1.2) == (pytest.approx(0.0004), 0)
    with pytest.raises(MeasureError):
        measure.worst_deviation([], 1.2)


# Bench figures on made-up runs

def wake_run(tmp_path, tau=300e-9, boost_fall=2.2e-6, peak=0.0):
    names = ["time", "v(en)", "v(ready)", "v(boost)", "v(vref)", "v(xdut.vbg)", "vce1", "vce2"]
    rows = []
    for t in grid(12e-6, 2e-9):
        en = 1.2 if t >= 1e-6 else 0.0
        ready = 1.2 if t >= 6e-6 else 0.0
        boost = 1.2 if 1.3e-6 <= t < boost_fall else 0.0
        vref = 0.0 if t < 1e-6 else 1.2 * (1 - math.exp(-(t - 1e-6) / tau)) + peak * math.exp(-(t - 1e-6) / tau) * (t - 1e-6) / tau
        vbg = 0.25 * t / 1e-6 if t < 2e-6 else 0.5
        rows.append([t, en, ready, boost, vref, vbg, 0.8, 0.9 if t > 5e-6 else 0.7])
    return measure.read_table(write(tmp_path / "wake.txt", names, rows))


def test_wake_figures(tmp_path):
    figures = measure.wake(wake_run(tmp_path))
    assert figures["wakeup_us"] == pytest.approx(0.3 * math.log(1200), rel=0.01)
    assert figures["vref_ready_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["ready_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(0.9)
    assert figures["vref_boost_end_v"] == pytest.approx(1.2 * (1 - math.exp(-1.2e-6 / 300e-9)), rel=1e-3)
    assert figures["vref_after_ready_mv"] < 0.01
    assert figures["vbg_at_en_v"] == pytest.approx(0.25, abs=1e-3)


def test_wake_settling_doubles_with_the_time_constant(tmp_path):
    slow = measure.wake(wake_run(tmp_path, tau=600e-9))
    assert slow["wakeup_us"] == pytest.approx(0.6 * math.log(1200), rel=0.01)


def test_wake_needs_its_columns(tmp_path):
    table = wake_run(tmp_path)
    del table["vce1"], table["vce2"]
    with pytest.raises(MeasureError):
        measure.wake(table)
    table = wake_run(tmp_path)
    del table["v(xdut.vbg)"]
    with pytest.raises(MeasureError):
        measure.wake(table)


def burst_table(tmp_path, offsets):
    names = ["time", "v(en)", "v(ready)", "v(vref)", "i(vavdd)", "i(vdvdd)"]
    rows = []
    for t in grid(20e-6, 10e-9):
        vref = 1.2
        for moment, offset in offsets:
            if abs(t - moment) < 50e-9:
                vref += offset
        current = -100e-6 if 5e-6 <= t < 15e-6 else -50e-6
        rows.append([t, 1.2, 1.2 if t >= 2e-6 else 0.0, vref, current, -1e-6])
    return measure.read_table(write(tmp_path / "burst.txt", names, rows))


def test_burst_picks_the_largest_deviation_in_either_order(tmp_path):
    decisions = [6e-6, 8e-6]
    first = measure.burst(burst_table(tmp_path, [(6e-6, 0.2e-3), (8e-6, -0.6e-3)]), decisions, [(5e-6, 15e-6)])
    second = measure.burst(burst_table(tmp_path, [(6e-6, -0.6e-3), (8e-6, 0.2e-3)]), decisions, [(5e-6, 15e-6)])
    assert first["vref_deviation_mv"] == pytest.approx(0.6, rel=1e-3)
    assert second["vref_deviation_mv"] == pytest.approx(0.6, rel=1e-3)
    assert first["vref_deviation_signed_mv"] == pytest.approx(-0.6, rel=1e-3)
    assert first["idd_conversion_ua"] == pytest.approx(101, rel=1e-3)


def test_burst_ignores_decisions_before_ready(tmp_path):
    table = burst_table(tmp_path, [(1e-6, 5e-3), (6e-6, 0.1e-3)])
    figures = measure.burst(table, [1e-6, 6e-6], [(5e-6, 15e-6)])
    assert figures["vref_deviation_mv"] == pytest.approx(0.1, rel=1e-3)
    assert figures["decisions_judged"] == 1
    with pytest.raises(MeasureError):
        measure.burst(table, [1e-6], [(5e-6, 15e-6)])


def startup_table(tmp_path, name, avdd_end, en_times, settle, top=3.3):
    names = ["time", "v(avdd)", "v(en)", "icore", "v(xdut.vbg)"]
    rows = []
    for t in grid(10e-6, 5e-9):
        en = 1.2 if any(start <= t < stop for start, stop in en_times) else 0.0
        core = 0.0 if t < settle else 5e-6 * (1 - math.exp(-(t - settle) / 50e-9))
        rows.append([t, min(top, top * t / avdd_end), en, core, 1.2 * core / 5e-6])
    return measure.read_table(write(tmp_path / f"{name}.txt", names, rows))


def test_startup_times_from_the_last_en_rise_and_from_avdd(tmp_path):
    tables = {
        "en_after_ramp": startup_table(tmp_path, "a", 1e-6, [(2e-6, 10e-6)], 2.5e-6),
        "ramp_fast": startup_table(tmp_path, "b", 4e-6, [(0, 10e-6)], 4e-6),
        "en_again": startup_table(tmp_path, "c", 1e-6, [(1e-6, 3e-6), (4e-6, 10e-6)], 4.2e-6),
    }
    figures = measure.startup(tables)
    tail = 0.05 * math.log(10)
    assert figures["startup_en_after_ramp_us"] == pytest.approx(0.5 + tail, rel=0.01)
    assert figures["startup_ramp_fast_us"] == pytest.approx(4 - 2.7 / 3.3 * 4 + tail, rel=0.01)
    assert figures["startup_en_again_us"] == pytest.approx(0.2 + tail, rel=0.01)
    assert figures["startup_us"] == pytest.approx(figures["startup_ramp_fast_us"])


def reference(tmp_path):
    return startup_table(tmp_path, "reference", 1e-6, [(2e-6, 10e-6)], 2.1e-6)


def test_startup_reads_zero_when_up_before_avdd_is_ok(tmp_path):
    tables = {"en_after_ramp": reference(tmp_path),
              "ramp_slow": startup_table(tmp_path, "d", 8e-6, [(0, 10e-6)], 1e-6)}
    figures = measure.startup(tables)
    assert figures["startup_ramp_slow_us"] == 0
    assert figures["startup_us"] == pytest.approx(0.1 + 0.05 * math.log(10), abs=5e-3)


def test_startup_at_a_supply_that_tops_out_at_the_limit(tmp_path):
    tables = {"en_after_ramp": reference(tmp_path),
              "ramp_low": startup_table(tmp_path, "f", 4e-6, [(0, 10e-6)], 5e-6, top=2.7)}
    figures = measure.startup(tables)
    assert figures["startup_us"] == pytest.approx(1 + 0.05 * math.log(10), rel=0.01)


def peak_table(tmp_path, name, vref_top, vbg_top):
    names = ["time", "v(avdd)", "v(vref)", "v(xdut.vbg)"]
    rows = []
    for t in grid(10e-6, 10e-9):
        bump = math.exp(-((t - 5e-6) / 0.2e-6) ** 2)
        avdd = 2.7 if t < 5e-6 else 3.6
        rows.append([t, avdd, 1.2 + (vref_top - 1.2) * bump, 1.2 + (vbg_top - 1.2) * bump])
    return measure.read_table(write(tmp_path / f"{name}.txt", names, rows))


def test_peaks_pick_the_worst_case_in_either_order(tmp_path):
    first = {"a": peak_table(tmp_path, "a", 1.35, 1.30), "b": peak_table(tmp_path, "b", 1.25, 1.60)}
    second = {"a": peak_table(tmp_path, "a", 1.25, 1.60), "b": peak_table(tmp_path, "b", 1.35, 1.30)}
    for tables in (first, second):
        figures = measure.peaks(tables)
        assert figures["vref_peak_v"] == pytest.approx(1.35, abs=1e-3)
        assert figures["vbg_peak_v"] == pytest.approx(1.60, abs=1e-3)


def test_step_recovery_is_timed_from_the_avdd_step(tmp_path):
    # a Gaussian bump of 150 mV and width 0.2 us is within 0.5 mV at 0.2 * sqrt(ln 300) us after its centre
    table = peak_table(tmp_path, "s", 1.35, 1.30)
    assert measure.step_recovery(table) == pytest.approx(0.2 * math.sqrt(math.log(300)), rel=0.02)
    flat = {name: list(values) for name, values in table.items()}
    flat["v(avdd)"] = [2.7] * len(flat["time"])
    with pytest.raises(MeasureError):
        measure.step_recovery(flat)
    ramp = {name: list(values) for name, values in table.items()}
    ramp["v(avdd)"] = [min(3.6, 3.6 * t / 5e-6) for t in ramp["time"]]
    with pytest.raises(MeasureError):
        measure.step_recovery(ramp)


def test_startup_of_the_reference_waveform():
    tables = {"en_after_ramp": measure.read_table(CASES / "startup_reference.txt")}
    figures = measure.startup(tables)
    # EN crosses 0.6 V at 8.0025 us, the core enters 0.9 * 0.409 at 8.9022 us
    assert figures["core_on"] == pytest.approx(0.409)
    assert figures["startup_us"] == pytest.approx(0.8997, abs=2e-3)
    assert figures["stuck_cases"] == 0


@pytest.mark.parametrize("name, start, end", [
    ("startup_stuck_low.txt", 0.999e-3, 1.05e-3),
    ("startup_tenth.txt", 3.2727e-6, 10e-6),
    ("startup_dead.txt", 13.0025e-6, 18e-6),
])
def test_a_stuck_or_dead_core_fails_the_case(name, start, end):
    # the old measure gave 0.0 for each of these, because it judged the core against its own last sample
    tables = {"en_after_ramp": measure.read_table(CASES / "startup_reference.txt"),
              "ramp_stuck" if "dead" not in name else "en_again": measure.read_table(CASES / name)}
    figures = measure.startup(tables)
    assert figures["stuck_cases"] == 1
    assert figures["startup_us"] == pytest.approx((end - start) * 1e6, rel=1e-3)
    assert figures["startup_us"] > 2


def test_a_stuck_case_is_the_worst_in_either_order():
    good = measure.read_table(CASES / "startup_reference.txt")
    stuck = measure.read_table(CASES / "startup_tenth.txt")
    for first, second in ((good, stuck), (stuck, good)):
        tables = {"en_after_ramp": good, "ramp_a": first, "ramp_b": second}
        figures = measure.startup(tables)
        assert figures["stuck_cases"] == 1
        assert figures["startup_us"] == pytest.approx(10 - 3.2727, rel=1e-3)


def test_a_dead_reference_case_fails():
    with pytest.raises(MeasureError):
        measure.startup({"en_after_ramp": measure.read_table(CASES / "startup_dead.txt")})
    with pytest.raises(MeasureError):
        measure.startup({"ramp_fast": measure.read_table(CASES / "startup_reference.txt")})


# Missing and garbled input

@pytest.mark.parametrize("name", ["garbled_wake.txt", "short_row.txt", "word_in_data.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_the_command_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("wake", "startup", "supply", "bogus"):
        with pytest.raises(MeasureError):
            measure.main([bench])


# Operating-point fallbacks

def test_fallbacks_are_counted():
    assert measure.op_fallbacks((CASES / "op_fallback.log").read_text()) == 2
    assert measure.op_fallbacks((CASES / "op_clean.log").read_text()) == 0


def test_a_log_without_an_analysis_fails():
    with pytest.raises(MeasureError):
        measure.op_fallbacks("ngspice: Error: no such file\n")


def test_the_command_fails_on_a_fallback_and_passes_a_clean_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        measure.main(["oplog"])
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    with pytest.raises(MeasureError):
        measure.main(["oplog"])
    (tmp_path / "run.log").write_text((CASES / "op_clean.log").read_text())
    measure.main(["oplog"])
    assert "op_fallbacks = 0" in capsys.readouterr().out


# Dip, alive and operating points

def dip_table(tmp_path, name, back, settle, alive_rise):
    """AVDD at 3.3 V, down to 0.8 V from 2 to 4 us and back by 6 us; the core and alive come back later."""
    names = ["time", "v(avdd)", "v(en)", "icore", "v(xdut.vbg)", "v(xdut.alive_hv)"]
    rows = []
    for t in grid(10e-6, 5e-9):
        if t < 2e-6:
            avdd = 3.3
        elif t < 2.5e-6:
            avdd = 3.3 - 2.5 * (t - 2e-6) / 0.5e-6
        elif t < 4e-6:
            avdd = 0.8
        else:
            avdd = min(3.3, 0.8 + 2.5 * (t - 4e-6) / (back - 4e-6))
        if t < 2e-6:
            core = 5e-6
        elif t < settle:
            core = 0.0
        else:
            core = 5e-6 * (1 - math.exp(-(t - settle) / 50e-9))
        alive = avdd if (t < 2e-6 or t >= alive_rise) else 0.0
        rows.append([t, avdd, 1.2, core, 1.2 * core / 5e-6, alive])
    return measure.read_table(write(tmp_path / f"{name}.txt", names, rows))


def test_dip_times_from_avdd_back_at_the_limit(tmp_path):
    # AVDD climbs 2.5 V in 2 us from 4 us, so it passes 2.7 V at 4 + 1.9 / 2.5 * 2 = 5.52 us
    tables = {"en_after_ramp": reference(tmp_path), "dip": dip_table(tmp_path, "dip", 6e-6, 6.5e-6, 6.6e-6)}
    figures = measure.startup(tables)
    assert figures["startup_dip_us"] == pytest.approx(6.5 - 5.52 + 0.05 * math.log(10), rel=0.01)
    assert figures["alive_wrong_us"] == 0


def test_alive_high_over_a_dead_core_is_counted(tmp_path):
    # alive rises with AVDD at 4 us, the core at 7 us; the count starts at 5.52 us and ends where the core
    # passes 0.3 of its on level, 50 ns * ln(1 / 0.7) after 7 us
    tables = {"en_after_ramp": reference(tmp_path), "dip": dip_table(tmp_path, "dip", 6e-6, 7e-6, 4e-6)}
    figures = measure.startup(tables)
    assert figures["alive_wrong_dip_us"] == pytest.approx(7 - 5.52 + 0.05 * math.log(1 / 0.7), abs=0.02)
    assert figures["alive_wrong_us"] == pytest.approx(figures["alive_wrong_dip_us"])


def ramp_table(tmp_path, name, crossings, noise=0.0):
    """i(vforce) as vbg ramps from 0 to 1.3 V, with sign changes at the given voltages, 1 uA away from them."""
    names = ["time", "v(vbg)", "i(vforce)"]
    rows = []
    for step in range(261):
        voltage = step * 0.005
        value = -1e-6
        for level in crossings:
            if voltage > level:
                value = -value
        if voltage < 0.05:
            value = noise * (1 if step % 2 else -1)
        rows.append([step * 1e-5, voltage, value])
    return measure.read_table(write(tmp_path / f"{name}.txt", names, rows))


def test_one_operating_point_is_counted_once(tmp_path):
    figures = measure.operating_points({"2.7": ramp_table(tmp_path, "a", [1.2], noise=1e-12)})
    assert figures["operating_points_2.7"] == 1
    assert figures["operating_points"] == 1


def test_a_low_operating_point_counts_in_either_order(tmp_path):
    # a stable low state at 0.7 V adds two crossings, as the review found on the 1 ms ramp
    low = ramp_table(tmp_path, "a", [0.7, 0.85, 1.2])
    good = ramp_table(tmp_path, "b", [1.2])
    for first, second in ((low, good), (good, low)):
        figures = measure.operating_points({"2.7": first, "3.6": second})
        assert figures["operating_points"] == 3


def test_noise_in_the_dead_band_is_not_an_operating_point(tmp_path):
    table = ramp_table(tmp_path, "a", [1.2])
    table["i(vforce)"] = [value if v < 0.5 or v > 0.9 else 1e-10 * (-1) ** index
                          for index, (v, value) in enumerate(zip(table["v(vbg)"], table["i(vforce)"]))]
    assert measure.operating_points({"2.7": table})["operating_points"] == 1


def test_a_ramp_that_is_short_falling_or_dead_fails(tmp_path):
    short = ramp_table(tmp_path, "a", [1.2])
    short = {name: values[:100] for name, values in short.items()}
    with pytest.raises(MeasureError):
        measure.operating_points({"2.7": short})
    falling = ramp_table(tmp_path, "b", [1.2])
    falling["v(vbg)"] = falling["v(vbg)"][::-1]
    with pytest.raises(MeasureError):
        measure.operating_points({"2.7": falling})
    dead = ramp_table(tmp_path, "c", [1.2])
    dead["i(vforce)"] = [0.0] * len(dead["i(vforce)"])
    with pytest.raises(MeasureError):
        measure.operating_points({"2.7": dead})
    with pytest.raises(MeasureError):
        measure.operating_points({})


def test_a_garbled_ramp_fails(tmp_path):
    path = tmp_path / "points_2.7.txt"
    path.write_text("time v(vbg) i(vforce)\n0 0 1e-9\n1e-5 0.1 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)
    path.write_text("v-sweep v(vbg) i(vforce)\n0 0 1e-9\n0.1 0.1 2e-9\n0.2 0.2 3e-9\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)

"""Tests of the model's fits and of the model in Icarus."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import cdac, measure, model_fit
from benches.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import model_cases as made  # noqa: E402


def table_of(tmp_path, name, run):
    path = tmp_path / name
    path.write_text(made.text(run))
    return measure.read_table(path)


# Waveform fits

def test_step_case_matches_its_generator():
    assert (CASES / "model_step.txt").read_text() == made.text(made.step_run(), made.STEP_TITLE)


def test_exponential_fit_recovers_time_constant_and_delay():
    table = measure.read_table(CASES / "model_step.txt")
    tau, delay = model_fit.exponential_fit(table["time"], table["v(vref)"], made.STEP_TO, made.STEP_START, 0.8, 2e-3)
    assert tau == pytest.approx(made.STEP_TAU, rel=0.02)
    assert delay == pytest.approx(made.STEP_DELAY, rel=0.03)


@pytest.mark.parametrize("tau, delay", [(100e-9, 50e-9), (400e-9, 200e-9)])
def test_exponential_fit_follows_a_factor_of_two(tmp_path, tau, delay):
    table = table_of(tmp_path, "step.txt", made.step_run(tau, delay))
    found, late = model_fit.exponential_fit(table["time"], table["v(vref)"], made.STEP_TO, made.STEP_START, 0.8, 2e-3)
    assert found == pytest.approx(tau, rel=0.02)
    assert late == pytest.approx(delay, rel=0.03)


def test_exponential_fit_from_above_gives_the_same_time_constant():
    table = measure.read_table(CASES / "model_step.txt")
    mirrored = [2 * made.STEP_TO - value for value in table["v(vref)"]]
    tau, _ = model_fit.exponential_fit(table["time"], mirrored, made.STEP_TO, made.STEP_START, 0.8, 2e-3)
    assert tau == pytest.approx(made.STEP_TAU, rel=0.02)


def test_exponential_fit_refuses_a_signal_that_never_arrives():
    table = measure.read_table(CASES / "model_step.txt")
    with pytest.raises(MeasureError):
        model_fit.exponential_fit(table["time"], table["v(vref)"], 1.5, made.STEP_START, 0.8, 2e-3)
    with pytest.raises(MeasureError):
        model_fit.exponential_fit(table["time"], table["v(vref)"], made.STEP_TO, made.STEP_START, 2e-3, 0.8)


def test_a_garbled_or_missing_run_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "model_garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "no_such_run.txt")


def test_a_temperature_sweep_may_run_down_but_time_may_not(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("temp-sweep v(vref)\n27 1.1963\n20.3 1.1962\n13.6 1.1960\n")
    assert measure.read_table(path, "temp-sweep")["temp-sweep"] == [27, 20.3, 13.6]
    path.write_text("time v(vref)\n27 1.1963\n20.3 1.1962\n13.6 1.1960\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)
    with pytest.raises(MeasureError):
        measure.read_table(path, "temp-sweep")


def test_settle_time_constant_inverts_slew_and_exponential():
    slew, tau, step, band = 0.5e6, 80e-9, 50e-3, 1e-3
    settle = (step - slew * tau) / slew + tau * math.log(slew * tau / band)
    assert model_fit.settle_time_constant(step, band, settle, slew) == pytest.approx(tau, rel=1e-4)
    assert model_fit.settle_time_constant(step, band, 2 * settle, slew) > 1.9 * tau
    with pytest.raises(MeasureError):
        model_fit.settle_time_constant(step, band, 0.5 * step / slew, slew)
    with pytest.raises(MeasureError):
        model_fit.settle_time_constant(0.5e-3, band, settle, slew)


def test_ringing_fit_recovers_decay_and_frequency():
    time = [index * 5e-9 for index in range(800)]
    omega = 2 * math.pi * 560e3
    values = [1.2 + math.exp(-t / 300e-9) * (-2e-3 * math.cos(omega * t) - 1e-3 * math.sin(omega * t)) for t in time]
    ring = model_fit.ringing_fit(time, values, 0.0, 1.2, 0.5e-6, 3.9e-6)
    assert 1 / ring["rate"] == pytest.approx(300e-9, rel=0.01)
    assert ring["frequency"] == pytest.approx(omega, rel=0.01)
    assert ring["cosine"] == pytest.approx(-2e-3, rel=0.03)
    assert ring["sine"] == pytest.approx(-1e-3, rel=0.03)
    assert ring["residual"] < 0.01


def test_ringing_fit_refuses_a_plain_exponential():
    time = [index * 5e-9 for index in range(800)]
    values = [1.2 - 24e-3 * math.exp(-t / 300e-9) for t in time]
    with pytest.raises(MeasureError):
        model_fit.ringing_fit(time, values, 0.0, 1.2, 0.0, 3.9e-6)


def trace_table(tmp_path, tau):
    names = ["time", "v(en)", "v(clk)", "v(alive)", "v(boost)", "v(ready)", "v(vref)"]
    rows = []
    for index in range(12001):
        t = index * 1e-9
        vref = 0.0 if t < 1.2e-6 else 1.2 - 1.2 * math.exp(-(t - 1.2e-6) / tau)
        clk = 1.0 if t >= 0.5e-6 and (t - 0.5e-6) % 100e-9 < 50e-9 else 0.0
        rows.append([t, float(t >= 1e-6), clk, float(1.6e-6 <= t < 1.7e-6 or t >= 2.5e-6),
                     float(3e-6 <= t < 3.8e-6), float(t >= 8e-6), vref])
    return table_of(tmp_path, "trace.txt", (names, rows))


@pytest.mark.parametrize("tau", [150e-9, 300e-9])
def test_wakeup_alive_boost_end_and_clock_from_a_trace(tmp_path, tau):
    table = trace_table(tmp_path, tau)
    assert model_fit.wakeup_us(table) == pytest.approx(0.2 + tau * 1e6 * math.log(1200), rel=0.01)
    assert model_fit.alive_us(table) == pytest.approx(1.5, abs=2e-3)
    assert model_fit.boost_end_v(table) == pytest.approx(1.2 - 1.2 * math.exp(-2.6e-6 / tau), abs=1e-4)
    start, period = model_fit.clock(table)
    assert start == pytest.approx(0.5e-6, abs=1e-9)
    assert period == pytest.approx(100e-9, rel=1e-3)


def test_boost_end_skips_a_boost_cut_short(tmp_path):
    table = trace_table(tmp_path, 300e-9)
    table["v(boost)"] = [1.0 if 1.65e-6 <= t < 1.68e-6 else value for t, value in zip(table["time"], table["v(boost)"])]
    assert model_fit.boost_end_v(table) == pytest.approx(1.2 - 1.2 * math.exp(-2.6e-6 / 300e-9), abs=1e-4)
    table["v(boost)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        model_fit.boost_end_v(table)


def test_alive_that_falls_again_fails(tmp_path):
    table = trace_table(tmp_path, 150e-9)
    table["v(alive)"] = [value if t < 9e-6 else 0.0 for t, value in zip(table["time"], table["v(alive)"])]
    with pytest.raises(MeasureError):
        model_fit.alive_us(table)


# Block runs made with known parameters

def test_reference_parameters(tmp_path):
    figures = model_fit.reference_parameters(table_of(tmp_path, "reference.txt", made.reference_run()))
    assert figures["startup_delay"] == pytest.approx(made.ALIVE_AT - made.EN_AT, rel=0.01)
    assert figures["core_delay"] == pytest.approx(made.RAMP_AT - made.EN_AT, rel=0.01)
    assert figures["slew_rate"] == pytest.approx(made.SLEW, rel=0.01)
    assert figures["idd_startup"] == pytest.approx(made.IDD_STARTUP + made.IDD_DVDD, rel=0.01)
    assert figures["idd_on"] == pytest.approx(made.IDD_ON + made.IDD_DVDD, rel=1e-3)
    assert figures["buffer_offset"] == pytest.approx(made.VBG - made.VREF, rel=1e-3)
    assert figures["vbg_level"] == pytest.approx(made.VBG, rel=1e-4)


def test_reference_parameters_need_alive_to_stay_up(tmp_path):
    names, rows = made.reference_run()
    for row in rows:
        row[2] = 0.0 if row[0] > 5e-6 else row[2]
    with pytest.raises(MeasureError):
        model_fit.reference_parameters(table_of(tmp_path, "reference.txt", (names, rows)))


@pytest.mark.parametrize("tau, frequency", [(250e-9, 600e3), (500e-9, 300e3)])
def test_settle_parameters(tmp_path, tau, frequency):
    table = table_of(tmp_path, "settle.txt", made.settle_run(1 / tau, frequency))
    figures = model_fit.settle_parameters(table)
    assert figures["settle_delay"] == pytest.approx(made.SETTLE_AT - made.EN_AT, rel=0.01)
    assert figures["settle_time_constant"] == pytest.approx(tau, rel=0.02)
    assert figures["settle_frequency"] == pytest.approx(frequency, rel=0.02)
    assert figures["settle_level"] == pytest.approx(-0.02 * made.VBG, rel=0.03)
    omega = 2 * math.pi * frequency
    assert figures["settle_slope"] == pytest.approx(made.SETTLE_SINE * omega + 0.02 * made.VBG / tau, rel=0.03)
    assert figures["settle_residual"] < 0.01


def test_settle_parameters_need_the_ring_to_die_out(tmp_path):
    table = table_of(tmp_path, "settle.txt", made.settle_run(stop=made.SETTLE_AT + 2e-6))
    with pytest.raises(MeasureError):
        model_fit.settle_parameters(table)


def test_settle_parameters_need_vbg(tmp_path):
    names, rows = made.settle_run()
    with pytest.raises(MeasureError):
        model_fit.settle_parameters(table_of(tmp_path, "settle.txt", (names[:2], [row[:2] for row in rows])))
    low = [[t, en, 0.5 * vbg] for t, en, vbg in rows]
    with pytest.raises(MeasureError):
        model_fit.settle_parameters(table_of(tmp_path, "settle.txt", (names, low)))


def test_buffer_parameters(tmp_path):
    table = table_of(tmp_path, "buffer.txt", made.buffer_run())
    figures = model_fit.buffer_parameters(table, made.BOOST_END + 0.02, made.BUFFER_SLEW)
    assert figures["boost_slew_rate"] == pytest.approx(made.BOOST_SLEW, rel=0.01)
    assert figures["boost_overdrive"] == pytest.approx(0.02, rel=0.01)
    assert figures["boost_square_rate"] == pytest.approx(made.BOOST_SQUARE, rel=0.02)
    assert figures["boost_linear_rate"] == pytest.approx(made.BOOST_LINEAR, rel=0.02)
    assert figures["boost_release_drop"] == pytest.approx(made.RELEASE_DROP, rel=0.01)
    assert figures["buffer_time_constant"] == pytest.approx(made.BUFFER_TAU, rel=0.03)
    assert figures["sink_rate"] == pytest.approx(made.SINK_SLEW, rel=0.02)
    assert figures["discharge_time_constant"] == pytest.approx(made.DISCHARGE_TAU, rel=0.02)
    assert figures["idd_boost"] == pytest.approx(made.IDD_BOOST, rel=1e-3)


def test_buffer_parameters_need_a_settled_boost(tmp_path):
    names, rows = made.buffer_run()
    for row in rows:
        if made.RELEASE_AT - 0.6e-6 < row[0] < made.RELEASE_AT:
            row[3] -= 5e-3 * (made.RELEASE_AT - row[0]) / 0.6e-6
    with pytest.raises(MeasureError):
        model_fit.buffer_parameters(table_of(tmp_path, "buffer.txt", (names, rows)), 1.2, made.BUFFER_SLEW)


def test_load_parameters(tmp_path):
    figures = model_fit.load_parameters(table_of(tmp_path, "load.txt", made.load_run()), 80e-9)
    assert figures["capacitance"] == pytest.approx(made.CAPACITANCE, rel=0.01)
    assert figures["output_resistance"] == pytest.approx(made.OUTPUT_RESISTANCE, rel=0.01)
    assert figures["load_time_constant"] == pytest.approx(made.LOAD_TAU, rel=0.02)
    assert figures["reference_time_constant"] == pytest.approx(1 / made.RING_RATE, rel=0.02)
    assert figures["reference_frequency"] == pytest.approx(made.RING_FREQUENCY, rel=0.02)
    kick = made.RING_COSINE / made.DRAW
    assert figures["reference_kick"] == pytest.approx(kick, rel=0.03)
    omega = 2 * math.pi * made.RING_FREQUENCY
    assert figures["reference_kick_rate"] == pytest.approx(made.RING_SINE * omega / made.DRAW - made.RING_RATE * kick,
                                                           rel=0.05)


def test_static_fit_recovers_bits_and_temperature():
    weights = [4.4e-3, 8.7e-3, 17.9e-3, 35.1e-3]

    def vref(code, temperature):
        bits = sum(weight * ((code >> bit & 1) - (8 >> bit & 1)) for bit, weight in enumerate(weights))
        warmer = temperature - 27
        return 1.196 + bits + 4e-6 * warmer - 2.3e-7 * warmer ** 2 + 1.5e-5 * (code - 8) * warmer

    codes = [(code, vref(code, -40)) for code in range(16)]
    sweeps = {code: [(t, vref(code, t)) for t in range(-40, 106, 5)] for code in (8, 15)}
    figures = model_fit.static_parameters(codes, sweeps, -40, 6e-4, 2.7)
    assert [figures[f"trim_bit{bit}"] for bit in range(4)] == pytest.approx(weights, rel=1e-6)
    assert figures["vref_mid"] == pytest.approx(1.196, rel=1e-9)
    assert figures["temperature_curvature"] == pytest.approx(-2.3e-7, rel=1e-6)
    assert figures["trim_temperature_slope"] == pytest.approx(1.5e-5, rel=1e-6)
    assert figures["static_residual_mv"] < 1e-6
    with pytest.raises(MeasureError):
        model_fit.static_parameters([(8.4, 1.2)] + codes, sweeps, -40, 6e-4, 2.7)
    with pytest.raises(MeasureError):
        model_fit.static_parameters(codes[:3], {}, 27, 6e-4, 3.3)


# SAR bursts

def test_trial_charges_of_the_first_two_trials():
    unit, vref = 20e-15, 1.2
    trials, decisions = model_fit.trial_charges([0], unit, vref)
    assert trials[0][1] == pytest.approx(512 * unit * vref / 2, rel=1e-9)
    assert trials[1][1] == pytest.approx(256 * unit * vref * 1.25, rel=1e-9)
    assert trials[0][1] == pytest.approx(6.144e-12, rel=1e-9)
    assert len(trials) == 10 and len(decisions) == 10
    assert all(charge > 0 for _, charge in trials)
    assert decisions[0] == pytest.approx(3 / cdac.CLOCK)


def test_code_1023_keeps_every_plate_and_draws_less_each_trial():
    trials, _ = model_fit.trial_charges([1023], 20e-15, 1.2)
    charges = [charge for _, charge in trials]
    assert charges == sorted(charges, reverse=True)


def test_reference_error_keeps_the_worst_sign_in_either_order():
    lsb = 1.2 / 1024
    first = {0: (1.2, [1.2 + 0.2 * lsb, 1.2 - 0.5 * lsb]), 1: (1.2, [1.2 + 0.3 * lsb])}
    second = {0: (1.2, [1.2 + 0.3 * lsb]), 1: (1.2, [1.2 - 0.5 * lsb, 1.2 + 0.2 * lsb])}
    assert model_fit.reference_error(first) == pytest.approx(-0.5, rel=1e-6)
    assert model_fit.reference_error(second) == pytest.approx(-0.5, rel=1e-6)


def test_samples_file_needs_its_static_value(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 decision 2.5e-06 1.2001\n0 static 3e-05 1.2\n")
    assert model_fit.read_samples(path) == {0: (1.2, [1.2001])}
    path.write_text("0 decision 2.5e-06 1.2001\n")
    with pytest.raises(MeasureError):
        model_fit.read_samples(path)
    path.write_text("0 decision 2.5e-06 l.2001\n0 static 3e-05 1.2\n")
    with pytest.raises(MeasureError):
        model_fit.read_samples(path)


def test_pin_settings_from_the_harness():
    assert model_fit.pin_settings((ROOT / "benches/harness.sp").read_text()) == (8, 30, 8)
    with pytest.raises(MeasureError):
        model_fit.pin_settings(".param bc0=0 bc1=0 bc2=0\n.param rc0=0 rc1=1 rc2=1 rc3=1 rc4=1 rc5=0\n")
    with pytest.raises(MeasureError):
        model_fit.pin_settings(".param bc0=0 bc1=0 bc2=0 bc3=2 rc0=0 rc1=1 rc2=1 rc3=1 rc4=1 rc5=0 tr0=0 tr1=0 tr2=0 tr3=1")


def test_parameter_file_needs_every_parameter(tmp_path):
    parameters = dict.fromkeys(model_fit.PARAMETERS, 1.0)
    model_fit.write_parameters(tmp_path / "good.params", parameters, "test")
    written = (tmp_path / "good.params").read_text().splitlines()
    assert len(written) == len(model_fit.PARAMETERS) + 1
    del parameters["capacitance"]
    with pytest.raises(MeasureError):
        model_fit.write_parameters(tmp_path / "bad.params", parameters, "test")


def test_the_model_reads_exactly_the_fitted_parameters():
    source = (ROOT / "rtl/leywake_model.sv").read_text()
    taken = re.findall(r'take\("(\w+)"\)', source)
    assert taken == model_fit.PARAMETERS
    given = [line.split()[0] for line in (CASES / "model_params.txt").read_text().splitlines() if not line.startswith("#")]
    assert sorted(given) == sorted(model_fit.PARAMETERS)


def test_static_deck_unit_matches_the_cdac_fixture():
    side = f"{cdac.UNIT_SIDE * 1e6:g}u"
    assert f"xunit unit 0 cap_cmim w={side} l={side}" in (ROOT / "benches/model_static.sp").read_text()


# The model in Icarus

def compile_bench(tmp_path):
    program = tmp_path / "bench.vvp"
    sources = [ROOT / "rtl/leywake_model.sv", ROOT / "rtl/leywake_sequencer.sv", ROOT / "benches/model_bench.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], check=True)
    return program


def trace_run(tmp_path, params):
    program = compile_bench(tmp_path)
    arguments = [f"+leywake_params={params}", "+clock_start=500", "+clock_period=100", "+en_at=2000",
                 "+en_off=8000", "+avdd=3.3", "+temp=27", "+boost_cycles=15", "+ready_cycles=30", "+trim=8",
                 "+trace=trace.txt", "+stop_at=9000", "+trace_step=2"]
    return subprocess.run(["vvp", "-n", str(program), *arguments], cwd=tmp_path, capture_output=True, text=True)


def test_model_wakes_boosts_and_sleeps_in_icarus(tmp_path):
    done = trace_run(tmp_path, CASES / "model_params.txt")
    print(done.stdout)
    assert done.returncode == 0 and "FATAL" not in done.stdout
    table = measure.read_table(tmp_path / "trace.txt")
    time, vref, supply = table["time"], table["v(vref)"], table["i(avdd)"]

    # dead state before EN
    asleep = [index for index, moment in enumerate(time) if moment < 1.99e-6]
    assert asleep and all(vref[index] == 0 and table["v(alive)"][index] == 0 for index in asleep)
    assert all(supply[index] == pytest.approx(1e-9) for index in asleep)

    # wake: the buffer from 0.8 us, alive at 1.5 us after EN, then READY's count
    assert measure.value_at(time, vref, 2.78e-6) == 0
    assert measure.value_at(time, vref, 2.9e-6) == pytest.approx(50e-6 / 100e-12 * 0.1e-6, rel=0.05)
    assert measure.crossing(time, table["v(alive)"], 0.5, "rise") == pytest.approx(3.5e-6, abs=3e-9)

    # boost: a fast rise that stops at vbg minus the follower's overdrive, however long the boost lasts
    boost_on = measure.crossing(time, table["v(boost)"], 0.5, "rise")
    boost_off = measure.crossing(time, table["v(boost)"], 0.5, "fall", after=boost_on)
    assert boost_off - boost_on == pytest.approx(15 * 100e-9, abs=3e-9)
    rise = measure.value_at(time, vref, boost_on + 0.1e-6) - measure.value_at(time, vref, boost_on)
    assert rise > 3 * 50e-6 / 100e-12 * 0.1e-6
    during = [value for moment, value in zip(time, vref) if boost_on < moment < boost_off]
    assert max(during) <= 1.2 + 3e-3 - 20e-3
    assert max(during) > 1.2 + 3e-3 - 20e-3 - 1e-3
    released = min(value for moment, value in zip(time, vref) if boost_off < moment < boost_off + 10e-9)
    assert released == pytest.approx(max(during) - 3.5e-12 / 100e-12, abs=1.5e-3)

    # settled, then the dead state again once EN falls
    assert measure.value_at(time, vref, 7.9e-6) == pytest.approx(1.2, abs=1e-4)
    assert measure.value_at(time, table["i(avdd)"], 7.9e-6) == pytest.approx(110e-6)
    assert measure.value_at(time, table["v(alive)"], 8.004e-6) == 0
    assert measure.value_at(time, vref, 8.5e-6) < 1.2 * math.exp(-8)


@pytest.mark.parametrize("params", ["model_params_garbled.txt", "no_such_params.txt"])
def test_model_stops_on_a_garbled_or_missing_parameter_file(tmp_path, params):
    done = trace_run(tmp_path, CASES / params)
    assert done.returncode != 0
    assert "FATAL" in done.stdout


def test_model_stops_without_a_parameter(tmp_path):
    lines = (CASES / "model_params.txt").read_text().splitlines()
    shorter = tmp_path / "shorter.txt"
    shorter.write_text("\n".join(line for line in lines if not line.startswith("buffer_time_constant")) + "\n")
    done = trace_run(tmp_path, shorter)
    assert done.returncode != 0 and "gives no buffer_time_constant" in done.stdout


def test_model_lints_in_verilator(tmp_path):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH")
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", str(ROOT / "rtl/leywake_model.sv")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

"""Leywake model bench."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from benches import model_fit
from benches.measure import MeasureError, crossing, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ANALOG = ROOT / "analog"
SOURCES = [ROOT / "rtl/leywake_model.sv", ROOT / "rtl/leywake_sequencer.sv", BENCHES / "model_bench.sv"]

BURSTS = [512, 512]         # conversions in each burst, each burst after a wake from the dead state
IDLE = 20e-6                # after a burst, for the static VREF
SLEEP = 20e-6               # EN low between bursts
TRACE_STEP = 2e-9
CHARGE_PULSE = 2e-9         # a trial's charge flows within the gate edge of benches/cdac.py


class BenchError(Exception):
    pass


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def settings():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "DVDD", "TEMP"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the sign-off runs this bench")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "dvdd", "temp"):
        found[name] = float(found[name])
    return found


# Decks

def deck_lines(path, given, top=False):
    """The deck with the project's bench files read in. The blocks come from the sign-off's netlist, so only
    the top level of analog/ is read, without its own includes, and the parameters in given are left to the
    end of the deck."""
    lines = []
    text = path.read_text().replace("$ROOT", str(ROOT))
    for number, line in enumerate(text.splitlines()):
        if top and number == 0:
            continue
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include and not include[1].startswith("$"):
            target = (path.parent / include[1]).resolve()
            if target.parent == ANALOG and target.name != "leywake.sp":
                continue
            if not target.is_file():
                raise BenchError(f"{path}: no such include {include[1]}")
            lines += deck_lines(target, given)
        elif re.match(r"\s*\.end\s*$", line, re.I):
            continue
        elif re.match(r"\s*\.param\s", line, re.I) and set(re.findall(r"(\w+)\s*=", line)) & set(given):
            kept = [pair for pair in re.findall(r"(\w+=\S+)", line) if pair.split("=")[0] not in given]
            if len(kept) != len(re.findall(r"=", line)) - len(set(re.findall(r"(\w+)\s*=", line)) & set(given)):
                raise BenchError(f"{path}: '{line}' sets {', '.join(given)} in a form that this bench does not read")
            if kept:
                lines.append(".param " + " ".join(kept))
        else:
            lines.append(line)
    return lines


def assemble(deck, environment, given):
    title = deck.read_text().splitlines()[0]
    body = deck_lines(deck, given, top=True)
    values = " ".join(f"{name}={value:.9g}" for name, value in given.items())
    return "\n".join([title, f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"',
                      *body, f".param {values}", ".end"]) + "\n"


FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"transient op started|no such vector|undefined parameter|unable to open|can't find")


def ngspice(name, environment, given, sweeps_temperature=False):
    """Run benches/model_NAME.sp in its own folder and return the folder and the log. Every analysis must run at
    the corner's temperature, or the first of them where the deck sweeps the temperature."""
    folder = Path(environment["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(BENCHES / f"model_{name}.sp", environment, given))
    log = folder / f"{name}.log"
    report(f"ngspice {name} at {environment['corner']}")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode or problems:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {'; '.join(problems[:2])}; see {log}")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    judged = temperatures[:1] if sweeps_temperature else temperatures
    if not judged or any(abs(value - environment["temp"]) > 0.01 for value in judged):
        raise BenchError(f"ngspice {name} ran at {temperatures[:3]} C, not at {environment['temp']:g} C; see {log}")
    return folder, text


# Icarus

def icarus(environment):
    folder = Path(environment["dir"])
    program = folder / "model_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode or done.stdout.strip() or done.stderr.strip():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return program


def vvp(program, name, arguments, folder):
    log = folder / f"{name}.log"
    report(f"vvp {name}")
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^(fatal|error)|vvp error", text):
        raise BenchError(f"vvp {name} failed (exit {done.returncode}); see {log}")


# The bench

def main():
    environment = settings()
    folder = Path(environment["dir"])
    corner = {"vdd": environment["vdd"], "dvdd": environment["dvdd"]}

    # reference start-up, then the boost and buffer driven from its nodes
    place, _ = ngspice("reference", environment, corner)
    reference = model_fit.reference_parameters(read_table(place / "reference.txt"))
    levels = {name: reference[name] for name in ("vbg_level", "g_level", "pb_level")}
    place, _ = ngspice("buffer", environment, corner | levels)
    buffer = model_fit.buffer_parameters(read_table(place / "buffer.txt"), reference["vbg_level"], reference["slew_rate"])

    # vbg's ring in a wake with the boost held on
    place, _ = ngspice("settle", environment, corner)
    settle = model_fit.settle_parameters(read_table(place / "settle.txt"))

    # charge drawn and a steady load on the whole circuit
    place, _ = ngspice("load", environment, corner)
    load = model_fit.load_parameters(read_table(place / "load.txt"), buffer["buffer_time_constant"])

    # static VREF
    place, log = ngspice("static", environment, corner, sweeps_temperature=True)
    echoed = model_fit.log_values(log, ["static_supply_slope", "static_unit_capacitance_f", "static_vref_v"])
    codes = []
    for name in ("static_codes_up.txt", "static_codes_down.txt"):
        table = read_table(place / name, "v-sweep")
        codes += list(zip(table["v-sweep"], table["v(vref)"]))
    sweeps = {}
    for code in (8, 15):
        for side in ("cold", "hot"):
            table = read_table(place / f"static_{side}_{code}.txt", "temp-sweep")
            sweeps.setdefault(code, []).extend(zip(table["temp-sweep"], table["v(vref)"]))
    static = model_fit.static_parameters(codes, sweeps, environment["temp"], echoed["static_supply_slope"],
                                         environment["vdd"])

    # powered down
    _, log = ngspice("off", environment, corner)
    idd_off = model_fit.log_values(log, ["off_idd_a"])["off_idd_a"]

    # parameters
    parameters = model_fit.model_parameters(reference, settle, buffer, load, static, idd_off)
    params = folder / "leywake.params"
    model_fit.write_parameters(params, parameters, f"Leywake model parameters at {environment['corner']}, "
                                                   "written by benches/model.py from its own block simulations")

    # whole circuit on transistors
    place, _ = ngspice("wake", environment, corner)
    transistors = read_table(place / "model_wake.txt")
    wakeup_transistors = model_fit.wakeup_us(transistors)
    clock_start, clock_period = model_fit.clock(transistors)
    en_at = crossing(transistors["time"], transistors["v(en)"], max(transistors["v(en)"]) / 2, "rise")
    boost_cycles, ready_cycles, trim = model_fit.pin_settings((BENCHES / "harness.sp").read_text())

    # the model with the real sequencer, at the same clock, counts and code
    program = icarus(environment)
    common = [f"+leywake_params={params}", f"+clock_start={clock_start * 1e9:.6f}",
              f"+clock_period={clock_period * 1e9:.6f}", f"+en_at={en_at * 1e9:.6f}", f"+avdd={environment['vdd']}",
              f"+temp={environment['temp']}", f"+boost_cycles={boost_cycles}", f"+ready_cycles={ready_cycles}",
              f"+trim={trim}"]
    vvp(program, "model_wake", common + ["+trace=model_trace.txt", f"+stop_at={transistors['time'][-1] * 1e9:.6f}",
                                         f"+trace_step={TRACE_STEP * 1e9:g}"], folder)
    model = read_table(folder / "model_trace.txt")
    wakeup_model = model_fit.wakeup_us(model)

    # long bursts in the model
    (folder / "model_events.txt").write_text(
        model_fit.burst_events(BURSTS, echoed["static_unit_capacitance_f"], echoed["static_vref_v"]))
    vvp(program, "model_burst", common + ["+events=model_events.txt", "+samples=model_samples.txt",
                                          f"+bursts={len(BURSTS)}", f"+idle={IDLE * 1e9:g}", f"+sleep={SLEEP * 1e9:g}",
                                          f"+pulse={CHARGE_PULSE * 1e9:g}"], folder)
    samples = model_fit.read_samples(folder / "model_samples.txt")
    if sorted(samples) != list(range(len(BURSTS))) or [len(samples[b][1]) for b in sorted(samples)] != [
            10 * count for count in BURSTS]:
        raise BenchError("the model bench did not sample every decision of every burst")
    error = model_fit.reference_error(samples)

    # figures
    figures = dict(parameters)
    figures |= {
        "static_residual_mv": static["static_residual_mv"],
        "settle_residual": settle["settle_residual"],
        "ring_residual": load["ring_residual"],
        "boost_end_block_v": buffer["boost_end_v"],
        "conversions": sum(BURSTS),
        "alive_transistors_us": model_fit.alive_us(transistors),
        "alive_model_us": model_fit.alive_us(model),
        "boost_end_transistors_v": model_fit.boost_end_v(transistors),
        "boost_end_model_v": model_fit.boost_end_v(model),
        "wakeup_transistors_us": wakeup_transistors,
        "wakeup_model_us": wakeup_model,
        "wakeup_error_signed_pct": 100 * (wakeup_model - wakeup_transistors) / wakeup_transistors,
        "wakeup_error_pct": 100 * abs(wakeup_model - wakeup_transistors) / wakeup_transistors,
        "reference_error_signed_lsb": error,
        "reference_error_lsb": abs(error),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    used = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    report(f"{used:.1f} s of CPU time at {environment['corner']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

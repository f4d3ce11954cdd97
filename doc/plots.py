"""Datasheet plots from one sign-off run of the whole circuit."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cdac, measure

CORNERS = ("tt", "slow_cold", "fast_hot")
SIZE = (5.0, 3.2)


def numbers(path):
    """Columns of a wrdata file written without names."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise measure.MeasureError(f"{path}: not a table of equal rows")
    return list(zip(*rows))


def save(figure, axis, xlabel, ylabel, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    path = Path(__file__).resolve().parent / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path.name}")


# wake-up from EN at the three corners
def wake(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = measure.read_table(run / "spec" / "wake" / corner / "wake.txt")
        time, vref, en = table["time"], table["v(vref)"], table["v(en)"]
        start = measure.crossing(time, en, max(en) / 2, "rise")
        axis.plot([(moment - start) * 1e6 for moment in time], vref, label=corner)
    axis.set_xlim(-0.5, 8)
    save(figure, axis, "time after EN (us)", "VREF (V)", "plot_wake.png")


# VREF against temperature at the code trimmed at 27 C
def temperature(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "trim" / f"{corner}_temp_27"
        cold = numbers(folder / "trim_cold.txt")
        hot = numbers(folder / "trim_hot.txt")
        points = sorted(zip(cold[0] + hot[0], cold[1] + hot[1]))
        axis.plot([t for t, _ in points], [v for _, v in points], label=corner)
    save(figure, axis, "temperature (C)", "VREF (V)", "plot_temperature.png")


# VREF against trim code at 27 C
def trim(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "trim" / f"{corner}_temp_27"
        up = numbers(folder / "trim_codes_up.txt")
        down = numbers(folder / "trim_codes_down.txt")
        points = sorted(set(zip(up[0] + down[0], up[1] + down[1])))
        axis.plot([c for c, _ in points], [v for _, v in points], marker="o", markersize=3, label=corner)
    axis.axhline(1.2, color="grey", linewidth=0.8)
    save(figure, axis, "TRIM code", "VREF at 27 C (V)", "plot_trim.png")


# supply rejection against frequency
def psrr(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, gain = numbers(run / "spec" / "psrr" / corner / "psrr.txt")[:2]
        axis.semilogx(frequency, [-value for value in gain], label=corner)
    save(figure, axis, "frequency (Hz)", "PSRR, AVDD to VREF (dB)", "plot_psrr.png")


# VREF at the bit decisions of a burst, against its static value
def burst(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = measure.read_table(run / "spec" / "burst" / corner / "burst.txt")
        time, vref, ready, en = table["time"], table["v(vref)"], table["v(ready)"], table["v(en)"]
        t_ready = measure.crossing(time, ready, max(en) / 2, "rise")
        static = measure.mean_over(time, vref, time[-1] - 2e-6, time[-1])
        moments = [moment for moment in cdac.decision_times() if t_ready < moment < time[-1]]
        errors = [(measure.value_at(time, vref, moment) - static) * 1e3 for moment in moments]
        axis.plot([moment * 1e6 for moment in moments], errors, marker=".", linestyle="none", label=corner)
    axis.axhline(0.5, color="grey", linewidth=0.8)
    axis.axhline(-0.5, color="grey", linewidth=0.8)
    save(figure, axis, "time (us)", "VREF minus static (mV)", "plot_burst.png")


def main(arguments):
    if len(arguments) != 1:
        raise measure.MeasureError("usage: python3 doc/plots.py build/signoff/leywake")
    run = Path(arguments[0])
    for plot in (wake, temperature, trim, psrr, burst):
        plot(run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

"""Datasheet table of electrical characteristics from one sign-off run of the whole circuit."""

import csv
import sys
from pathlib import Path

# row, what it is, how it was simulated
ROWS = [
    ("function", "VREF when READY rises", "extracted"),
    ("wakeup", "Wake-up, EN to VREF within 1 mV of final", "extracted"),
    ("wakeup_mismatch", "Wake-up, 10 mismatch samples at tt", "extracted"),
    ("ready_settled", "VREF after READY, distance from final", "extracted"),
    ("vref_trimmed", "VREF error after trim, 27 C", "extracted"),
    ("vref_trimmed_mismatch", "VREF error after trim, 30 mismatch samples at tt", "extracted"),
    ("vref_untrimmed", "VREF error at the mid code, 27 C", "extracted"),
    ("tc", "Temperature coefficient after trim, -40 to 105 C", "extracted"),
    ("tc_mismatch", "Temperature coefficient after trim, 30 mismatch samples at tt", "extracted"),
    ("vref_at_decisions", "VREF at the bit decisions, from static", "extracted"),
    ("psrr_dc", "DC supply rejection", "extracted"),
    ("psrr_dc_slow_hot", "DC supply rejection at ss, 2.7 V, 105 C", "extracted"),
    ("idd_conversion", "Supply current during conversion, boost off", "extracted"),
    ("idd_off", "Powered-down current, AVDD and the shifters' DVDD, never woken or 0.9 to 1 ms after EN "
     "falls after a wake", "extracted"),
    ("vce_max", "Largest VCE of any npn13G2 in a wake at 3.6 V", "extracted"),
    ("phase_margin_core", "Phase margin, reference loop", "extracted"),
    ("phase_margin_buffer", "Phase margin, buffer loop", "extracted"),
    ("phase_margin_boost", "Phase margin, x held during the boost", "extracted"),
    ("startup", "Start-up, worst case of the start-up bench", "extracted"),
    ("startup_mismatch", "Start-up at 2.7 V, 10 mismatch samples at tt", "extracted"),
    ("operating_points", "Operating points of the loop besides zero", "extracted"),
    ("vref_peak", "VREF peak in the start-up cases", "extracted"),
    ("vref_peak_supply", "VREF peak, AVDD step and second boost", "extracted"),
    ("model_wakeup", "Model wake-up against the transistors", "model"),
    ("model_burst_error", "Model reference error over 1024 conversions", "model"),
]


def read(path):
    """Values of each row, in the run's order, with its unit."""
    if not path.is_file():
        raise SystemExit(f"characteristics: {path}: no such file")
    values, units = {}, {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (KeyError, ValueError):
                raise SystemExit(f"characteristics: {path}: unreadable line {line}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
            units[line["row"]] = line["unit"]
    return values, units


def limits(path):
    """min and max of each row from the locked and the project's limits."""
    import tomllib
    bounds = {}
    for name in (path, path.with_name(path.stem + ".limits.toml")):
        for row in tomllib.loads(name.read_text()).get("spec", []):
            bounds[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return bounds


def number(value):
    return f"{value:.4g}"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 doc/characteristics.py build/signoff/leywake/spec/values.csv signoff/leywake.toml")
    values, units = read(Path(arguments[0]))
    bounds = limits(Path(arguments[1]))
    lines = [
        ".. Written by doc/characteristics.py from the sign-off run's values; do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 10 10 10 14 16",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Source",
    ]
    for row, text, source in ROWS:
        if row not in values:
            raise SystemExit(f"characteristics: the run has no row {row}")
        found = values[row]
        typical = [value for where, value in found if where.startswith("tt")]
        low, high = min(value for _, value in found), max(value for _, value in found)
        least, most, stretch = bounds.get(row, (None, None, False))
        if least is not None and most is not None:
            limit = f"{number(least)} to {number(most)}"
        elif most is not None:
            limit = f"at most {number(most)}"
        elif least is not None:
            limit = f"at least {number(least)}"
        else:
            limit = "reported"
        unit = units[row]
        lines += [
            f"   * - {text}" + (f" ({unit})" if unit else ""),
            f"     - {number(low)}",
            f"     - {number(typical[0]) if len(typical) == 1 else ''}",
            f"     - {number(high)}",
            f"     - {limit}",
            f"     - {source}",
        ]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])

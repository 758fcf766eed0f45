#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py   datasheet tables from a whole sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_cold")
START     = "<!-- tables.py: start -->"
END       = "<!-- tables.py: end -->"

# row, words, limit, source, bench, digits
ROWS = (
    ("s21",                "S21 at 5 GHz, both paths on (dB)",                    "at least 10",   "extracted", "sparam",          2),
    ("s21_flatness",       "S21 flatness, 4.5 to 5.5 GHz (dB)",                   "at most 1.0",   "extracted", "sparam",          2),
    ("s21_peak",           "S21 peak frequency, both paths on, 1 nH VCC feed (GHz)", "4.5 to 5.5",  "extracted", "sparam",          2),
    ("s11",                "S11, 4.5 to 5.5 GHz (dB), stretch",                   "at most -10",   "extracted", "sparam",          1),
    ("p1db",               "output P1dB at 5 GHz (dBm)",                          "at least 5",    "extracted", "p1db",            2),
    ("isolation",          "isolation of the cell-side ports with the biased cells on them, 4.5 to 5.5 GHz (dB)", "at least 10", "extracted", "isolation", 2),
    ("mu_off",             "least mu, 0.1 to 20 GHz, both off",                   "above 1",       "extracted", "sparam",          4),
    ("mu_a",               "least mu, 0.1 to 20 GHz, path A",                     "above 1",       "extracted", "sparam",          4),
    ("mu_b",               "least mu, 0.1 to 20 GHz, path B",                     "above 1",       "extracted", "sparam",          4),
    ("mu_both",            "least mu, 0.1 to 20 GHz, both paths",                 "above 1",       "extracted", "sparam",          4),
    ("mu_active_both",     "least mu, 1 to 20 GHz, both paths",                   "reported",      "extracted", "sparam",          4),
    ("collector_load_5g",  "collector load at 5 GHz, real part (ohm)",            "reported",      "extracted", "sparam",          1),
    ("collector_load_10g", "collector load at 10 GHz, magnitude (ohm)",           "reported",      "extracted", "sparam",          1),
    ("stack_ce_5dbm",      "trough VCE of the CE device at 5 dBm output (V)",     "at least 0.30", "extracted", "p1db",            3),
    ("stack_cb_5dbm",      "trough VCE of the CB device at 5 dBm output (V)",     "at least 0.35", "extracted", "p1db",            3),
    ("collector_hd2_5dbm", "second harmonic at the collector, 5 dBm out (dBc)",   "reported",      "extracted", "p1db",            1),
    ("det_slope_a",        "detector slope, -12 to -2 dBm, path A (mV/dB)",       "at least 10",   "extracted", "detector",        2),
    ("det_slope_b",        "detector slope, -12 to -2 dBm, path B (mV/dB)",       "at least 10",   "extracted", "detector",        2),
    ("det_slope_both",     "detector slope, -12 to -2 dBm, both paths (mV/dB)",   "at least 10",   "extracted", "detector",        2),
    ("det_step_both",      "least 2 dB step of DET, both paths (mV)",             "reported",      "extracted", "detector",        1),
    ("det_load_drop",      "quiescent drop on the rectifier's load (V)",          "reported",      "extracted", "detector",        3),
    ("det_offset",         "DET with both paths off, untrimmed (V)",              "reported",      "extracted", "dcpower",         3),
    ("dc_power",           "VCC power, both paths on, no RF (mW)",                "at most 60",    "extracted", "dcpower",         2),
    ("function",           "gain of the whole IP, -20 dBm tone (dB)",             "at least 10",   "extracted", "top",             2),
    ("testmode",           "test-mode readings out of order",                     "at most 0",     "extracted", "testmode",        0),
    ("model_agreement",    "model gain against transistor S21 at 5 GHz (dB)",     "at most 0.5",   "model",     "model",           3),
    ("hd2",                "HD2 at 0 dBm output (dBc), stretch",                  "at most -30",   "model",     "model",           1),
    ("bias_loop_pm",       "beta-helper loop phase margin (deg)",                 "at least 45",   "extracted", "bias_loop",       1),
    ("ref_pm",             "bias_ref loops, least phase margin (deg)",            "at least 45",   "extracted", "ref_loops",       1),
    ("ref_gm_loop_gain",   "bias_ref constant-gm loop, largest loop gain (dB)",   "at most -6",    "extracted", "ref_loops",       2),
    ("cells_in_window",    "cells inside 11.5 to 16.5 mA, both on",               "at least 2",    "extracted", "dcpower",         0),
    ("startup",            "start-up settling after a 1 us supply ramp (us)",     "at most 2",     "extracted", "startup",         2),
    ("enable_settling",    "enable settling, cells 2 % and DET 3 mV (ns)",        "at most 240",   "extracted", "enable_settling", 0),
    ("antiphase_decay",    "antiphase swing 6.5 ns after the kick, share",        "at most 0.5",   "extracted", "antiphase",       3),
    ("vcc_band_impedance", "on-chip VCC impedance, 4.5 to 11 GHz (ohm)",          "at most 2",     "extracted", "supply",          2),
    ("vcc_peak_impedance", "on-chip VCC impedance peak, 0.1 to 20 GHz (ohm)",     "at most 10",    "extracted", "supply",          2),
    ("vc_peak_a",          "CB peak collector voltage at 1.6 V, cell A (V)",      "reported",      "extracted", "p1db",            2),
    ("vc_peak_b",          "CB peak collector voltage at 1.6 V, cell B (V)",      "reported",      "extracted", "p1db",            2),
    ("rugged_vce_cb_a",    "CB peak VCE at the rugged drive, 1.6 V, cell A (V)",  "at most 3.4",   "extracted", "rugged",          2),
    ("rugged_vce_cb_b",    "CB peak VCE at the rugged drive, 1.6 V, cell B (V)",  "at most 3.4",   "extracted", "rugged",          2),
    ("rugged_veb_rev",     "rectifier reverse VEB at the rugged drive, 1.6 V (V)", "at most 0.8",  "extracted", "rugged",          2),
)

# mismatch row, words, digits
SPREADS = (
    ("s21_mismatch",             "S21 at 5 GHz (dB)",                    2),
    ("dc_power_mismatch",        "VCC power, both on (mW)",              1),
    ("det_offset_mismatch",      "DET offset (V)",                       3),
    ("isolation_mismatch",       "isolation (dB)",                       2),
    ("antiphase_decay_mismatch", "antiphase swing share",                3),
    ("cell_imbalance_mismatch",  "cell A less cell B current (%)",       1),
)

# one-corner rows of the logic and its flow
LOGIC = (
    ("logic_bench",     "failed checks of the self-checking bench",  "at most 0", "RTL, Icarus",       0),
    ("logic_reset",     "outputs unknown after reset",               "at most 0", "RTL, Icarus",       0),
    ("flow_drc",        "routing violations",                        "at most 0", "routed netlist",    0),
    ("flow_setup_slow", "setup slack, slow corner (ns)",             "at least 0", "routed netlist",   3),
    ("flow_hold_slow",  "hold slack, slow corner (ns)",              "at least 0", "routed netlist",   3),
    ("flow_setup_fast", "setup slack, fast corner (ns)",             "at least 0", "routed netlist",   3),
    ("flow_hold_fast",  "hold slack, fast corner (ns)",              "at least 0", "routed netlist",   3),
)


class TableError(Exception):
    pass


def read_values(path):
    """Values by row and corner from a run's spec/values.csv."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            if not line["value"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            where = line["where"].split()[0] if " vdd=" in line["where"] else line["where"]
            values.setdefault(line["row"], {})[where] = value
    return values


def number(value, digits):
    return f"{value:.{digits}f}"


def corner_table(values, commit):
    lines = [f"The table below gives every row at the four corners from the whole sign-off run at commit {commit}. "
             "Extracted means the drawn core and supply_bypass as extracted, with capacitance, and bias_ref, "
             "the detector, input_match and the inductor models as schematics.",
             "",
             "| row | limit | tt | ss_cold | ss_hot | ff_cold | from | bench |",
             "|---|---|---|---|---|---|---|---|"]
    for row, words, limit, source, bench, digits in ROWS:
        found = values.get(row)
        if not found:
            raise TableError(f"row {row} has no value in the run")
        cells = [number(found[corner], digits) if corner in found else "" for corner in CORNERS]
        if not any(cells):
            raise TableError(f"row {row} has no value at the four corners")
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + f" | {source} | {bench} |")
    return lines


def spread_table(values):
    lines = ["The eight fixed-seed mismatch samples at tt span the ranges below.",
             "",
             "| figure | least | largest |",
             "|---|---|---|"]
    for row, words, digits in SPREADS:
        found = values.get(row)
        if not found:
            raise TableError(f"row {row} has no value in the run")
        samples = [value for where, value in found.items() if "sample" in where]
        if len(samples) < 2:
            raise TableError(f"row {row} holds {len(samples)} samples")
        lines.append(f"| {words} | {number(min(samples), digits)} | {number(max(samples), digits)} |")
    return lines


def logic_table(values):
    lines = ["The logic rows run once, without transistor corners.",
             "",
             "| row | limit | value | from |",
             "|---|---|---|---|"]
    for row, words, limit, source, digits in LOGIC:
        found = values.get(row)
        if not found:
            raise TableError(f"row {row} has no value in the run")
        value = next(iter(found.values()))
        lines.append(f"| {words} | {limit} | {number(value, digits)} | {source} |")
    return lines


def tables(values, commit):
    return "\n".join(corner_table(values, commit) + [""] + spread_table(values) + [""]
                     + logic_table(values)) + "\n"


def splice(text, block):
    pattern = re.compile(re.escape(START) + r"\n.*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError("the datasheet holds no single pair of table markers")
    return pattern.sub(lambda _: f"{START}\n{block}{END}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="type the datasheet tables from a sign-off run")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "pa_driver")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    args = parser.parse_args(argv)
    try:
        values = read_values(args.run / "spec" / "values.csv")
        text = splice(args.datasheet.read_text(), tables(values, args.commit))
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    print(f"wrote the tables of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Crossings table

import csv
import sys

# Table columns: heading, row name in the configuration, format
COLUMNS = [
    ("Code", "trim_code", "{:.0f}"),
    ("VREF trimmed (mV)", "trim_vref", "{:.2f}"),
    ("VREF code 16 (mV)", "untrimmed_vref", "{:.2f}"),
    ("Box TC (ppm/C)", "tc_box", "{:.1f}"),
    ("Alpha", "curv_strength", "{:.3f}"),
    ("Line (mV/V)", "line_regulation", "{:.3f}"),
    ("Wake (us)", "wake_settle", "{:.2f}"),
    ("Wake overshoot (mV)", "wake_overshoot", "{:.1f}"),
    ("Re-enable (us)", "reenable_settle", "{:.2f}"),
    ("Re-enable overshoot (mV)", "reenable_overshoot", "{:.1f}"),
    ("Brown-out, 1 us back (us)", "brownout_settle", "{:.2f}"),
    ("Brown-out overshoot, 1 us back (mV)", "brownout_overshoot", "{:.1f}"),
    ("Brown-out, 10 us back (us)", "brownout_slow_settle", "{:.2f}"),
    ("Brown-out overshoot, 10 us back (mV)", "brownout_slow_overshoot", "{:.1f}"),
    ("Sampling dip (mV)", "sampling_dip", "{:.1f}"),
    ("Sampling recovery to 1 mV (us)", "sampling_recovery", "{:.2f}"),
    ("Ramp VREF (mV)", "ramp_vref", "{:.2f}"),
    ("Start-up (nA)", "ramp_startup", "{:.1e}"),
    ("Ramp VREF, VDDD late (mV)", "ramp_late_vref", "{:.2f}"),
    ("Start-up, VDDD late (nA)", "ramp_late_startup", "{:.1e}"),
    ("IQ (uA)", "iq", "{:.2f}"),
    ("IPD (nA)", "ipd", "{:.2f}"),
    ("IPD, VDDD lost (nA)", "ipd_vddd_lost", "{:.2f}"),
    ("Loop crossover (kHz)", "ugf_reference_loop", "{:.0f}"),
    ("PM reference (deg)", "pm_reference_loop", "{:.1f}"),
    ("PM X (deg)", "pm_x_loop", "{:.1f}"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: table.py VALUES_CSV CROSSING,CROSSING,...")
    path, crossings = sys.argv[1], sys.argv[2].split(",")
    print(f"reading {path}", file=sys.stderr, flush=True)

    # collect the values by row and crossing
    values = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            values[(record["row"], record["where"])] = float(record["value"])

    # print one line per crossing, and fail on a missing figure
    missing = []
    print("| Crossing | " + " | ".join(heading for heading, _, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for crossing in crossings:
        cells = []
        for _, row, form in COLUMNS:
            value = values.get((row, crossing))
            if value is None:
                missing.append(f"{row} at {crossing}")
                cells.append("missing")
            else:
                cells.append(form.format(value))
        print(f"| {crossing} | " + " | ".join(cells) + " |")
    if missing:
        print("no figure for: " + ", ".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

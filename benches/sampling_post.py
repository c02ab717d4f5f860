#!/usr/bin/env python3
# Sampling recovery from the sampling deck's waveform

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref.sampling import read_columns, recovery, rising_edge  # noqa: E402

# the sampling gate rises from 30 us on
EDGE_AFTER = 29e-6

# Take the edge where the gate has risen by a tenth of VDD. The switch
# conducts once its gate passes V(VREF) plus a threshold, near a third of
# VDD, so VREF already falls at the gate's half-way point.
EDGE_FRACTION = 0.1


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "sampling.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {path}", flush=True)
    times, (vref, gate) = read_columns(path, 2)

    # time the switch's edge
    edge = rising_edge(times, gate, EDGE_FRACTION * vdd, after=EDGE_AFTER)
    print(f"sampling switch edge at {edge * 1e6:.4f} us", flush=True)

    figures = recovery(times, vref, edge)
    print(f"before_mv = {figures['before'] * 1e3:.4f}")
    print(f"dip_mv = {figures['dip'] * 1e3:.4f}")
    print(f"recover_1mv_us = {figures['recovery_1mv'] * 1e6:.4f}")
    print(f"recover_100uv_us = {figures['recovery_100uv'] * 1e6:.4f}")
    print(f"final_mv = {figures['final'] * 1e3:.4f}")


if __name__ == "__main__":
    main()

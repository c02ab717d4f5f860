#!/usr/bin/env python3
# Wake-up settling from the wake and re-enable decks' waveforms

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref.ngspice import read_table  # noqa: E402
from ludref.settling import overshoot, peak_value, settling_time  # noqa: E402

BAND = 1e-3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveform", nargs="?", default="wake.txt")
    parser.add_argument("--edge-us", type=float, default=20.0, help="time of the EN edge that starts the wake-up")
    args = parser.parse_args()

    # read the waveform
    path = os.path.join(os.environ["SIGNOFF_DIR"], args.waveform)
    print(f"reading {path}", flush=True)
    times, values = read_table(path)
    edge = args.edge_us * 1e-6

    # settle and peak against the last sample
    final = values[-1]
    settle = settling_time(times, values, edge, BAND)
    print(f"final_mv = {final * 1e3:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"peak_mv = {peak_value(times, values, edge) * 1e3:.4f}")
    print(f"overshoot_mv = {overshoot(times, values, edge, final) * 1e3:.4f}")


if __name__ == "__main__":
    main()

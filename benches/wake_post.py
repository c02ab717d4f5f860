#!/usr/bin/env python3
# Wake-up settling from the wake deck's waveform

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref.ngspice import read_table  # noqa: E402
from ludref.settling import peak_value, settling_time  # noqa: E402

EN_EDGE = 20e-6
BAND = 1e-3


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt")
    print(f"reading {path}", flush=True)
    times, values = read_table(path)
    settle = settling_time(times, values, EN_EDGE, BAND)
    peak = peak_value(times, values, EN_EDGE)
    print(f"final_mv = {values[-1] * 1e3:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"peak_mv = {peak * 1e3:.4f}")


if __name__ == "__main__":
    main()

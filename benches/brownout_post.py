#!/usr/bin/env python3
# Brown-out recovery from the brown-out decks' waveforms

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref.ngspice import read_table  # noqa: E402
from ludref.settling import overshoot, settling_time, supply_dip, value_at  # noqa: E402

BAND = 1e-3


def main():
    workdir = os.environ["SIGNOFF_DIR"]

    # read both waveforms
    print(f"reading the waveforms in {workdir}", flush=True)
    times, vref = read_table(os.path.join(workdir, "brownout_vref.txt"))
    supply_times, vdd = read_table(os.path.join(workdir, "brownout_vdd.txt"))
    if supply_times != times:
        sys.exit("brownout_post: the VREF and VDD waveforms have different time points")

    # find the brown-out
    fall, back = supply_dip(times, vdd)
    print(f"VDD leaves {vdd[-1]:.3f} V at {fall * 1e6:.3f} us and is back at {back * 1e6:.3f} us", flush=True)

    # VREF before the brown-out and its peak after the return
    before = value_at(times, vref, fall)
    print(f"overshoot_mv = {overshoot(times, vref, back, before) * 1e3:.4f}")

    # settle against the value before the brown-out, never against the end
    # A reference that has not come back prints recovered = 0 and no
    # settling time, so its rows fail and the stuck state can't read as settled.
    if abs(vref[-1] - before) > BAND:
        print(f"brownout_post: VREF ends at {vref[-1] * 1e3:.3f} mV, {abs(vref[-1] - before) * 1e3:.3f} mV "
              f"from its {before * 1e3:.3f} mV before the brown-out, so the reference has not recovered "
              f"{(times[-1] - back) * 1e6:.1f} us after VDD returned", file=sys.stderr, flush=True)
        print("recovered = 0")
        return
    print("recovered = 1")
    print(f"settle_us = {settling_time(times, vref, back, BAND, final=before) * 1e6:.4f}")

if __name__ == "__main__":
    main()

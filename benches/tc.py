#!/usr/bin/env python3
# Temperature-coefficient bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref import boxtc, topdeck  # noqa: E402

TARGET = 0.5
# The project's reltol of 1e-4 allows 50 uV of error at 0.5 V, which put a
# false step into the 5 C table near 55 C. Only the sweeps are tightened,
# because the trim transient took twice as long at 1e-6 for the same codes.
SWEEP_OPTIONS = "reltol=1e-6"


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = os.path.join(workdir, "tc.sp")

    # trim at 27 C and 3.3 V from code 16
    print(f"tc at corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V", flush=True)
    session, code, _ = topdeck.trim_from_nominal(deck, "* Ludref temperature sweep", workdir, TARGET)
    print(f"trimmed to code {code}", flush=True)

    # sweep -40 to 125 C at the corner's supply
    temperatures, voltages = topdeck.temperature_table(session, code, vdd, workdir, SWEEP_OPTIONS)
    session.close()
    table = dict(zip(temperatures, voltages))
    for temperature in temperatures:
        print(f"{temperature:6.1f} C: VREF {table[temperature] * 1e3:.3f} mV")

    print(f"code = {code}")
    print(f"box_ppm = {boxtc.box_tc_ppm(temperatures, [table[t] for t in temperatures]):.3f}")


if __name__ == "__main__":
    main()

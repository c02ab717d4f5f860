#!/usr/bin/env python3
# Temperature-coefficient bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref import boxtc, topdeck, trimsearch  # noqa: E402
from ludref.ngspice import Session, read_table  # noqa: E402

TARGET = 0.5


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = os.path.join(workdir, "tc.sp")

    # trim at 27 C and 3.3 V
    print(f"tc at corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V", flush=True)
    topdeck.write(deck, "* Ludref temperature sweep")
    session = Session(deck, workdir)
    codes, voltages = topdeck.trim_table(session)
    code = trimsearch.choose_code(codes, voltages, TARGET)
    print(f"trimmed to code {code}", flush=True)

    # sweep -40 to 125 C at the corner's supply, outwards from 25 C
    # A DC sweep that follows a transient starts from a corrupted state in
    # ngspice 45, so each sweep begins with a reset (the sample keeps its
    # mismatch) and the code and supply are set again.
    for sweep, name in (("25 125 5", "tc_hot.txt"), ("25 -40 -5", "tc_cold.txt")):
        session.command("reset")
        topdeck.set_code(session, code)
        session.command(f"alter vdd dc = {vdd}")
        session.command(f"dc temp {sweep}")
        session.command(f"wrdata {name} v(vref)")
    session.close()
    hot = read_table(os.path.join(workdir, "tc_hot.txt"))
    cold = read_table(os.path.join(workdir, "tc_cold.txt"))
    table = dict(zip(cold[0] + hot[0], cold[1] + hot[1]))
    temperatures = sorted(table)
    if len(temperatures) != 34:
        raise RuntimeError(f"expected 34 temperatures, got {len(temperatures)}")
    for temperature in temperatures:
        print(f"{temperature:6.1f} C: VREF {table[temperature] * 1e3:.3f} mV")

    print(f"code = {code}")
    print(f"box_ppm = {boxtc.box_tc_ppm(temperatures, [table[t] for t in temperatures]):.3f}")


if __name__ == "__main__":
    main()

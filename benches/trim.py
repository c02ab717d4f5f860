#!/usr/bin/env python3
# Trim bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref import topdeck, trimsearch  # noqa: E402
from ludref.ngspice import Session  # noqa: E402

TARGET = 0.5


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(workdir, "trim.sp")

    # search near code 16 in a mismatch sample, whose rows need only the
    # trimmed and the untrimmed VREF
    print(f"trim search at corner {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    if os.environ.get("SIGNOFF_SEED"):
        session, code, measured = topdeck.trim_from_nominal(deck, "* Ludref trim search", workdir, TARGET)
        session.close()
        print(f"code = {code}")
        print(f"vref_mv = {measured[code] * 1e3:.4f}")
        print(f"vref_untrimmed_mv = {measured[trimsearch.NOMINAL_CODE] * 1e3:.4f}")
        return

    # sweep every code in one ngspice run at a corner
    topdeck.write(deck, "* Ludref trim search")
    session = Session(deck, workdir)
    codes, voltages = topdeck.trim_table(session)
    session.close()

    # choose the code and report
    code = trimsearch.choose_code(codes, voltages, TARGET)
    step, span = trimsearch.step_and_range(codes, voltages)
    print(f"code = {code}")
    print(f"vref_mv = {voltages[code] * 1e3:.4f}")
    print(f"vref_untrimmed_mv = {voltages[trimsearch.NOMINAL_CODE] * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"range_pct = {span:.4f}")


if __name__ == "__main__":
    main()

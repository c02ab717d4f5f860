#!/usr/bin/env python3
# Trim bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ludref import topdeck, trimsearch  # noqa: E402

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

    # search as in a sample, then add the end codes for the step and range
    # A table of all 32 codes took about 285 s a corner, and the mean step
    # needs only the two ends.
    session, code, measured = topdeck.trim_from_nominal(deck, "* Ludref trim search", workdir, TARGET)
    ends = [end for end in (0, trimsearch.CODES - 1) if end not in measured]
    if ends:
        topdeck.write(deck, "* Ludref trim ends", ends)
        session.command(f"source {deck}")
        measured.update(zip(*topdeck.trim_table(session, ends)))
    session.close()

    # report
    step, span = trimsearch.end_step_and_range(list(measured), list(measured.values()))
    print(f"code = {code}")
    print(f"vref_mv = {measured[code] * 1e3:.4f}")
    print(f"vref_untrimmed_mv = {measured[trimsearch.NOMINAL_CODE] * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"range_pct = {span:.4f}")


if __name__ == "__main__":
    main()

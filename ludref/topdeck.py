"""Whole-reference netlist for the command benches."""

import os

from ludref import trimsearch
from ludref.ngspice import Session, read_table


# Trim table timing
# A 2.5 mV code step through about 170 kOhm and 2.5 pF settles to 10 uV in
# 2 us at slow_cold, so each code is held that long and sampled at its end.
HOLD = 2e-6
EDGE = 2e-9
STEP = 50e-9
SETTLE_GUARD = 5e-9


def code_bit(bit, level):
    """Return a source expression for one bit of the code on node code, at level when set."""
    return (f"{level} * (floor((v(code) + 0.25) / {2 ** bit})"
            f" - 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)}))")


def write(path, title, codes=None, options=None):
    """Write a deck of the whole reference with EN high.

    The trim pins start at the first of codes (every code by default) and
    step through the rest in a transient. options, such as "reltol=1e-6",
    go on an .option line after the header and so replace its values.
    """
    codes = list(range(trimsearch.CODES)) if codes is None else [int(code) for code in codes]
    if not codes or any(not 0 <= code < trimsearch.CODES for code in codes):
        raise ValueError(f"trim codes {codes} must lie from 0 to {trimsearch.CODES - 1}")
    root = os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    for name in (header, netlist):
        if not os.path.isfile(name):
            raise RuntimeError(f"{name} does not exist")

    lines = [
        title,
        f".include {header}",
        *([f".option {options}"] if options else []),
        f".include {netlist}",
        f".include {os.path.join(root, 'ip', 'ludref.spice')}",
        "* running-state guesses, shared with the deck benches; the simulator",
        "* options come with the header",
        f".include {os.path.join(root, 'benches', 'nodeset.spice')}",
        "",
        "* supplies and pins, EN and T through 1 kOhm",
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vddd}",
        "VEN en_drive 0 {vddd}",
        "REN en_drive en 1k",
    ]
    # one source sets the code: its DC value holds a code, its PWL steps
    # through the list in a transient with 2 ns edges
    steps = " ".join(
        f"{index * HOLD:.9g} {codes[max(index - 1, 0)]} {index * HOLD + EDGE:.9g} {code}"
        for index, code in enumerate(codes)
    )
    lines += [f"VCODE code 0 DC {codes[0]} PWL({steps})"]
    for bit in range(5):
        lines += [
            f"BT{bit} t{bit}_drive 0 V = {code_bit(bit, '{vddd}')}",
            f"RT{bit} t{bit}_drive t{bit} 1k",
        ]
    lines += [
        "XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref",
        "",
        "* sampling input of the converter",
        "XLOAD vref 0 cap_cmim w=36.45u l=36.45u",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def set_code(session, code):
    """Hold the trim pins at one code."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    session.command(f"alter vcode dc = {code}")


def trim_table(session, codes=None):
    """Return VREF at 27 C and 3.3 V for each code of the deck, from one transient.

    A DC sweep of the code would flip the trim shifters' latches inside
    Newton iterations, which costs a gmin-stepping run at every code.
    codes must be the list that the deck was written with.
    """
    codes = list(range(trimsearch.CODES)) if codes is None else [int(code) for code in codes]
    session.command("option temp = 27")
    session.command("alter vdd dc = 3.3")
    session.command(f"tran {STEP:.9g} {len(codes) * HOLD:.9g}")
    voltages = []
    for index, code in enumerate(codes):
        sample = (index + 1) * HOLD - SETTLE_GUARD
        voltages.append(measure_at(session, sample))
        print(f"code {code:2d}: VREF {voltages[-1] * 1e3:.3f} mV", flush=True)
    return codes, voltages


def search_code(session, path, title, target, guess, measured=None, options=None):
    """Find the code whose VREF at 27 C and 3.3 V lies nearest target.

    The guess and its neighbours are run on the transistors, and the window
    moves on until the nearest code has both neighbours measured, which
    gives the code that a table of all 32 would give, because VREF rises
    with the code. Each window is a new deck at path, made current.
    """
    measured = dict(measured or {})
    code = guess
    while True:
        window = [candidate for candidate in (code - 1, code, code + 1)
                  if 0 <= candidate < trimsearch.CODES and candidate not in measured]
        if window:
            write(path, title, window, options)
            session.command(f"source {path}")
            measured.update(zip(*trim_table(session, window)))
        best = trimsearch.choose_code(list(measured), list(measured.values()), target)
        if all(neighbour in measured or not 0 <= neighbour < trimsearch.CODES for neighbour in (best - 1, best + 1)):
            return best, measured
        code = best


def trim_from_nominal(path, title, workdir, target):
    """Start a session at code 16 and search from the code that it suggests.

    Returns the session, the code nearest target and every VREF measured.
    Only a few codes are run, in place of all 32, because each code costs
    about 10 s of transient on the extracted core.
    """
    nominal_code = trimsearch.NOMINAL_CODE
    write(path, title, [nominal_code])
    session = Session(path, workdir)
    _, (nominal,) = trim_table(session, [nominal_code])
    guess = trimsearch.guess_code(nominal, target)
    code, measured = search_code(session, path, title, target, guess, {nominal_code: nominal})
    return session, code, measured


def measure_at(session, time):
    """Return VREF at one time of the last transient."""
    return session.figure(f"meas tran ludref_sample find v(vref) at={time:.9g}", "ludref_sample")


def temperature_table(session, code, vdd, workdir, options=None):
    """Return VREF from -40 to 125 C in 5 C steps at one code and supply.

    A DC sweep that follows a transient starts from a corrupted state in
    ngspice 45, so each sweep begins with a reset (the sample keeps its
    mismatch) and the code and supply are set again. Both sweeps start at
    25 C and run outwards. options, when given, are set for the sweeps alone.
    """
    for sweep, name in (("25 125 5", "tc_hot.txt"), ("25 -40 -5", "tc_cold.txt")):
        session.command("reset")
        set_code(session, code)
        session.command(f"alter vdd dc = {vdd}")
        if options:
            session.command(f"option {options}")
        session.command(f"dc temp {sweep}")
        session.command(f"wrdata {name} v(vref)")
    hot = read_table(os.path.join(workdir, "tc_hot.txt"))
    cold = read_table(os.path.join(workdir, "tc_cold.txt"))
    table = dict(zip(cold[0] + hot[0], cold[1] + hot[1]))
    temperatures = sorted(table)
    if len(temperatures) != 34:
        raise RuntimeError(f"expected 34 temperatures, got {len(temperatures)}")
    return temperatures, [table[temperature] for temperature in temperatures]

"""Whole-reference netlist for the command benches."""

import os


# Trim table timing
# A 2.5 mV code step through about 170 kOhm and 2.5 pF settles to 10 uV in
# 2 us at slow_cold, so each code is held that long and sampled at its end.
HOLD = 2e-6
EDGE = 2e-9
STEP = 50e-9
SETTLE_GUARD = 5e-9


def write(path, title):
    """Write a deck of the whole reference with EN high and the trim pins at 0."""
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
    # through all 32 in a transient with 2 ns edges
    steps = " ".join(
        f"{code * HOLD:.9g} {max(code - 1, 0)} {code * HOLD + EDGE:.9g} {code}" for code in range(32)
    )
    lines += [f"VCODE code 0 DC 0 PWL({steps})"]
    for bit in range(5):
        lines += [
            f"BT{bit} t{bit}_drive 0 V = {{vddd}} * (floor((v(code) + 0.25) / {2 ** bit})"
            f" - 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)}))",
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


def trim_table(session):
    """Return VREF at 27 C and 3.3 V for every code, from one transient.

    A DC sweep of the code would flip the trim shifters' latches inside
    Newton iterations, which costs a gmin-stepping run at every code.
    """
    session.command("option temp = 27")
    session.command("alter vdd dc = 3.3")
    session.command(f"tran {STEP:.9g} {32 * HOLD:.9g}")
    codes, voltages = list(range(32)), []
    for code in codes:
        sample = (code + 1) * HOLD - SETTLE_GUARD
        voltages.append(measure_at(session, sample))
        print(f"code {code:2d}: VREF {voltages[-1] * 1e3:.3f} mV", flush=True)
    return codes, voltages


def measure_at(session, time):
    """Return VREF at one time of the last transient."""
    return session.figure(f"meas tran ludref_sample find v(vref) at={time:.9g}", "ludref_sample")

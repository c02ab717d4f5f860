# Curvature bench constants

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "ip" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rc_share_uses_the_drawn_counts():
    # the bench takes I_RC from V(Y1) / V(VREF) with the tap and RC counts typed in
    deck = (ROOT / "benches" / "curv.sp").read_text()
    found = re.findall(r"let irc = (\d+) / (\d+) \* v\(xdut\.y1\) / v\(vref\)", deck)
    assert len(found) == 1, "benches/curv.sp must compute irc once from the tap and RC counts"
    tap, rc = (int(value) for value in found[0])
    assert rc == generator("ludref_core").RC_UNITS
    assert tap == generator("ludref_trim").TAP_BASE + 16


def test_q1_feeds_match_the_top_level():
    # the probed copy of the top must wire the blocks as ip/ludref.spice does
    top = (ROOT / "ip" / "ludref.spice").read_text()
    deck = (ROOT / "benches" / "curv.sp").read_text()

    def instances(text):
        return {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}

    assert {name: cell for name, cell in instances(deck).items() if name != "XDUT" and name != "XLOAD"} == \
        instances(top.split(".subckt ludref ")[1])


def test_iout_share_uses_the_mirror_units():
    # I is IOUT over the mirror's IOUT units, and the string's pairs undo them in VREF
    mirror = (ROOT / "ip" / "ludref_mirror.spice").read_text()
    units = len(re.findall(r"^XMOA_\d+ ", mirror, re.MULTILINE))
    deck = (ROOT / "benches" / "curv.sp").read_text()
    irc = re.findall(r"^let irc = .* \* v\.xdut\.vao#branch / (\d+)$", deck, re.MULTILINE)
    kc = re.findall(r"^let kc = v\.xdut\.vac#branch / \(v\.xdut\.vao#branch / (\d+)\)$", deck, re.MULTILINE)
    assert units == 2
    assert [int(value) for value in irc] == [units]
    assert [int(value) for value in kc] == [units]
    assert generator("ludref_trim").PARALLEL == units

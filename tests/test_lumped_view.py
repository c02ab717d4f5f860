import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lumped_view.py"
CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def run(netlist, output, ext=None, schematic=None):
    command = [sys.executable, str(SCRIPT), str(CASES / netlist), str(output)]
    if ext:
        command += ["--ext", str(CASES / ext)]
    if schematic:
        command += ["--schematic", str(CASES / schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def read_view(path):
    """Capacitance between each pair of nets in fF, and every other element line."""
    capacitance = defaultdict(float)
    others = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Cc":
            pair = frozenset(fields[1:3])
            assert pair not in capacitance, f"a second capacitor between {sorted(pair)}"
            capacitance[pair] = float(fields[3]) / FEMTO
        else:
            others.append(fields)
    return capacitance, others


def assert_capacitance(capacitance, expected):
    found = {tuple(sorted(pair)): value for pair, value in capacitance.items()}
    wanted = {tuple(sorted(pair)): value for pair, value in expected.items()}
    assert found.keys() == wanted.keys()
    for pair, value in wanted.items():
        assert found[pair] == pytest.approx(value, rel=1e-6), pair


def test_one_body_moves_to_its_terminals(tmp_path):
    output = tmp_path / "one_body.spice"
    result = run("lumped_one_body.spice", output)
    assert result.returncode == 0

    # body1-VSS 4 fF, W-body1 2 fF and body1-A 1 fF split half and half over A
    # and B, and the half of body1-A that lands on A itself is dropped
    capacitance, others = read_view(output)
    assert_capacitance(capacitance, {
        ("A", "VSS"): 2.0,
        ("B", "VSS"): 2.0,
        ("A", "W"): 1.5,
        ("B", "W"): 1.0,
        ("A", "B"): 0.5,
    })
    assert ["XR1", "A", "B", "VSS", "rppd", "w=1u", "l=2.6u"] in others
    assert not any("body1" in fields for fields in others)
    assert not any(fields[0] == "Rtie" for fields in others)

    summary = result.stdout.strip().splitlines()[-1]
    assert "1 body nets removed" in summary
    assert "3 capacitors moved" in summary
    assert "7.500 fF before, 7.500 fF after" in summary
    assert "7.000 fF written, 0.500 fF in 1 self-loops dropped" in summary


def test_shared_body_splits_over_every_terminal(tmp_path):
    output = tmp_path / "shared_body.spice"
    result = run("lumped_shared_body.spice", output)
    assert result.returncode == 0
    assert "body shared is shared by 2 units (A-M, M-B), so" in result.stdout
    assert "split over 4 terminals" in result.stdout

    # The shared body's terminals are A, M, M and B, so M takes two quarters.
    # The 2 fF between the bodies goes in eighths to the 4 x 2 terminal pairs.
    capacitance, others = read_view(output)
    assert_capacitance(capacitance, {
        ("A", "VSS"): 2.0,
        ("M", "VSS"): 4.0,
        ("B", "VSS"): 2.0,
        ("A", "M"): 2.0,
        ("A", "B"): 1.0,
        ("A", "C"): 0.25,
        ("A", "D"): 0.25,
        ("M", "C"): 0.5,
        ("M", "D"): 0.5,
        ("B", "C"): 0.25,
        ("B", "D"): 0.25,
        ("C", "VSS"): 3.0,
        ("D", "VSS"): 3.0,
    })
    assert [fields[3] for fields in others] == ["VSS", "VSS", "VSS"]

    summary = result.stdout.strip().splitlines()[-1]
    assert "2 body nets removed" in summary
    assert "20.000 fF before, 20.000 fF after" in summary
    assert "1.000 fF in 1 self-loops dropped" in summary


def test_magic_records_name_the_bodies(tmp_path):
    # As signoff writes it: bn on VSS, each body a floating net with a float
    # tie, named only in Magic's .ext, and the ports under their own names
    output = tmp_path / "magic.spice"
    result = run("lumped_magic.spice", output, "lumped_magic.ext")
    assert result.returncode == 0

    # X0 (Y to net_1_0), X1 (net_1_0 to VSS), the dummy X2 and the wide X3 (X to VSS)
    capacitance, others = read_view(output)
    assert_capacitance(capacitance, {
        ("Y", "VSS"): 7.0,
        ("net_1_0", "VSS"): 6.0,
        ("X", "Y"): 5.0,
        ("X", "net_1_0"): 1.0,
        ("Y", "net_1_0"): 1.5,
    })
    assert not any(fields[0].startswith("Rfloat") for fields in others)
    assert not any(name.startswith("net_") and name != "net_1_0" for fields in others for name in fields)

    summary = result.stdout.strip().splitlines()[-1]
    assert "4 body nets removed" in summary
    assert "6 capacitors moved" in summary
    assert "4 float ties dropped" in summary
    assert "25.500 fF before, 25.500 fF after" in summary
    assert "5.000 fF in 4 self-loops dropped" in summary
    assert "0 floating nets left" in summary


@pytest.mark.parametrize(
    "netlist, ext, message",
    [
        ("lumped_empty.spice", None, "the file is empty"),
        ("lumped_missing.spice", None, "no such file"),
        ("lumped_no_subckt.spice", None, "no .subckt"),
        ("lumped_garbled.spice", None, "needs three nodes"),
        ("lumped_bad_value.spice", None, "cannot read the value of C1"),
        ("lumped_body_on_mos.spice", None, "body net body1 also reaches XM1"),
        ("lumped_body_on_resistor.spice", None, "body net body1 also reaches XR2"),
        ("lumped_body_tied_low.spice", None, "body net body1 also reaches Rleak"),
        ("lumped_magic.spice", "lumped_magic_stale.ext", "body node a_900_200# has no net"),
        ("lumped_two_ports.spice", "lumped_two_ports.ext", "cannot tell which net"),
    ],
)
def test_refuses(tmp_path, netlist, ext, message):
    output = tmp_path / "view.spice"
    output.write_text("* an older view\n")
    result = run(netlist, output, ext)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_shorted_dummies_are_dropped_and_switches_carried(tmp_path):
    # the dummies go, the units stay, and the unit npn gets the schematic's selft=0
    output = tmp_path / "view.spice"
    result = run("lumped_dummies.spice", output, schematic="lumped_dummies_schematic.spice")
    assert result.returncode == 0
    assert "2 shorted dummies dropped" in result.stdout
    capacitance, others = read_view(output)
    names = {fields[0].upper(): fields for fields in others if fields[0][0] in "Xx"}
    assert set(names) == {"XR1", "XQ1"}
    assert [field.lower() for field in names["XQ1"][1:5]] == ["q", "q", "vss", "vss"]
    assert "selft=0" in [field.lower() for field in names["XQ1"]]
    assert names["XR1"][3] == "VSS"
    assert_capacitance(capacitance, {("A", "VSS"): 2.0, ("B", "VSS"): 2.0})


def test_schematic_switches_must_agree(tmp_path):
    # units that differ in a switch cannot be carried over to a view
    output = tmp_path / "view.spice"
    result = run("lumped_dummies.spice", output, schematic="lumped_dummies_mixed.spice")
    assert result.returncode != 0
    assert "differ" in result.stderr
    assert not output.exists()


def test_leaf_without_resistors_needs_no_records(tmp_path):
    # make extracted passes Magic's .ext for every leaf, and a leaf with no
    # rppd has no record in it, so the view is written without reading it
    output = tmp_path / "view.spice"
    result = run("lumped_mos_only.spice", output, "lumped_missing.ext")
    assert result.returncode == 0, result.stderr
    capacitance, others = read_view(output)
    assert_capacitance(capacitance, {("PG", "VSS"): 3.0, ("a", "OUT"): 0.5})
    assert [fields[0] for fields in others] == ["X0", "X1", "X2"]


def test_mos_devices_take_their_schematic_names(tmp_path):
    # the copy and its cascode match one schematic device each and are
    # renamed, so a probe such as @m.xdut.xma... reaches them; the dummy
    # matches two schematic devices and keeps its extracted name
    output = tmp_path / "view.spice"
    result = run("lumped_mos_only.spice", output, "lumped_missing.ext", schematic="lumped_names_schematic.spice")
    assert result.returncode == 0, result.stderr
    assert "2 MOS devices carry their schematic names" in result.stdout
    _, others = read_view(output)
    assert [fields[0] for fields in others] == ["XMA", "XMC", "X2"]
    assert others[1][1:4] == ["OUT", "PC", "a"]

#!/usr/bin/env python3
# Lumped rppd bodies

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")

# Magic's node names carry the lower left corner of their first tile
MAGIC_NODE = re.compile(r"[a-z]+_(n?\d+)_(n?\d+)#")

# signoff ties every floating net to ground through 1e15 Ohm, and no drawn
# resistor comes near 1 TOhm
FLOAT_TIE = 1e12
GROUND = "0"


class NetlistError(Exception):
    pass


class Element:
    def __init__(self, lineno, text):
        self.lineno = lineno
        self.text = text
        self.tokens = text.split()
        self.name = self.tokens[0]
        self.kind = self.name[0].upper()
        self.model = None
        self.value = None
        self.nodes = []


def parse_value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([lineno, text])
    return lines


def strip_comment(text):
    for mark in (" $", " ;"):
        if mark in text:
            text = text[: text.index(mark)]
    return text.strip()


def read_netlist(path, model):
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = logical_lines(path)
    if not any(text for _, text in lines):
        raise NetlistError(f"{path}: the file is empty")
    if not any(text.lower().startswith(".subckt") for _, text in lines):
        raise NetlistError(f"{path}: no .subckt in the file")

    # Split into the lines around the subcircuit and its elements
    head, elements, tail = [], [], []
    subckt = None
    ended = False
    for lineno, text in lines:
        lower = text.lower()
        if lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError(f"{path}:{lineno}: a second subcircuit; a flat netlist with one is expected")
            fields = text.split()
            if len(fields) < 2:
                raise NetlistError(f"{path}:{lineno}: a .subckt line without a name")
            subckt = (lineno, text, fields[1], [field for field in fields[2:] if "=" not in field])
        elif lower.startswith(".ends"):
            if subckt is None or ended:
                raise NetlistError(f"{path}:{lineno}: .ends without .subckt")
            ended = True
            tail.append(text)
        elif subckt is None or ended:
            if text and not text.startswith("*") and not lower.startswith(".end"):
                raise NetlistError(f"{path}:{lineno}: a line outside the subcircuit: {text}")
            (head if subckt is None else tail).append(text)
        elif not text or text.startswith("*") or text.startswith("."):
            elements.append(text)
        else:
            elements.append(parse_element(path, lineno, strip_comment(text), model))
    if not ended:
        raise NetlistError(f"{path}: the subcircuit {subckt[2]} has no .ends")
    return head, subckt, elements, tail


def parse_element(path, lineno, text, model):
    element = Element(lineno, text)
    fields = element.tokens
    where = f"{path}:{lineno}"
    if element.kind in "CR":
        if len(fields) != 4:
            raise NetlistError(f"{where}: cannot read this {element.kind} line: {text}")
        try:
            element.value = parse_value(fields[3])
        except ValueError:
            raise NetlistError(f"{where}: cannot read the value of {element.name}: {fields[3]}") from None
        element.nodes = fields[1:3]
    elif element.kind == "X":
        words = [field for field in fields[1:] if "=" not in field]
        if not words:
            raise NetlistError(f"{where}: an instance without a subcircuit: {text}")
        element.model = words[-1]
        element.nodes = words[:-1]
        if element.model == model and len(element.nodes) != 3:
            raise NetlistError(f"{where}: an {model} needs three nodes (1 2 bn): {text}")
    else:
        element.nodes = [field for field in fields[1:] if "=" not in field]
    return element


def read_magic_devices(path, model):
    """Each rsubckt record of the model in Magic's .ext: (substrate, body, first, second, size)."""
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    scale = None
    devices = []
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        fields = raw.split()
        if fields[:1] == ["scale"]:
            if len(fields) != 4:
                raise NetlistError(f"{path}:{lineno}: cannot read the scale line: {raw}")
            # lscale is in centimicrons
            scale = float(fields[3]) * 0.01
        if len(fields) > 2 and fields[0] == "device" and fields[2] == model:
            names = re.findall(r'"([^"]*)"', raw)
            sizes = dict(field.split("=", 1) for field in fields[7:] if "=" in field and '"' not in field)
            if fields[1] != "rsubckt" or len(names) != 4 or not {"w", "l"} <= set(sizes):
                raise NetlistError(f"{path}:{lineno}: cannot read this {model} record: {raw}")
            devices.append((*names, (float(sizes["w"]), float(sizes["l"]))))
    if scale is None:
        raise NetlistError(f"{path}: no scale line, so Magic's node names cannot be placed")
    if not devices:
        raise NetlistError(f"{path}: no {model} record")
    return [(*device[:4], unit_size(device[4][0] * scale, device[4][1] * scale)) for device in devices], scale


def unit_size(width, length):
    """Width and length in um, rounded so that the netlist's and Magic's agree."""
    return (round(width, 3), round(length, 3))


def netlist_size(source, element):
    sizes = dict(field.split("=", 1) for field in element.tokens[1:] if "=" in field)
    try:
        return unit_size(parse_value(sizes["w"]) * 1e6, parse_value(sizes["l"]) * 1e6)
    except (KeyError, ValueError):
        where = f"{source}:{element.lineno}"
        raise NetlistError(f"{where}: {element.name} has no w and l to read: {element.text}") from None


# signoff names an unlabelled net by that corner in um, so a_20110_2070# at
# 5 nm a step becomes net_100_55_10_35
def coordinate(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text.replace("-", "n").replace(".", "_")


def signoff_name(node, scale):
    match = MAGIC_NODE.fullmatch(node)
    if not match:
        return None
    x, y = (int(group.replace("n", "-")) * scale for group in match.groups())
    return f"net_{coordinate(x)}_{coordinate(y)}"


def name_terminals(devices, units_in_netlist, names):
    """Find the net of each terminal node that has no coordinate name, from the units around it."""
    ends = defaultdict(Counter)
    for first, second, size in units_in_netlist:
        ends[first][(second, size)] += 1
        ends[second][(first, size)] += 1
    renamed = set(ends) - set(names.values())
    choices = {node: set(renamed) for device in devices for node in device[2:4] if node not in names}

    def narrow(node, nets):
        kept = choices[node] & set(nets)
        if not kept:
            raise NetlistError(f"Magic's terminal node {node} fits none of the netlist's {len(units_in_netlist)} units")
        changed = kept != choices[node]
        choices[node] = kept
        if len(kept) == 1 and node not in names:
            names[node] = next(iter(kept))
            changed = True
        return changed

    changed = True
    while changed:
        changed = False

        # Match the units met at each named net, size by size
        for net, met in ends.items():
            left = Counter(met)
            unknown = defaultdict(list)
            for _, _, first, second, size in devices:
                for node, other in ((first, second), (second, first)):
                    if names.get(node) != net:
                        continue
                    if other in names:
                        if not left[(names[other], size)]:
                            raise NetlistError(
                                f"Magic has a unit from {net} to {names[other]} ({size[0]} x {size[1]} um) "
                                "that the netlist lacks"
                            )
                        left[(names[other], size)] -= 1
                    else:
                        unknown[size].append(other)
            for size, nodes in unknown.items():
                open_nets = [name for (name, width_length), count in left.items() if width_length == size
                             for _ in range(count)]
                if len(open_nets) < len(nodes):
                    raise NetlistError(f"Magic has more units of {size[0]} x {size[1]} um at {net} than the netlist")
                for node in nodes:
                    changed |= narrow(node, open_nets)

        # Keep only the nets that some unit joins to the other terminal
        for _, _, first, second, size in devices:
            for node, other in ((first, second), (second, first)):
                if node in names:
                    continue
                partners = {names[other]} if other in names else choices[other]
                fitting = {net for net in choices[node] for partner in partners if ends[net][(partner, size)]}
                changed |= narrow(node, fitting)

    unsure = {node: sorted(nets) for node, nets in choices.items() if node not in names}
    if unsure:
        listed = ", ".join(f"{node} ({' or '.join(nets)})" for node, nets in sorted(unsure.items()))
        raise NetlistError(f"cannot tell which net some of Magic's terminal nodes are: {listed}")


def link_bodies(devices, scale, units_in_netlist, nets):
    """Give every Magic record its body and terminals under signoff's net names."""
    # Take the names that follow from the coordinates
    names = {}
    for device in devices:
        for node in device[1:4]:
            name = signoff_name(node, scale)
            if name in nets:
                names[node] = name
    for device in devices:
        if device[1] not in names:
            raise NetlistError(f"Magic's body node {device[1]} has no net of its own in the netlist")

    # Name the terminals that signoff renamed (ports, schematic nets)
    name_terminals(devices, units_in_netlist, names)

    units = [(names[first], names[second], names[body]) for _, body, first, second, _ in devices]
    found = Counter((*sorted((names[first], names[second])), size) for _, _, first, second, size in devices)
    drawn = Counter((*sorted(unit[:2]), unit[2]) for unit in units_in_netlist)
    if found != drawn:
        missing = sorted((drawn - found).elements())[:3]
        extra = sorted((found - drawn).elements())[:3]
        raise NetlistError(
            f"Magic's {len(units)} records do not give the netlist's {len(units_in_netlist)} units "
            f"(netlist only: {missing}, records only: {extra}); was the .ext written with this netlist?"
        )
    return units


def lump(source, elements, ports, units, model, body_net):
    bodies = defaultdict(list)
    for first, second, body in units:
        bodies[body].append((first, second))

    # Check that every body reaches nothing but capacitors
    for body in bodies:
        if body in ports:
            raise NetlistError(f"body net {body} is a port of the subcircuit")
        if body == GROUND:
            raise NetlistError(f"body net {body} is the ground node")
    ties = set()
    for element in elements:
        if not isinstance(element, Element) or element.kind == "C":
            continue
        touched = [node for node in element.nodes if node in bodies]
        if not touched:
            continue
        if element.kind == "X" and element.model == model and not set(element.nodes[:2]) & set(bodies):
            continue
        if element.kind == "R" and sorted(element.nodes) == sorted([touched[0], GROUND]) and element.value >= FLOAT_TIE:
            ties.add(element.name)
            continue
        raise NetlistError(
            f"{source}:{element.lineno}: body net {touched[0]} also reaches {element.name}, "
            f"which is no capacitor: {element.text}"
        )

    # Split every capacitor of a body equally over all terminals of its units
    terminals = {body: [node for pair in pairs for node in pair] for body, pairs in bodies.items()}
    capacitance = defaultdict(float)
    kept = []
    moved = 0
    before = 0.0
    looped = 0.0
    loops = 0
    for element in elements:
        if not isinstance(element, Element):
            kept.append(element)
            continue
        if element.name in ties:
            continue
        if element.kind != "C":
            kept.append(element)
            continue
        before += element.value
        first, second = element.nodes
        ends = terminals.get(first, [first])
        others = terminals.get(second, [second])
        moved += first in bodies or second in bodies
        share = element.value / (len(ends) * len(others))
        for end in ends:
            for other in others:
                # A share between a net and itself holds no charge, so it is
                # dropped. It is still counted, and the totals balance with it.
                if end == other:
                    looped += share
                    loops += 1
                else:
                    capacitance[tuple(sorted((end, other)))] += share

    # Give each rppd its schematic body net back
    lines = []
    for element in kept:
        if not isinstance(element, Element):
            lines.append(element)
        elif element.kind == "X" and element.model == model and element.nodes[2] in bodies:
            tokens = list(element.tokens)
            tokens[3] = body_net
            lines.append(" ".join(tokens))
        else:
            lines.append(element.text)

    # Write one capacitor for each pair of nets, in sorted order
    # ngspice's pivot search breaks ties by element order. With the shares
    # in the order they were made, the trim deck's matrix took 81,000 fill-ins
    # against 45,000 for Magic's netlist, and sorted it takes 28,000.
    for index, ((first, second), value) in enumerate(sorted(capacitance.items())):
        lines.append(f"C{index} {first} {second} {value:.6e}")

    return {
        "lines": lines,
        "bodies": bodies,
        "moved": moved,
        "pairs": len(capacitance),
        "ties": len(ties),
        "loops": loops,
        "before": before,
        "written": sum(capacitance.values()),
        "looped": looped,
    }


def schematic_switches(path, model):
    """Return the instance parameters, other than the unit count, that every model device of a schematic shares."""
    switches = None
    for lineno, text in logical_lines(path):
        tokens = strip_comment(text).split()
        lower = [token.lower() for token in tokens]
        if not tokens or not tokens[0].lower().startswith("x") or model not in lower:
            continue
        found = {}
        for token in tokens[lower.index(model) + 1:]:
            name, _, value = token.partition("=")
            if not value:
                raise NetlistError(f"{path}:{lineno}: cannot read the parameter {token!r}")
            if name.lower() != "nx":
                found[name.lower()] = value
        if switches is not None and found != switches:
            raise NetlistError(f"{path}:{lineno}: {model} instances differ in {found} against {switches}")
        switches = found
    return switches or {}


def finish_devices(lines, models, switch_model, switches):
    """Drop devices whose terminals all lie on one net, and give switch_model devices the schematic's switches."""
    kept, dropped = [], 0
    for line in lines:
        tokens = line.split()
        lower = [token.lower() for token in tokens]
        model = next((name for name in models if name in lower), None) if tokens and lower[0].startswith("x") else None
        if model is None:
            kept.append(line)
            continue

        # a shorted dummy carries no current and adds no charge
        if len(set(tokens[1:lower.index(model)])) == 1:
            dropped += 1
            continue
        if model == switch_model:
            present = {token.partition("=")[0].lower() for token in tokens}
            line += "".join(f" {name}={value}" for name, value in switches.items() if name not in present)
        kept.append(line)
    return kept, dropped


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def mos_signature(tokens):
    """Terminal nets, model, W and L of a MOS instance line, or None for any other line."""
    lower = [token.lower() for token in tokens]
    if not tokens or not lower[0].startswith("x"):
        return None
    model = next((name for name in MOS_MODELS if name in lower), None)
    if model is None:
        return None
    params = dict(token.partition("=")[::2] for token in lower if "=" in token)
    try:
        size = tuple(round(parse_value(params[name]) * 1e9) for name in ("w", "l"))
    except (KeyError, ValueError):
        return None
    return tuple(lower[1:lower.index(model)]), model, size


def schematic_names(path, cell):
    """Name of each MOS of the cell's schematic by its signature; signatures that repeat map to None."""
    names, inside = {}, False
    for _, text in logical_lines(path):
        tokens = strip_comment(text).split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside:
            signature = mos_signature(tokens)
            if signature is not None:
                names[signature] = None if signature in names else tokens[0]
    return names


def restore_names(lines, names):
    """Rename each MOS whose signature matches one schematic device, so probes by name reach it."""
    taken = {line.split()[0].lower() for line in lines if line.split()}
    wanted = {name.lower() for name in names.values() if name}
    if taken & wanted:
        raise NetlistError(f"extracted instances already carry schematic names: {', '.join(sorted(taken & wanted))}")
    counts = Counter(mos_signature(line.split()) for line in lines)
    renamed = []
    for index, line in enumerate(lines):
        tokens = line.split()
        signature = mos_signature(tokens)
        name = names.get(signature) if signature is not None else None
        if name and counts[signature] == 1:
            lines[index] = " ".join([name] + tokens[1:])
            renamed.append(name)
    return renamed


def floating_nets(elements, ports):
    """Nets that reach nothing but capacitors and float ties."""
    reached = defaultdict(set)
    for element in elements:
        if not isinstance(element, Element):
            continue
        tie = element.kind == "R" and GROUND in element.nodes and element.value >= FLOAT_TIE
        for node in element.nodes:
            if element.kind == "C" or tie:
                reached[node]
            else:
                reached[node].add(element.name)
    return sorted(node for node, devices in reached.items() if not devices and node not in ports and node != GROUND)


def main():
    parser = argparse.ArgumentParser(
        description="Lump the floating rppd body nets of an extracted netlist onto the units' terminals."
    )
    parser.add_argument("netlist", type=Path, help="netlist written by signoff extract")
    parser.add_argument("output", type=Path, help="lumped netlist to write")
    parser.add_argument("--ext", type=Path, help="Magic's .ext of the same extraction, which names each unit's body")
    parser.add_argument("--model", default="rppd", help="resistor subcircuit whose bodies are lumped")
    parser.add_argument("--body-net", default="VSS", help="net that the schematic gives each unit's bn terminal")
    parser.add_argument("--schematic", type=Path,
                        help="schematic whose npn13G2 instance switches (such as selft) the view must carry")
    args = parser.parse_args()
    tag = "lumped_view"

    try:
        # Read the netlist
        print(f"{tag}: reading {args.netlist}", flush=True)
        head, subckt, elements, tail = read_netlist(args.netlist, args.model)
        _, subckt_text, cell, ports = subckt
        devices = [element for element in elements if isinstance(element, Element)]
        nets = {node for element in devices for node in element.nodes} | set(ports)
        rppd = [element for element in devices if element.kind == "X" and element.model == args.model]
        if args.body_net not in nets:
            raise NetlistError(f"{args.netlist}: the body net {args.body_net} is not in {cell}")

        # Find the units and their bodies
        # A leaf without resistors has no records to read, and nothing to lump
        on_lines = [element for element in rppd if element.nodes[2] != args.body_net]
        if args.ext and rppd:
            if on_lines:
                first = on_lines[0]
                raise NetlistError(
                    f"{args.netlist}:{first.lineno}: a body on the bn terminal as well as Magic's records: {first.text}"
                )
            print(f"{tag}: reading Magic's {args.model} records in {args.ext}", flush=True)
            records, scale = read_magic_devices(args.ext, args.model)
            drawn = [(*element.nodes[:2], netlist_size(args.netlist, element)) for element in rppd]
            units = link_bodies(records, scale, drawn, nets)
        else:
            units = [(element.nodes[0], element.nodes[1], element.nodes[2]) for element in on_lines]
        result = lump(args.netlist, elements, set(ports), units, args.model, args.body_net)

        # Drop shorted dummies and carry the schematic's npn13G2 switches over
        switches = schematic_switches(args.schematic, "npn13g2") if args.schematic else {}
        result["lines"], dummies = finish_devices(result["lines"], (args.model, "npn13g2"), "npn13g2", switches)
        settings = " ".join(f"{name}={value}" for name, value in switches.items()) or "none"
        print(f"{tag}: {dummies} shorted dummies dropped, npn13G2 switches from the schematic: {settings}", flush=True)

        # Give MOS devices their schematic names where the match is one to one
        if args.schematic:
            renamed = restore_names(result["lines"], schematic_names(args.schematic, cell))
            print(f"{tag}: {len(renamed)} MOS devices carry their schematic names", flush=True)

        # Report the shared bodies
        for body, pairs in result["bodies"].items():
            if len(pairs) > 1:
                listed = ", ".join(f"{first}-{second}" for first, second in pairs)
                print(
                    f"{tag}: body {body} is shared by {len(pairs)} units ({listed}), "
                    f"so its capacitors are split over {2 * len(pairs)} terminals",
                    flush=True,
                )

        # Check that the capacitance balances
        after = result["written"] + result["looped"]
        if abs(after - result["before"]) > 1e-9 * max(result["before"], 1e-18):
            raise NetlistError(f"capacitance does not balance: {result['before']:.6e} F before, {after:.6e} F after")

        # Write the view
        args.output.parent.mkdir(parents=True, exist_ok=True)
        title = f"* {cell}, extracted by Magic, with its {args.model} bodies lumped onto the units' terminals"
        comments = [
            f"* {len(result['bodies'])} body nets removed and {result['moved']} capacitors moved, "
            "each split equally over its unit's terminals",
            f"* {result['looped'] * 1e15:.3f} fF in {result['loops']} shares fell between a net and itself "
            "and was dropped",
            f"* {dummies} devices with every terminal on one net were dropped",
        ]
        settings = [line for line in head if line and not line.startswith("*")]
        text = [title, *comments, *settings, subckt_text, *result["lines"], *tail]
        args.output.write_text("\n".join(text) + "\n")
        print(f"{tag}: wrote {args.output}", flush=True)

        # Read the view back
        _, _, written, _ = read_netlist(args.output, args.model)
        capacitance = sum(element.value for element in written if isinstance(element, Element) and element.kind == "C")
        if abs(capacitance - result["written"]) > 1e-6 * max(capacitance, 1e-18):
            meant = result["written"] * 1e15
            raise NetlistError(f"{args.output} holds {capacitance * 1e15:.3f} fF, not the {meant:.3f} fF meant")
        left = floating_nets(written, set(ports))
    except NetlistError as error:
        # Remove any view of this cell, so an old or half-checked one is never simulated
        args.output.unlink(missing_ok=True)
        print(f"{tag}: error: {error}", file=sys.stderr)
        return 1

    print(
        f"{cell}: {len(result['bodies'])} body nets removed, {result['moved']} capacitors moved, "
        f"{result['pairs']} written, "
        f"{result['ties']} float ties dropped, {result['before'] * 1e15:.3f} fF before, {after * 1e15:.3f} fF after "
        f"({result['written'] * 1e15:.3f} fF written, "
        f"{result['looped'] * 1e15:.3f} fF in {result['loops']} self-loops dropped), "
        f"{len(left)} floating nets left"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())

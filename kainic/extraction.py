"""Extracted netlists with merged fingers"""
import re
from collections import defaultdict
from dataclasses import dataclass, field

# Junction parameters of a MOSFET, by terminal
JUNCTIONS = {"drain": ("ad", "pd"), "source": ("as", "ps")}
SIZE_TOLERANCE = 0.01


class ExtractionError(ValueError):
    """An extracted netlist that cannot stand for its schematic."""


@dataclass
class Device:
    """One instance line: name, nodes, model and parameters."""
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        if "fet" in self.model and len(self.nodes) == 4:
            return "mos"
        if "cap_mim" in self.model and len(self.nodes) == 2:
            return "mim"
        return "other"

    def value(self, key, default=None):
        """Parameter by name in any case, as a number."""
        for name, text in self.params.items():
            if name.lower() == key:
                try:
                    return spice_number(text)
                except ExtractionError as error:
                    raise ExtractionError(f"{self.name}: {name}={text} is not a number") from error
        if default is None:
            raise ExtractionError(f"{self.name}: no parameter {key}")
        return default

    def copies(self):
        return self.value("m", 1.0)

    def size(self):
        """Model, length and total width (MOS) or area (MIM) of all copies."""
        if self.kind == "mos":
            return self.model, self.value("l"), self.value("w") * self.copies()
        if self.kind == "mim":
            return self.model, None, self.value("w") * self.value("l") * self.copies()
        return self.model, None, None

    def line(self):
        params = " ".join(f"{name}={text}" for name, text in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


@dataclass
class Netlist:
    """One subcircuit: name, ports, devices and capacitors."""
    name: str
    ports: list
    devices: list
    capacitors: list


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_instance(line):
    """Device of an X line; the model is the last word without '='."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        name, _, text = words.pop().partition("=")
        params[name] = text
    params = dict(reversed(list(params.items())))
    if len(words) < 3:
        raise ExtractionError(f"instance with no nodes or model: {line!r}")
    return Device(words[0], words[1:-1], words[-1], params)


def parse(text, cell=None):
    """The one subcircuit of a netlist (or the one named cell)."""
    found = None
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ExtractionError(f"subcircuit with no name: {line!r}")
            current = Netlist(words[1], [word for word in words[2:] if "=" not in word], [], [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractionError(".ends with no .subckt")
            if cell is None or current.name == cell:
                if found is not None:
                    raise ExtractionError(f"more than one subcircuit where one was expected: "
                                          f"{found.name}, {current.name}")
                found = current
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            current.devices.append(parse_instance(line))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"garbled capacitor: {line!r}")
            current.capacitors.append(words)
    if current is not None:
        raise ExtractionError(f"subcircuit {current.name} has no .ends")
    if found is None:
        raise ExtractionError(f"no subcircuit {cell}" if cell else "no subcircuit")
    return found


SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as SPICE writes it, with its scale suffix (5.9356k, 0.49p, 0)."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg]?)", text.lower())
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def capacitance_ff(text):
    """Value of an extracted capacitor in fF; Magic writes f, or p from 0.1 pF up.

    A value of 1 nF or more can only be a number without its scale, so it fails.
    """
    try:
        value = spice_number(text) * 1e15
    except ExtractionError as error:
        raise ExtractionError(f"capacitance {text!r} is not a number") from error
    if not 0 <= value < 1e6:
        raise ExtractionError(f"capacitance {text!r} is out of range")
    return value


def is_dummy(device):
    """A MOSFET whose drain, gate, source and body are one net."""
    return device.kind == "mos" and len(set(device.nodes)) == 1


def finger_groups(fingers):
    """Fingers of each merged device, keyed as Magic's conservative merge is.

    Fingers in parallel have the same model, w and l, gate and body, and the
    same pair of source and drain nets in either order.
    """
    groups = defaultdict(list)
    for device in fingers.devices:
        if device.kind != "mos":
            continue
        drain, gate, source, body = device.nodes
        key = (device.model, device.value("w"), device.value("l"), gate, body, frozenset((drain, source)))
        groups[key].append(device)
    return groups


def junction_sums(group):
    """Junction area and perimeter of a group of fingers, by net."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for device in group:
        for terminal, (area_key, perimeter_key) in JUNCTIONS.items():
            net = device.nodes[0] if terminal == "drain" else device.nodes[2]
            area[net] += device.value(area_key) * device.copies()
            perimeter[net] += device.value(perimeter_key) * device.copies()
    return area, perimeter


def spread_junctions(merged, fingers):
    """Give each merged MOSFET the junctions of all its fingers.

    Magic's merge writes the first finger's ad, as, pd and ps with M = n, and
    Magic gives a shared diffusion's whole area to one finger, so the first
    finger's values times n can be far from the sum. Each merged device gets
    the sum over its fingers on each net, divided by M.
    """
    groups = finger_groups(fingers)
    used = set()
    for device in merged.devices:
        if device.kind != "mos":
            continue
        drain, gate, source, body = device.nodes
        key = (device.model, device.value("w"), device.value("l"), gate, body, frozenset((drain, source)))
        group = groups.get(key)
        if not group or key in used:
            raise ExtractionError(f"{device.name}: no fingers of the unmerged extraction match it")
        used.add(key)
        copies = device.copies()
        if abs(copies - sum(finger.copies() for finger in group)) > 1e-6:
            raise ExtractionError(f"{device.name}: M={copies:g} but {len(group)} fingers match it")
        area, perimeter = junction_sums(group)
        if drain == source:
            shares = {"drain": 0.5, "source": 0.5}
        else:
            shares = {"drain": 1.0, "source": 1.0}
        for terminal, (area_key, perimeter_key) in JUNCTIONS.items():
            net = drain if terminal == "drain" else source
            device.params[area_key] = f"{shares[terminal] * area[net] / copies:.6g}"
            device.params[perimeter_key] = f"{shares[terminal] * perimeter[net] / copies:.6g}"
    missing = set(groups) - used
    if missing:
        names = ", ".join(sorted(groups[key][0].name for key in missing))
        raise ExtractionError(f"fingers that no merged device holds: {names}")


def carry_copies(merged):
    """Give each merged device the kit's mult, equal to its M.

    The kit's models scale a device's mismatch by 1/sqrt(l w mult) and ignore
    ngspice's M, so a merged device of n fingers with mult = 1 would draw the
    mismatch of one finger for all n of them.
    """
    for device in merged.devices:
        copies = device.copies()
        if copies == 1:
            continue
        if any(name.lower() == "mult" for name in device.params):
            raise ExtractionError(f"{device.name}: has both M and mult")
        if copies != int(copies):
            raise ExtractionError(f"{device.name}: M={copies:g} is not a whole number")
        device.params["mult"] = f"{int(copies)}"


def parallel_schematic(devices):
    """Schematic devices with instances in parallel summed, as extraction merges them."""
    merged = {}
    for device in devices:
        if device.kind == "other":
            continue
        nodes = list(device.nodes)
        if device.kind == "mos":
            drain, gate, source, body = nodes
            key = (device.model, device.value("l"), frozenset((drain, source)), gate, body)
        else:
            key = (device.model, None, tuple(nodes))
        model, length, total = device.size()
        if key in merged:
            merged[key][2] += total
        else:
            merged[key] = [device.name, nodes, total, model, length]
    return merged.values()


def orientations(device):
    nodes = list(device.nodes)
    if device.kind == "mos":
        swapped = [nodes[2], nodes[1], nodes[0], nodes[3]]
        return [nodes, swapped] if swapped != nodes else [nodes]
    return [nodes]


def assignment(schematic_nodes, extracted_nodes, names, taken):
    """New pairs (extracted net, schematic net), or None where they clash."""
    pairs = {}
    for wanted, found in zip(schematic_nodes, extracted_nodes):
        known = names.get(found, pairs.get(found))
        if known is not None:
            if known != wanted:
                return None
            continue
        if wanted in taken or wanted in pairs.values():
            return None
        pairs[found] = wanted
    return pairs


def name_nets(schematic, extracted):
    """Schematic names of the extracted nets, from devices matched one to one.

    Starts from the ports and repeats: a schematic MOSFET or MIM whose size
    and known nets fit exactly one extracted device (in one orientation)
    names that device's other nets. Returns {extracted net: schematic net}
    and the schematic devices left unmatched.
    """
    names = {port: port for port in schematic.ports}
    taken = set(names.values())
    pending = list(parallel_schematic(schematic.devices))
    available = [device for device in extracted.devices if device.kind != "other" and not is_dummy(device)]
    progress = True
    while pending and progress:
        progress = False
        for entry in list(pending):
            name, nodes, total, model, length = entry
            options = []
            for device in available:
                found_model, found_length, found_total = device.size()
                if found_model != model or length != found_length:
                    continue
                if abs(found_total - total) > SIZE_TOLERANCE * total:
                    continue
                for order in orientations(device):
                    pairs = assignment(nodes, order, names, taken)
                    if pairs is not None:
                        options.append((device, pairs))
            if not options:
                continue
            # Wait while the known nets leave a choice
            outcomes = {tuple(sorted(pairs.items())) for _, pairs in options}
            if len(outcomes) > 1:
                continue
            device, pairs = options[0]
            names.update(pairs)
            taken.update(pairs.values())
            available.remove(device)
            pending.remove(entry)
            progress = True
    return names, [entry[0] for entry in pending]


def plain_name(net):
    """A Magic net name that every SPICE reader takes."""
    return net.replace("#", "").replace("/", "_")


def finish(merged, fingers, schematic, cell, source):
    """The merged netlist as the schematic's subcircuit, and what was left unnamed.

    Ports come in the schematic's order under its names; a port that the
    layout does not label is an error, and a label that is not a port becomes
    an inner net of that name. Inner nets take the schematic's names where
    the devices match one to one.
    """
    missing = [port for port in schematic.ports if port not in merged.ports]
    if missing:
        raise ExtractionError(f"{cell}: the layout has no port {', '.join(missing)} (label it in the top cell)")
    if len(set(merged.ports)) != len(merged.ports):
        raise ExtractionError(f"{cell}: a port is labelled on pieces that the layout does not join: {merged.ports}")
    extra = [port for port in merged.ports if port not in schematic.ports]
    spread_junctions(merged, fingers)
    carry_copies(merged)

    # Name the inner nets
    names, unmatched = name_nets(schematic, merged)
    nets = {node for device in merged.devices for node in device.nodes}
    nets |= {node for capacitor in merged.capacitors for node in capacitor[1:3]}
    rename = {}
    for net in sorted(nets):
        rename[net] = names.get(net, plain_name(net))
    unnamed = sorted(rename[net] for net in nets if net not in names and not is_inner_of_resistor(net, merged))
    targets = list(rename.values())
    if len(set(targets)) != len(targets):
        clashes = sorted({target for target in targets if targets.count(target) > 1})
        raise ExtractionError(f"{cell}: two extracted nets would take one name: {clashes}")

    # Write the subcircuit
    lines = [
        f"* {cell}, extracted with parallel fingers merged",
        f"* Generated by scripts/extract.py from {source}; do not edit.",
        f".subckt {cell} {' '.join(schematic.ports)}",
    ]
    for device in merged.devices:
        device.nodes = [rename[node] for node in device.nodes]
        lines.append(device.line())
    for capacitor in merged.capacitors:
        value = capacitance_ff(capacitor[3])
        lines.append(f"{capacitor[0]} {rename[capacitor[1]]} {rename[capacitor[2]]} {value:.6g}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", {"extra_labels": extra, "unmatched": unmatched, "unnamed": unnamed}


def is_inner_of_resistor(net, netlist):
    """A net that only resistor segments touch, such as a joint of a bent resistor."""
    users = [device for device in netlist.devices if net in device.nodes]
    return bool(users) and all(device.kind == "other" for device in users)


def total_capacitance_ff(netlist):
    return sum(capacitance_ff(capacitor[3]) for capacitor in netlist.capacitors)

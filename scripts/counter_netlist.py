"""Routed counter's extracted netlist made ready for ngspice, checked against the flow's netlist, and summarised."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUBCIRCUIT = "counter_tr"
POWER = ["VDD", "VSS"]
INPUTS = ["clk", "rst_n", "load", "clear", "up", "dec"] + [f"preset[{bit}]" for bit in range(9, -1, -1)]
OUTPUTS = [f"code[{bit}]" for bit in range(9, -1, -1)] + ["done"]
LEAST_TRANSISTORS = 1450
LEAST_CAPACITANCE_FF = 100.0
NODE = re.compile(r"^[A-Za-z0-9_#.]+$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.M)
SCALES = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


class NetlistError(Exception):
    pass


def cards(text):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def spice_name(name):
    """Bus bits as ngspice node names: code[3] becomes code_3."""
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def femtofarads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)", text)
    if not match:
        raise NetlistError(f"capacitance {text!r} cannot be read")
    value = float(match.group(1))
    return value * {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}[match.group(2)]


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise NetlistError(f"size {text!r} cannot be read")
    return float(match.group(1)) * SCALES[match.group(2)]


def device_parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def read_extracted(path):
    """Ports, transistors and capacitors of Magic's flat netlist."""
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    ports, transistors, capacitors = None, [], []
    for card in cards(path.read_text()):
        tokens = card.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            if ports is not None:
                raise NetlistError("the extracted netlist holds more than one subcircuit")
            ports = tokens[2:]
        elif tokens[0][0] in "Xx":
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) != 5:
                raise NetlistError(f"device {tokens[0]} has {len(nodes) - 1} terminals")
            transistors.append((tokens[0], nodes[:4], nodes[4], device_parameters(tokens)))
        elif tokens[0][0] in "Cc":
            if len(tokens) != 4:
                raise NetlistError(f"capacitor {tokens[0]} cannot be read")
            capacitors.append((tokens[0], tokens[1:3], femtofarads(tokens[3])))
        elif tokens[0].lower() != ".ends":
            raise NetlistError(f"unexpected line in the extracted netlist: {card[:60]}")
    if ports is None:
        raise NetlistError("the extracted netlist holds no subcircuit")
    return ports, transistors, capacitors


def expected_devices(verilog, cells):
    """Transistor count and width of each model that the kit's cell netlists give the flow's netlist."""
    if not verilog.is_file() or not cells.is_file():
        raise NetlistError(f"{verilog} or {cells} is missing")
    library, current = {}, None
    for card in cards(cells.read_text()):
        tokens = card.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            current = library.setdefault(tokens[1], [])
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None and tokens[0][0] in "Xx":
            parameters = device_parameters(tokens)
            if "w" in parameters:
                nodes = [token for token in tokens[1:] if "=" not in token]
                current.append((nodes[-1], microns(parameters["w"])))
    counts, widths = Counter(), Counter()
    instances = CELL.findall(verilog.read_text())
    if not instances:
        raise NetlistError(f"{verilog} instances no standard cell")
    for cell in instances:
        if cell not in library:
            raise NetlistError(f"{cell} is not in the kit's cell netlists")
        for model, width in library[cell]:
            counts[model] += 1
            widths[model] += width
    return counts, widths, len(instances)


def check(ports, transistors, capacitors, expected):
    wanted = POWER + INPUTS + OUTPUTS
    missing = [name for name in wanted if name not in ports]
    extra = [name for name in ports if name not in wanted]
    if missing or extra:
        raise NetlistError(f"ports missing {missing}, ports not expected {extra}")

    names = {node for _, nodes, _, _ in transistors for node in nodes}
    names |= {node for _, nodes, _ in capacitors for node in nodes}
    odd = sorted(name for name in names if not NODE.match(spice_name(name)))
    if odd:
        raise NetlistError(f"node names that ngspice may misread: {odd[:5]}")
    renamed = {spice_name(name) for name in names}
    if len(renamed) != len(names):
        raise NetlistError("renaming the bus bits merges two nodes")
    on_devices = {node for _, nodes, _, _ in transistors for node in nodes}
    idle = [name for name in wanted if name not in on_devices]
    if idle:
        raise NetlistError(f"ports that reach no transistor: {idle}")
    floating = {node for _, nodes, _ in capacitors for node in nodes} - on_devices
    if floating:
        raise NetlistError(f"{len(floating)} nodes carry only capacitance, {sorted(floating)[:3]}")

    if len(transistors) < LEAST_TRANSISTORS:
        raise NetlistError(f"only {len(transistors)} transistors, at least {LEAST_TRANSISTORS} expected")
    for name, _, model, parameters in transistors:
        absent = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
        if absent:
            raise NetlistError(f"{name} ({model}) lacks {absent}")

    # Same models, counts and total widths as the flow's netlist on the kit's cell netlists
    counts, widths, _ = expected
    found_counts, found_widths = Counter(), Counter()
    for _, _, model, parameters in transistors:
        found_counts[model] += 1
        found_widths[model] += microns(parameters["w"])
    if found_counts != counts:
        raise NetlistError(f"extracted transistors {dict(found_counts)}, the flow's netlist gives {dict(counts)}")
    for model, width in widths.items():
        if abs(found_widths[model] - width) > 1e-3 * width:
            raise NetlistError(f"total width of {model}: {found_widths[model]:.3f} um extracted, {width:.3f} um from the cells")

    total = sum(value for _, _, value in capacitors)
    if total < LEAST_CAPACITANCE_FF:
        raise NetlistError(f"only {total:.1f} fF of wire capacitance")


def write(path, ports, transistors, capacitors):
    order = [spice_name(name) for name in POWER + INPUTS + OUTPUTS]
    lines = [f"* Routed counter, extracted flat by Magic from the stock flow's final GDS",
             f".subckt {SUBCIRCUIT} " + " ".join(order)]
    for name, nodes, model, parameters in transistors:
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(spice_name(node) for node in nodes)} {model} {values}")
    # Magic lists coupling capacitors in the order of a hash keyed by memory addresses, so two extractions of
    # one GDS order and number them differently. They are written sorted by node pair and renumbered.
    ordered = sorted((tuple(sorted(spice_name(node) for node in nodes)), value) for _, nodes, value in capacitors
                     if value > 0)
    for index, ((first, second), value) in enumerate(ordered):
        lines.append(f"C{index} {first} {second} {value:.6g}f")
    lines.append(f".ends {SUBCIRCUIT}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--extracted", type=Path, required=True)
    arguments.add_argument("--verilog", type=Path, required=True)
    arguments.add_argument("--cells", type=Path, required=True)
    arguments.add_argument("--out", type=Path, required=True)
    options = arguments.parse_args(argv)
    try:
        ports, transistors, capacitors = read_extracted(options.extracted)
        expected = expected_devices(options.verilog, options.cells)
        check(ports, transistors, capacitors, expected)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(options.out, ports, transistors, capacitors)

    models = Counter(model for _, _, model, _ in transistors)
    total = sum(value for _, _, value in capacitors)
    grounded = sum(value for _, nodes, value in capacitors if "VSS" in nodes or "VDD" in nodes)
    nets = {node for _, nodes, _, _ in transistors for node in nodes}
    print(f"counter netlist {options.out}: subcircuit {SUBCIRCUIT}")
    print(f"transistors: {len(transistors)} ({', '.join(f'{count} {model}' for model, count in sorted(models.items()))}),"
          f" {expected[2]} cells of the flow's netlist, same models and widths")
    print(f"nets: {len(nets)}, extracted capacitance {total:.1f} fF in all, {grounded:.1f} fF of it to VDD or VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUBSTRATE = {"untied_substrate": "vss"}  # a leaf without a ground of its own


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    suffix = match.group(2).lower()
    if suffix.startswith("meg") or (suffix and suffix[0] not in SCALE):
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(path):
    """Ports and body statements of every subcircuit in a file."""
    found = {}
    name = None
    for line in statements(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(fields)
    return found


def extraction(path):
    """Ports and the capacitance between each pair of nets of an extracted cell."""
    cells = subcircuits(path)
    if len(cells) != 1:
        raise ValueError(f"{path}: expected one subcircuit, found {len(cells)}")
    (ports, body), = cells.values()
    pairs = defaultdict(float)
    for fields in body:
        if fields[0][0] in "cC":
            if len(fields) < 4:
                raise ValueError(f"{path}: short capacitor line {' '.join(fields)!r}")
            a, b = (SUBSTRATE.get(node.lower(), node.lower()) for node in fields[1:3])
            if a != b:
                pairs[frozenset((a, b))] += number(fields[3])
    return [port.lower() for port in ports], pairs


def net_total(pairs, net, others=None):
    """Capacitance from a net to every other net, or to the nets in others."""
    return sum(value for pair, value in pairs.items()
               if net in pair and (others is None or (set(pair) - {net}) <= others))


def routes(design, extracted, top="virga_bias"):
    """Route capacitance of each net of the top, total and to VDD, in F."""
    cells = subcircuits(design)
    _, macro_body = cells[top]
    closing = next(fields for fields in macro_body if fields[0][0] in "xX")
    open_cell = closing[-1]
    open_ports, open_body = cells[open_cell]
    to_top = {port.lower(): node.lower() for port, node in zip(open_ports, closing[1:-1], strict=True)}

    _, top_pairs = extraction(Path(extracted) / f"{top}.spice")
    total = defaultdict(float)
    to_vdd = defaultdict(float)
    nets = set(to_top.values())
    for net in nets:
        total[net] = net_total(top_pairs, net)
        to_vdd[net] = net_total(top_pairs, net, {"vdd"})

    for fields in open_body:
        if fields[0][0] not in "xX":
            continue
        leaf = fields[-1]
        leaf_ports, leaf_pairs = extraction(Path(extracted) / f"{leaf}.spice")
        nodes = [to_top[node.lower()] for node in fields[1:-1]]
        if len(nodes) != len(leaf_ports):
            raise ValueError(f"{fields[0]}: {len(nodes)} nodes for the {len(leaf_ports)} ports of {leaf}")

        # The leaf's nets as nets of the top. A capacitor between two ports
        # that the top joins is not there in the top, so it is dropped.
        rename = dict(zip(leaf_ports, nodes))
        placed = defaultdict(float)
        for pair, value in leaf_pairs.items():
            a, b = (rename.get(node, node if node == "vss" else f"{fields[0]}/{node}") for node in pair)
            if a != b:
                placed[frozenset((a, b))] += value
        for node in set(nodes):
            total[node] -= net_total(placed, node)
            to_vdd[node] -= net_total(placed, node, {"vdd"})
    return to_top, dict(total), dict(to_vdd)


def wrapper_capacitors(path, wrapper="virga_bias_routed"):
    cells = subcircuits(path)
    if wrapper not in cells:
        raise ValueError(f"{path}: no subcircuit {wrapper}")
    return [fields[:3] for fields in cells[wrapper][1] if fields[0][0] in "cC"]


def annotate(design, extracted, routes_file):
    """Value of each capacitor of the wrapper from the extraction, in F.

    Where two nets of the instance list are one net of the top (the loop's D2
    and PG), the route goes on the net of the top's own name and the other gets
    nothing. A net with a capacitor to VDD takes its coupling to VDD there and
    the rest on its capacitor to VSS.
    """
    to_top, total, to_vdd = routes(design, extracted)
    capacitors = wrapper_capacitors(routes_file)
    with_vdd = {net.lower() for _, net, reference in capacitors if reference.lower() == "vdd"}
    values = []
    for name, net, reference in capacitors:
        net, reference = net.lower(), reference.lower()
        if net not in to_top:
            raise ValueError(f"{name}: {net} is not a net of the instance list")
        if reference not in ("vss", "vdd"):
            raise ValueError(f"{name}: to {reference}, neither VSS nor VDD")
        joined = to_top[net]
        if joined != net:
            value = 0.0
        elif reference == "vdd":
            value = to_vdd[net]
        else:
            value = total[net] - (to_vdd[net] if net in with_vdd else 0.0)
        values.append((name, value))
    return values


def main(argv):
    parser = argparse.ArgumentParser(description="route capacitors of the bench-side wrapper from the top's extraction")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--design", default="design/virga_bias.spice")
    parser.add_argument("--routes", default="benches/routes.inc")
    args = parser.parse_args(argv[1:])
    for name, value in annotate(args.design, args.extracted, args.routes):
        if value < 0:
            print(f"{name} is {value * 1e15:.1f} fF: the leaves alone hold more than the top", file=sys.stderr)
        print(f"{name} = {value * 1e15:.1f} fF")


if __name__ == "__main__":
    main(sys.argv)

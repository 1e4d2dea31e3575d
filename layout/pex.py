"""The project's own capacitance-only netlist of the drawn gm_cell.

    pex.py flatten IN.gds OUT.gds
        Flattens the cell, keeping only the top cell's labels (the pins) and its
        boundary, so that Magic finds each device from all its layers and names
        nets by pin only.
    pex.py bodies CELL.ext MAGIC.spice SCHEMATIC.spice OUT.spice
        Writes Magic's netlist with each rhigh body's capacitance handed to its
        resistor, and the schematic's port order.

Why the second step: Magic reports each rhigh body as a net of its own that only
capacitors touch (its capacitance to the substrate and to its neighbours). Such a
net has no DC path, so the filter's operating point is singular. The body is the
resistor itself, so each capacitor on a body is split in halves between the
resistor's two ends, the pi model of a distributed RC line; a capacitor between
two bodies is split in quarters between their ends. A part that lands with both
ends on one net is dropped, as it carries no current. Parallel capacitors are then
summed. Devices, nets and every other capacitor stay as Magic wrote them.
"""

import collections
import re
import sys

# resistor sections kept of each series chain of stripes
SECTIONS = 4


def flatten(source, target):
    import klayout.db as db

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    boundary = layout.find_layer(189, 4)
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each()
                     if shape.is_text() or layer == boundary]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    top.flatten(True)
    layout.write(target)


def resistor_bodies(ext_text):
    """Map each rhigh body net to its two ends, from Magic's device records."""
    bodies = {}
    for line in ext_text.splitlines():
        if not line.startswith("device "):
            continue
        fields = re.findall(r'"[^"]*"|\S+', line)
        if len(fields) < 3 or fields[2] != "rhigh":
            continue
        quoted = [f.strip('"') for f in fields if f.startswith('"')]
        # device rsubckt rhigh x y x y w= l= "substrate" "body" ... "end" ... "end" ...
        if len(quoted) != 4:
            raise ValueError(f"unparsed rhigh record: {line}")
        _, body, end_a, end_b = quoted
        bodies[spice_name(body)] = (spice_name(end_a), spice_name(end_b))
    if not bodies:
        raise ValueError("no rhigh device record in the extraction")
    return bodies


def spice_name(name):
    """Magic's name in .ext as ext2spice writes it (a/b becomes a_b)."""
    return name.replace("/", "_")


def ports_of(schematic_text, cell):
    lines = schematic_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise ValueError(f"no .subckt {cell} in the schematic")


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text)
    if not match:
        raise ValueError(f"unparsed capacitance {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def reduce(ext_text, magic_text, schematic_text, cell, sections=SECTIONS):
    bodies = resistor_bodies(ext_text)
    ports = ports_of(schematic_text, cell)
    devices, caps, seen = [], collections.defaultdict(float), set()
    total_in = 0.0
    lines = magic_text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        # Magic ends a line on a net with no device by "$ **FLOATING"
        words = line.split("$")[0].split()
        if not words or line.startswith("*"):
            continue
        head = words[0].upper()
        if head.startswith(".SUBCKT"):
            found = [w for w in words[2:] if "=" not in w]
            if sorted(found) != sorted(ports):
                raise ValueError(f"pins {found} differ from the schematic's {ports}")
            continue
        if head.startswith(".ENDS") or head.startswith(".END"):
            continue
        if head.startswith("X"):
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            seen.update(nodes)
            devices.append(line)
            continue
        if head.startswith("C"):
            if len(words) != 4:
                raise ValueError(f"unparsed capacitor: {line}")
            value = farads(words[3])
            total_in += value
            for a, share_a in spread(words[1], bodies):
                for b, share_b in spread(words[2], bodies):
                    if a != b:
                        caps[tuple(sorted((a, b)))] += value * share_a * share_b
            continue
        raise ValueError(f"unparsed line: {line}")
    left = [b for b in bodies if b not in seen and any(b in pair for pair in caps)]
    if left:
        raise ValueError(f"body nets still in the netlist: {left}")
    devices, caps, chains = merge_chains(devices, caps, ports, sections)
    out = [f"* {cell}: project's own capacitance-only extraction, written by layout/pex.py",
           "* from Magic's flat extraction, with each rhigh body's capacitance on its ends",
           f".subckt {cell} " + " ".join(ports)]
    out += devices
    for index, ((a, b), value) in enumerate(sorted(caps.items())):
        out.append(f"C{index} {a} {b} {value * 1e15:.6g}f")
    out.append(f".ends {cell}")
    total_out = sum(caps.values())
    return "\n".join(out) + "\n", total_in, total_out, len(bodies), chains


def rhigh_line(line):
    words = line.split()
    if len(words) < 5 or words[4] != "rhigh":
        return None
    params = dict(w.split("=", 1) for w in words[5:])
    return words[0], words[1], words[2], words[3], params


def merge_chains(devices, caps, ports, sections):
    """Join each series chain of rhigh stripes into `sections` resistors.

    A chain's inner net touches two stripe ends and nothing else but capacitors.
    A stripe's length is summed; an inner net's capacitance goes to the two ends
    of its section in proportion to its place along it (which keeps the first
    moment of the charge, so the section's Elmore delay stays). The merged length
    leaves out the contact resistance of the inner ends, under 1 % of the chain.
    """
    touches = collections.Counter()
    stripes = {}
    for line in devices:
        parsed = rhigh_line(line)
        nodes = [w for w in line.split()[1:] if "=" not in w][:-1]
        for node in nodes:
            touches[node] += 1
        if parsed:
            stripes[parsed[0]] = parsed
    ends = collections.defaultdict(list)
    for name, (_, a, b, _, _) in stripes.items():
        ends[a].append(name)
        ends[b].append(name)
    inner = {n for n, names in ends.items()
             if len(names) == 2 and touches[n] == 2 and n not in ports}
    used, merged, chain_count = set(), [], 0
    for start, names in ends.items():
        if start in inner:
            continue
        for first in names:
            if first in used:
                continue
            # walk the chain from this outer end
            order, nodes, node, stripe = [], [start], start, first
            while True:
                used.add(stripe)
                order.append(stripe)
                _, a, b, _, _ = stripes[stripe]
                node = b if a == node else a
                nodes.append(node)
                if node not in inner:
                    break
                stripe = next(s for s in ends[node] if s != stripe)
            if len(order) == 1:
                merged.append(("keep", stripe))
                continue
            chain_count += 1
            merged.append(("chain", order, nodes))
    kept = [line for line in devices
            if not (rhigh_line(line) and rhigh_line(line)[0] in used)]
    kept += [f"{stripes[item[1]][0]} {stripes[item[1]][1]} {stripes[item[1]][2]} "
             f"{stripes[item[1]][3]} rhigh " + " ".join(f"{k}={v}" for k, v in stripes[item[1]][4].items())
             for item in merged if item[0] == "keep"]
    moves = {}
    for item in merged:
        if item[0] != "chain":
            continue
        _, order, nodes = item
        count = len(order)
        parts = min(sections, count)
        bounds = [round(k * count / parts) for k in range(parts + 1)]
        for k in range(parts):
            lo, hi = bounds[k], bounds[k + 1]
            length = sum(float(stripes[s][4]["l"].rstrip("u")) for s in order[lo:hi])
            first = stripes[order[lo]]
            widths = {stripes[s][4]["w"] for s in order[lo:hi]}
            bulks = {stripes[s][3] for s in order[lo:hi]}
            if len(widths) != 1 or len(bulks) != 1:
                raise ValueError(f"chain {order} mixes widths or bulks")
            kept.append(f"{first[0]} {nodes[lo]} {nodes[hi]} {first[3]} rhigh "
                        f"l={length:.6g}u w={first[4]['w']}")
            for j in range(lo + 1, hi):
                share = (j - lo) / (hi - lo)
                moves[nodes[j]] = [(nodes[lo], 1 - share), (nodes[hi], share)]
    out = collections.defaultdict(float)
    for (a, b), value in caps.items():
        for x, share_x in moves.get(a, [(a, 1.0)]):
            for y, share_y in moves.get(b, [(b, 1.0)]):
                if x != y:
                    out[tuple(sorted((x, y)))] += value * share_x * share_y
    return kept, out, chain_count


def spread(node, bodies):
    if node in bodies:
        a, b = bodies[node]
        return [(a, 0.5), (b, 0.5)]
    return [(node, 1.0)]


def main(argv):
    if len(argv) == 3 and argv[0] == "flatten":
        flatten(argv[1], argv[2])
        return 0
    if len(argv) == 5 and argv[0] == "bodies":
        ext_path, magic_path, schematic_path, out_path = argv[1:]
        with open(ext_path) as f:
            ext_text = f.read()
        with open(magic_path) as f:
            magic_text = f.read()
        with open(schematic_path) as f:
            schematic_text = f.read()
        text, total_in, total_out, count, chains = reduce(ext_text, magic_text, schematic_text, "gm_cell")
        with open(out_path, "w") as f:
            f.write(text)
        print(f"pex: {count} rhigh bodies handed to their ends, {chains} chains in {SECTIONS} sections; "
              f"{total_in * 1e15:.1f} fF in, {total_out * 1e15:.1f} fF out")
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

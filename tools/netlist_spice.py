#!/usr/bin/env python3
# gate-level Verilog to a SPICE subcircuit of the kit's standard cells

import argparse
import re
import sys


class NetlistError(Exception):
    pass


def progress(message):
    print(f"netlist_spice: {message}", file=sys.stderr)


def read_subckt_pins(spice_text):
    # map each cell of the kit's SPICE library to its pin order
    pins = {}
    lines = spice_text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = words[2:]
        index += 1
    if not pins:
        raise NetlistError("no .subckt in the cell library")
    return pins


def spice_name(name):
    # escaped Verilog names such as \wake_count[0] become wake_count_0
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.$]*", name):
        raise NetlistError(f"net name not usable in SPICE: {name!r}")
    return name


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bhd][0-9a-fA-FxXzZ]+|\d+|[(),;.=\[\]:]")


def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unparsed text {gap.strip()[:40]!r}")
        found.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unparsed text {text[position:].strip()[:40]!r}")
    return found


# output pins of the kit's cells, which a netlist may leave open
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK"}


def constant(token):
    match = re.fullmatch(r"1'([bhd])([01])", token)
    if match:
        return "vdd" if match.group(2) == "1" else "vss"
    if re.fullmatch(r"\d+'[bhd]\S+", token):
        raise NetlistError(f"constant {token} is not a single 0 or 1")
    return None


def parse_module(text, top):
    # ports, assigns and cell instances of one flat module
    words = tokens(text)
    try:
        start = next(i for i in range(len(words) - 1) if words[i] == "module" and words[i + 1] == top)
    except StopIteration:
        raise NetlistError(f"module {top} not found")
    if "endmodule" not in words[start:]:
        raise NetlistError(f"module {top} has no endmodule")
    end = words.index("endmodule", start)
    body = words[start + 2:end]
    if body[0] != "(":
        raise NetlistError("module header without a port list")
    close = body.index(")")
    ports = [name for name in body[1:close] if name != ","]
    statements = []
    current = []
    for word in body[close + 2:]:
        if word == ";":
            statements.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise NetlistError("statement without a closing semicolon")

    directions = {}
    bits = {}
    aliases = []
    instances = []
    for statement in statements:
        head = statement[0]
        if head in ("input", "output"):
            name = statement[-1]
            if "[" in statement:
                # expand a bus port into its bits, most significant first as declared
                if len(statement) != 7 or statement[1] != "[" or statement[3] != ":" or statement[5] != "]":
                    raise NetlistError(f"port declaration not understood: {' '.join(statement)}")
                msb, lsb = int(statement[2]), int(statement[4])
                step = -1 if msb >= lsb else 1
                bits[name] = [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]
            else:
                bits[name] = [name]
            for bit in bits[name]:
                directions[bit] = head
        elif head == "wire":
            continue
        elif head == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise NetlistError(f"assign not understood: {' '.join(statement)}")
            aliases.append((statement[1], statement[3]))
        else:
            if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
                raise NetlistError(f"instance not understood: {' '.join(statement[:6])}")
            connections = {}
            inner = statement[3:-1]
            index = 0
            while index < len(inner):
                if inner[index] == ",":
                    index += 1
                    continue
                if inner[index] != "." or inner[index + 2] != "(":
                    raise NetlistError(f"connection of {statement[1]} not by name")
                pin = inner[index + 1]
                close_at = inner.index(")", index + 3)
                net = inner[index + 3:close_at]
                connections[pin] = net[0] if len(net) == 1 else (None if net else [])
                index = close_at + 1
            instances.append((head, statement[1], connections))
    for port in ports:
        if port not in bits:
            raise NetlistError(f"port {port} has no direction")
    return [bit for port in ports for bit in bits[port]], aliases, instances


def convert(verilog_text, spice_text, top, skip=()):
    pins = read_subckt_pins(spice_text)
    ports, aliases, instances = parse_module(verilog_text, top)

    # merge nets that an assign joins, keeping port names
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        rail = constant(right)
        if rail and left in ports:
            raise NetlistError(f"port {left} is tied to a constant")
        target = rail if rail else right
        a, b = find(left), find(target)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {left} and {right} are joined")
        if a in ports or a in ("vdd", "vss"):
            parent[b] = a
        else:
            parent[a] = b

    def node(net):
        rail = constant(net)
        if rail:
            return rail
        return spice_name(find(net))

    lines = [f".subckt {top} " + " ".join(spice_name(p) for p in ports) + " vdd vss"]
    used = 0
    for cell, name, connections in instances:
        if cell in skip:
            continue
        if cell not in pins:
            raise NetlistError(f"cell {cell} is not in the cell library")
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif isinstance(connections.get(pin), str):
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS and not connections.get(pin, []):
                # an output left open gets a node of its own
                nodes.append(f"open_{used}_{pin.lower()}")
            elif pin in connections and connections[pin] is None:
                raise NetlistError(f"{name}.{pin} is joined to a concatenation")
            else:
                raise NetlistError(f"{name} ({cell}) leaves pin {pin} unconnected")
        for pin in connections:
            if pin not in pins[cell]:
                raise NetlistError(f"{name} ({cell}) has no pin {pin}")
        lines.append(f"X{spice_name(name).lstrip('_')}_{used} " + " ".join(nodes) + f" {cell}")
        used += 1
    if used == 0:
        raise NetlistError(f"module {top} holds no cell")

    # a port driven by an assign from a rail or another net is bridged by name
    for port in ports:
        root = find(port)
        if root != port:
            raise NetlistError(f"port {port} is only an alias of {root}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", used


def main():
    parser = argparse.ArgumentParser(description="turn a gate-level netlist into a SPICE subcircuit")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--skip", nargs="*", default=[], help="cells with no logic to leave out (fill, tap)")
    args = parser.parse_args()
    try:
        with open(args.verilog) as handle:
            verilog_text = handle.read()
        with open(args.cells) as handle:
            spice_text = handle.read()
        text, count = convert(verilog_text, spice_text, args.top, set(args.skip))
    except (OSError, NetlistError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.top}, generated by tools/netlist_spice.py from {args.verilog}\n")
        handle.write(text)
    progress(f"wrote {count} cells of {args.top} to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

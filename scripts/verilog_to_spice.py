"""A flow's gate-level Verilog as a SPICE subcircuit of the kit's standard cells.

    python3 scripts/verilog_to_spice.py NETLIST.v CELLS.spice OUT.spice [--top NAME] [--ports "a b[1] ..."]

Bus bits become NAME_INDEX, power pins go to VDD and VSS (appended as the last two ports), fill and tap
cells are dropped, and a cell pin left open gets a node of its own.
"""
import argparse
import re
import sys
from pathlib import Path

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ("VDD", "VSS")
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd)_\d+$")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}

TOKEN = re.compile(r"\\\S+|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[A-Za-z_][A-Za-z0-9_$]*|\d+|[()\[\]{}.,;:=]")


class NetlistError(ValueError):
    """The netlist uses something this converter does not read, or does not fit the cells."""


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)  # attributes
    pos, out = 0, []
    for match in TOKEN.finditer(text):
        gap = text[pos:match.start()]
        if gap.strip():
            raise NetlistError(f"cannot read '{gap.strip()[:40]}'")
        out.append(match.group())
        pos = match.end()
    if text[pos:].strip():
        raise NetlistError(f"cannot read '{text[pos:].strip()[:40]}'")
    return out


def _name(token):
    return token[1:] if token.startswith("\\") else token


class _Reader:
    def __init__(self, tokens):
        self.tokens, self.i = tokens, 0

    def peek(self):
        return self.tokens[self.i] if self.i < len(self.tokens) else None

    def next(self):
        if self.i >= len(self.tokens):
            raise NetlistError("the netlist ends early")
        self.i += 1
        return self.tokens[self.i - 1]

    def expect(self, token):
        got = self.next()
        if got != token:
            raise NetlistError(f"expected '{token}', found '{got}'")

    def range(self):
        """[msb:lsb] as a list of indices in declared order, or None."""
        if self.peek() != "[":
            return None
        self.next()
        msb = int(self.next())
        self.expect(":")
        lsb = int(self.next())
        self.expect("]")
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step))

    def net(self):
        """One bit: a name, a name with an index, or a constant."""
        token = self.next()
        if token in CONSTANTS:
            return CONSTANTS[token]
        if token == "{":
            raise NetlistError("concatenations are not read")
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"'{token}' is not a net")
        name = _name(token)
        if self.peek() == "[":
            self.next()
            index = int(self.next())
            if self.peek() == ":":
                raise NetlistError(f"part-select of {name} is not read")
            self.expect("]")
            return f"{name}[{index}]"
        return name


def parse(text, top=None):
    """{'name', 'ports': [bits in port order], 'directions': {bit: dir}, 'buses': {name: indices},
    'instances': [(cell, name, {pin: bit or None})], 'assigns': [(a, b)]} of one module."""
    reader = _Reader(_tokens(text))
    modules = []
    while reader.peek() is not None:
        if reader.next() == "module":
            modules.append(_module(reader))
    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{len(modules)} modules: name the top")
        return modules[0]
    for module in modules:
        if module["name"] == top:
            return module
    raise NetlistError(f"no module {top}")


def _module(reader):
    name = _name(reader.next())
    order = []
    if reader.peek() == "(":
        reader.next()
        while reader.peek() != ")":
            token = reader.next()
            if token in ("input", "output", "inout"):
                raise NetlistError("ANSI port declarations are not read")
            if token != ",":
                order.append(_name(token))
        reader.next()
    reader.expect(";")
    module = {"name": name, "directions": {}, "buses": {}, "instances": [], "assigns": [], "wires": set()}
    while True:
        token = reader.next()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            indices = reader.range()
            while True:
                net = _name(reader.next())
                bits = [f"{net}[{i}]" for i in indices] if indices else [net]
                if indices:
                    module["buses"][net] = indices
                for bit in bits:
                    if token == "wire":
                        module["wires"].add(bit)
                    else:
                        module["directions"][bit] = token
                if reader.next() == ";":
                    break
        elif token == "assign":
            lhs = reader.net()
            reader.expect("=")
            rhs = reader.net()
            reader.expect(";")
            module["assigns"].append((lhs, rhs))
        elif re.match(r"\\|[A-Za-z_]", token):
            module["instances"].append(_instance(reader, _name(token)))
        else:
            raise NetlistError(f"unexpected '{token}' in module {name}")
    ports = []
    for port in order:
        if port in module["buses"]:
            ports.extend(f"{port}[{i}]" for i in module["buses"][port])
        elif port in module["directions"]:
            ports.append(port)
        else:
            raise NetlistError(f"port {port} has no direction")
    module["ports"] = ports
    return module


def _instance(reader, cell):
    if reader.peek() == "#":
        raise NetlistError(f"parameters on {cell} are not read")
    inst = _name(reader.next())
    reader.expect("(")
    pins = {}
    while reader.peek() != ")":
        if reader.next() != ".":
            raise NetlistError(f"{inst}: only named connections are read")
        pin = _name(reader.next())
        if pin in pins:
            raise NetlistError(f"{inst}: pin {pin} is connected twice")
        reader.expect("(")
        pins[pin] = None if reader.peek() == ")" else reader.net()
        reader.expect(")")
        if reader.peek() == ",":
            reader.next()
    reader.next()
    reader.expect(";")
    return cell, inst, pins


def cell_pins(spice_text):
    """{cell: [pins in order]} from the .subckt lines of a SPICE library."""
    pins, current = {}, None
    for line in spice_text.splitlines():
        if line.startswith("+") and current:
            pins[current].extend(w for w in line[1:].split() if "=" not in w)
            continue
        current = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = [w for w in words[2:] if "=" not in w]
    return pins


def spice_name(bit):
    """trim[3] -> trim_3; anything but letters, digits and _ -> _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", bit))


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def convert(module, pins, ports=None, keep_physical=False):
    """The text of .subckt NAME PORTS VDD VSS with one X line a cell."""
    bits = module["ports"]
    if ports is not None:
        ports = list(ports)
        if sorted(ports) != sorted(bits):
            missing = sorted(set(bits) - set(ports))
            extra = sorted(set(ports) - set(bits))
            raise NetlistError(f"port order does not match the module: missing {missing}, unknown {extra}")
        bits = ports
    union = _Union()
    for a, b in module["assigns"]:
        union.join(a, b)
    # each class of nets is named after a port where it holds one, else after a supply or its own first name
    rank = {bit: i for i, bit in enumerate(bits)}
    classes = {}
    everything = set(module["directions"]) | module["wires"] | {x for pair in module["assigns"] for x in pair}
    for _, _, conn in module["instances"]:
        everything |= {b for b in conn.values() if b}
    for bit in everything:
        classes.setdefault(union.find(bit), []).append(bit)

    def best(members):
        in_ports = sorted((m for m in members if m in rank), key=rank.get)
        if in_ports:
            return in_ports[0]
        supplies = [m for m in members if m in SUPPLIES]
        return supplies[0] if supplies else sorted(members)[0]

    node_of = {}
    lines = []
    for root, members in classes.items():
        head = best(members)
        for member in members:
            node_of[member] = head
        joined = sorted((m for m in members if m in rank and m != head), key=rank.get)
        supplies = [m for m in members if m in SUPPLIES]
        for other in joined:
            lines.append(f"vassign_{spice_name(other)} {spice_name(head)} {spice_name(other)} 0")
        if supplies and head != supplies[0]:
            lines.append(f"vtie_{spice_name(head)} {spice_name(head)} {supplies[0]} 0")

    names = {}
    for bit in set(node_of.values()) | set(bits) | set(SUPPLIES):
        name = spice_name(bit)
        if names.setdefault(name.lower(), bit) != bit:
            raise NetlistError(f"nets {names[name.lower()]} and {bit} both become {name}")

    body, used, dropped = [], set(), 0
    seen = set()
    for cell, inst, conn in module["instances"]:
        if cell not in pins:
            raise NetlistError(f"cell {cell} ({inst}) is not in the cell library")
        if PHYSICAL.match(cell) and not keep_physical:
            dropped += 1
            continue
        order = pins[cell]
        unknown = set(conn) - set(order)
        if unknown:
            raise NetlistError(f"{inst}: {cell} has no pin {', '.join(sorted(unknown))}")
        label = "x" + spice_name(inst)
        if label.lower() in seen:
            raise NetlistError(f"instances named alike: {label}")
        seen.add(label.lower())
        nodes = []
        for pin in order:
            if pin in POWER:
                if conn.get(pin):
                    raise NetlistError(f"{inst}: power pin {pin} is connected in the netlist")
                nodes.append(POWER[pin])
            elif conn.get(pin):
                nodes.append(spice_name(node_of[conn[pin]]))
            else:
                nodes.append(f"nc_{spice_name(inst)}_{pin}")
                if nodes[-1].lower() in names:
                    raise NetlistError(f"open pin node {nodes[-1]} clashes with a net")
        used.add(cell)
        body.append(f"{label} {' '.join(nodes)} {cell}")
    if not body:
        raise NetlistError("no cell left to simulate")
    head = [f".subckt {module['name']} {' '.join(spice_name(b) for b in bits)} {' '.join(SUPPLIES)}"]
    return "\n".join(head + lines + body + [f".ends {module['name']}", ""]), used, dropped


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("cells", help="the kit's SPICE of the standard cells")
    ap.add_argument("out")
    ap.add_argument("--top")
    ap.add_argument("--ports", help="port bits in the order wanted, e.g. 'clk trim[4] trim[3]'")
    ap.add_argument("--keep-physical", action="store_true", help="keep fill and tap cells")
    args = ap.parse_args(argv)
    try:
        module = parse(Path(args.verilog).read_text(), args.top)
        text, used, dropped = convert(module, cell_pins(Path(args.cells).read_text()),
                                      args.ports.split() if args.ports else None, args.keep_physical)
    except (NetlistError, OSError, ValueError) as err:
        print(f"verilog_to_spice: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {module['name']} from {args.verilog}\n" + text)
    print(f"{out}: {sum(1 for l in text.splitlines() if l.startswith('x'))} cells of {len(used)} kinds, "
          f"{dropped} fill and tap cells dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gates_spice.py   routed logic netlist as a SPICE subcircuit
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

SUBCKT = "shrydo_cal_gates"
MODULE = "shrydo_cal"

# Verilog port bits and their SPICE pins, in the subcircuit's order
PORTS = {
    "clk": "CLK",
    "refclk": "REFCLK",
    "rst": "RST",
    "trim[4]": "T4",
    "trim[3]": "T3",
    "trim[2]": "T2",
    "trim[1]": "T1",
    "trim[0]": "T0",
    "soft_start": "SOFT",
    "ready": "READY",
}

SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VIN"}

# Cells with no transistors, which may be absent from the kit's SPICE
PHYSICAL = re.compile(r"__(fill|tap\w*)_\d+$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit SPICE
# ----------------------------------------------------------------------

def read_subckts(path):
    """Pins and device count of every .subckt in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current}")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            subckts[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current]["devices"] += 1
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


# ----------------------------------------------------------------------
# Gate-level Verilog
# ----------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\\\S+)|(\d+'[bB][01xXzZ])|([A-Za-z_][\w$]*)|(\d+)|(\S))")


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    found = []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        escaped, constant, name, number, symbol = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif constant:
            found.append(("const", constant.lower()))
        elif name:
            found.append(("name", name))
        elif number:
            found.append(("number", number))
        else:
            found.append(("symbol", symbol))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unreadable text near {text[position:position + 40]!r}")
    return found


class Parser:
    def __init__(self, text, path):
        self.items = tokens(text)
        self.index = 0
        self.path = path

    def fail(self, message):
        near = " ".join(value for _, value in self.items[self.index:self.index + 6])
        raise NetlistError(f"{self.path}: {message} near {near!r}")

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value and item[1] != value):
            self.fail(f"expected {value or kind}")
        self.index += 1
        return item[1]

    def skip_statement(self):
        while self.take() != ";":
            pass

    def net(self):
        """A net, a bit of a bus or a constant; None for an empty pin."""
        kind, value = self.peek()
        if kind == "const":
            self.index += 1
            return value
        if kind == "symbol" and value == ")":
            return None
        name = self.take("name")
        if self.peek() == ("symbol", "["):
            self.take()
            bit = self.take("number")
            self.take("symbol", "]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        while self.peek() != ("name", "module"):
            if self.peek()[0] == "end":
                self.fail(f"no module {MODULE}")
            self.index += 1
        self.take()
        name = self.take("name")
        if name != MODULE:
            self.fail(f"module {name} is not {MODULE}")
        self.skip_statement()

        ports = []
        aliases = []
        instances = []
        while True:
            kind, word = self.peek()
            if word == "endmodule":
                break
            if kind == "end":
                self.fail("no endmodule")
            self.index += 1
            if word in ("input", "output", "inout"):
                ports.extend(self.declaration())
            elif word in ("wire", "supply0", "supply1"):
                self.skip_statement()
            elif word == "assign":
                left = self.net()
                self.take("symbol", "=")
                right = self.net()
                self.take("symbol", ";")
                aliases.append((left, right))
            elif kind == "name":
                instances.append(self.instance(word))
            else:
                self.fail("unexpected text")
        return ports, aliases, instances

    def declaration(self):
        width = None
        if self.peek() == ("symbol", "["):
            self.take()
            high = int(self.take("number"))
            self.take("symbol", ":")
            low = int(self.take("number"))
            self.take("symbol", "]")
            width = (high, low)
        names = [self.take("name")]
        while self.take("symbol") == ",":
            names.append(self.take("name"))
        bits = []
        for name in names:
            if width is None:
                bits.append(name)
            else:
                high, low = width
                step = -1 if high >= low else 1
                bits.extend(f"{name}[{bit}]" for bit in range(high, low + step, step))
        return bits

    def instance(self, cell):
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        while self.peek() != ("symbol", ")"):
            self.take("symbol", ".")
            pin = self.take("name")
            self.take("symbol", "(")
            if pin in pins:
                self.fail(f"{name} connects {pin} twice")
            pins[pin] = self.net()
            self.take("symbol", ")")
            if self.peek() != ("symbol", ")"):
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")
        return cell, name, pins


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    return Parser(text, path).module()


# ----------------------------------------------------------------------
# SPICE names
# ----------------------------------------------------------------------

class Names:
    """Legal SPICE names, unique in ngspice's case-insensitive sense."""

    def __init__(self, taken=()):
        self.given = {}
        self.used = {name.lower() for name in taken}

    def __call__(self, name, prefix=""):
        if name in self.given:
            return self.given[name]
        base = prefix + (re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n")

        # A name of digits alone can read as ground or a number
        if base[0].isdigit():
            base = "n" + base
        candidate = base
        count = 1
        while candidate.lower() in self.used:
            count += 1
            candidate = f"{base}_{count}"
        self.used.add(candidate.lower())
        self.given[name] = candidate
        return candidate


def resolve(aliases, ports):
    """Each net's representative, a port or constant where one is joined."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        return 0 if net in CONSTANTS else 1 if net in PORTS else 2

    for left, right in aliases:
        if left is None or right is None:
            raise NetlistError("assign with an empty side")
        a, b = find(left), find(right)
        if a == b:
            continue
        # A subcircuit pin can't be joined to another pin or a supply
        # without an element, so such an assign is refused
        if rank(a) < 2 and rank(b) < 2:
            raise NetlistError(f"assign joins {a} and {b}")
        if rank(b) < rank(a):
            a, b = b, a
        parent[b] = a
    return find


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------

def convert(netlist, library, output):
    subckts = read_subckts(library)
    ports, aliases, instances = read_netlist(netlist)

    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{netlist}: ports {sorted(ports)} are not those of {MODULE}")
    find = resolve(aliases, ports)

    nodes = Names(list(PORTS.values()) + ["VIN", "VSS", "0"])
    for port, pin in PORTS.items():
        nodes.given[port] = pin
    for constant, supply in CONSTANTS.items():
        nodes.given[constant] = supply
    devices = Names()

    lines = []
    skipped = 0
    for cell, name, pins in instances:
        subckt = subckts.get(cell)
        if subckt is None or subckt["devices"] == 0:
            if PHYSICAL.search(cell):
                skipped += 1
                continue
            state = "is missing from" if subckt is None else "has no devices in"
            raise NetlistError(f"cell {cell} of {name} {state} {library}")

        unknown = sorted(set(pins) - set(subckt["pins"]))
        if unknown:
            raise NetlistError(f"{name}: pins {unknown} are not pins of {cell} in {library}")

        connected = []
        for pin in subckt["pins"]:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            if net is None:
                connected.append(nodes(f"{name}/{pin}", "nc_"))
                continue
            net = find(net)
            if net.startswith(("1'", "0'")) and net not in CONSTANTS:
                raise NetlistError(f"{name}: {pin} is tied to {net}")
            connected.append(nodes(net))
        lines.append(" ".join([devices(name, "X")] + connected + [cell]))

    if not lines:
        raise NetlistError(f"{netlist}: no cells")

    text = [
        f"* {SUBCKT}: generated by flow/gates_spice.py from the flow's netlist",
        f"* {Path(netlist).resolve()}",
        f"* {len(lines)} cells, {skipped} without devices left out",
        "",
        f".include {Path(library).resolve()}",
        "",
        f".subckt {SUBCKT} VIN VSS {' '.join(PORTS.values())}",
        *lines,
        f".ends {SUBCKT}",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))
    return len(lines), skipped


def main(argv):
    if len(argv) != 4:
        print("usage: gates_spice.py NETLIST.v KIT.spice OUTPUT.spice", file=sys.stderr)
        return 2
    try:
        cells, skipped = convert(*argv[1:])
    except NetlistError as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    print(f"gates_spice: {cells} cells written to {argv[3]}, {skipped} without devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

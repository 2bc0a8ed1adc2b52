# ============================================================================
# gates.py  Yosys gate netlist to SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER_PINS = {"VDD": "vdd", "VSS": "vss"}

# Cell pins that may be left open in the Verilog. Every other pin must be
# connected, because a floating input would leave its gate undefined.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO", "SH"}

TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO", "tie_lo"),
             "1": ("sg13g2_tiehi", "L_HI", "tie_hi")}
BUFFER_CELL = ("sg13g2_buf_1", "A", "X")

KEYWORDS = {"always", "initial", "reg", "supply0", "supply1", "tri", "parameter",
            "localparam", "function", "task", "generate", "specify", "defparam"}

# Wire load "0_1k" of the kit's Liberty files (sg13g2_stdcell_*.lib), which
# the library's own selection gives to a block under 635 um2. Lengths in um
# against fanout, extended by the slope, and capacitance in fF per um.
KIT_WIRE_LOAD = {"name": "0_1k",
                 "lengths": [(1, 6.43), (5, 38.56), (20, 146.8)],
                 "slope": 7.387,
                 "capacitance": 0.1}
WIRE_CELL = "cparasitic"

# Every flip-flop is a copy of the kit's cell with 10 fF of the kit's
# cparasitic on each inner node. Without it the solver stops at the amp
# flip-flop's data input near a clock edge or the release of reset, where the
# PSP model's charge is not smooth as the input transistor's source and drain
# exchange at Vds = 0 (doc/notes/sequencer-timestep-stops.md). The pins and
# the nets between the cells are left as they are. The copy is named after the
# block, because signoff looks up any cell named like the kit's in the kit's
# library.
FLOP_LOAD = {"clock_pin": "CLK", "data_pin": "D", "capacitance": "10f"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=\#])
  | (?P<operator>[~!&|^?+\-*/%<>])
""", re.VERBOSE)


class GateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell ports
# ----------------------------------------------------------------------------

def read_cell_ports(path):
    """Map every cell name of a SPICE library to its ordered port list."""
    cells = {name: cell["ports"] for name, cell in read_cell_netlists(path).items()}
    if not cells:
        raise GateError(f"no .subckt found in cell library {path}")
    return cells


def read_cell_netlists(path):
    """Map every cell name of a SPICE library to its ports and device lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GateError(f"cannot read cell library {path}: {error}")

    text = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word],
                              "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(" ".join(words))
    return cells


def default_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateError("PDK_ROOT is not set and no --cells library was given")
    return os.path.join(root, KIT_CELLS)


# ----------------------------------------------------------------------------
# Tokenizer
# ----------------------------------------------------------------------------

def strip_comments(text):
    """Blank out comments and attributes, keeping line breaks for messages."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", blank, text)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GateError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind, value = "name", value[1:]
        elif kind == "number":
            value = re.sub(r"\s", "", value)
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Stream:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        if index < len(self.tokens):
            return self.tokens[index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = repr(value) if value is not None else kind
            raise GateError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False

    def line(self):
        return self.peek()[2]


# ----------------------------------------------------------------------------
# Verilog parser
# ----------------------------------------------------------------------------

def parse_integer(stream):
    kind, value, line = stream.take()
    if kind != "number" or "'" in value:
        raise GateError(f"line {line}: expected a plain integer, found {value!r}")
    return int(value)


def parse_range(stream):
    """Return the declared bit indices, msb first, or None for a scalar."""
    if not stream.accept("["):
        return None
    msb = parse_integer(stream)
    stream.take(":")
    lsb = parse_integer(stream)
    stream.take("]")
    step = 1 if lsb >= msb else -1
    return list(range(msb, lsb + step, step))


def parse_expression(stream):
    """Parse a net expression into ('kind', ...) nodes, resolved later."""
    kind, value, line = stream.peek()
    if kind == "number":
        stream.take()
        return ("const", value, line)
    if kind == "name":
        stream.take()
        if stream.accept("["):
            high = parse_integer(stream)
            if stream.accept(":"):
                low = parse_integer(stream)
                stream.take("]")
                return ("part", value, high, low, line)
            stream.take("]")
            return ("bit", value, high, line)
        return ("whole", value, line)
    if stream.accept("{"):
        parts = [parse_expression(stream)]
        while stream.accept(","):
            parts.append(parse_expression(stream))
        stream.take("}")
        return ("concat", parts, line)
    if kind == "operator":
        raise GateError(f"line {line}: cannot resolve the operator {value!r}, "
                        "only net aliases and constants are supported")
    raise GateError(f"line {line}: cannot read net expression at {value!r}")


def parse_module(text):
    stream = Stream(tokenize(strip_comments(text)))
    module = {"name": None, "ports": [], "directions": {}, "widths": {},
              "assigns": [], "cells": []}

    if stream.peek()[1] != "module":
        raise GateError(f"line {stream.line()}: expected 'module', found {stream.peek()[1]!r}")
    stream.take("module")
    module["name"] = stream.take(kind="name")[1]

    # header, plain or ANSI
    if stream.accept("("):
        if not stream.accept(")"):
            while True:
                if stream.peek()[1] in ("input", "output", "inout"):
                    parse_declaration(stream, module, header=True)
                else:
                    module["ports"].append(stream.take(kind="name")[1])
                if stream.accept(")"):
                    break
                stream.take(",")
    stream.take(";")

    # body
    while True:
        kind, value, line = stream.peek()
        if kind == "end":
            raise GateError(f"line {line}: missing 'endmodule'")
        if value == "endmodule":
            stream.take()
            break
        if value in ("input", "output", "inout", "wire"):
            parse_declaration(stream, module, header=False)
        elif value == "assign":
            parse_assign(stream, module)
        elif kind == "name" and value not in KEYWORDS and (
                stream.peek(1)[0] == "name" or stream.peek(1)[1] == "#"):
            parse_cell(stream, module)
        else:
            raise GateError(f"line {line}: unsupported statement starting with {value!r}")

    if stream.peek()[0] != "end":
        raise GateError(f"line {stream.line()}: only one module per netlist is supported")
    return module


def parse_declaration(stream, module, header):
    keyword = stream.take(kind="name")[1]
    if keyword != "wire" and stream.peek()[1] == "wire":
        stream.take()
    bits = parse_range(stream)
    while True:
        kind, name, line = stream.take(kind="name")
        if keyword == "wire":
            if name not in module["widths"]:
                module["widths"][name] = bits
        else:
            if header:
                module["ports"].append(name)
            module["directions"][name] = keyword
            module["widths"][name] = bits
        if header:
            # an ANSI header lists one name per declaration
            return
        if stream.accept(";"):
            return
        if stream.peek()[1] == "=":
            raise GateError(f"line {line}: net declaration assignment to {name!r} is not supported")
        stream.take(",")


def parse_assign(stream, module):
    stream.take("assign")
    while True:
        line = stream.line()
        left = parse_expression(stream)
        stream.take("=")
        right = parse_expression(stream)
        if stream.peek()[1] not in (";", ","):
            raise GateError(f"line {line}: cannot resolve assign, "
                            f"unexpected {stream.peek()[1]!r} after the right-hand side")
        module["assigns"].append((left, right, line))
        if stream.accept(";"):
            return
        stream.take(",")


def parse_cell(stream, module):
    cell, line = stream.take(kind="name")[1:]
    if stream.peek()[1] == "#":
        raise GateError(f"line {line}: parameters on cell {cell!r} are not supported")
    instance = stream.take(kind="name")[1]
    stream.take("(")
    pins = {}
    if not stream.accept(")"):
        while True:
            if not stream.accept("."):
                raise GateError(f"line {stream.line()}: cell {instance!r} uses positional "
                                "connections, only named pins can be mapped")
            pin = stream.take(kind="name")[1]
            stream.take("(")
            pins[pin] = None if stream.peek()[1] == ")" else parse_expression(stream)
            stream.take(")")
            if stream.accept(")"):
                break
            stream.take(",")
    stream.take(";")
    module["cells"].append({"cell": cell, "name": instance, "pins": pins, "line": line})


# ----------------------------------------------------------------------------
# Bits and nets
# ----------------------------------------------------------------------------

def bit_key(name, index):
    # A tab cannot occur in a Verilog name, so a bus bit never matches an
    # escaped scalar name such as \\data[0].
    return name if index is None else f"{name}\t{index}"


def shown(key):
    return re.sub(r"\t(\d+)$", r"[\1]", key)


def expression_bits(expression, widths):
    """Flatten an expression into a list of bit keys and constants '0'/'1'."""
    kind = expression[0]
    line = expression[-1]
    if kind == "const":
        return constant_bits(expression[1], line)
    if kind == "concat":
        bits = []
        for part in expression[1]:
            bits.extend(expression_bits(part, widths))
        return bits
    name = expression[1]
    if name not in widths:
        raise GateError(f"line {line}: net {name!r} is not declared")
    declared = widths[name]
    if kind == "whole":
        return [name] if declared is None else [bit_key(name, i) for i in declared]
    if declared is None:
        raise GateError(f"line {line}: bit select on scalar net {name!r}")
    if kind == "bit":
        selected = [expression[2]]
    else:
        high, low = expression[2], expression[3]
        step = 1 if low >= high else -1
        selected = list(range(high, low + step, step))
    for index in selected:
        if index not in declared:
            raise GateError(f"line {line}: bit {index} is outside bus {name!r}")
    return [bit_key(name, i) for i in selected]


def constant_bits(text, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        return list(bin(int(text))[2:].zfill(32))
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise GateError(f"line {line}: constant {text!r} has x or z bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return list(bin(value)[2:].zfill(width)[-width:])


def spice_name(key):
    name = re.sub(r"\t(\d+)$", r"_\1", key)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of aliased bits, one SPICE net per group."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        result = {}
        for key in list(self.parent):
            result.setdefault(self.find(key), []).append(key)
        return result


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(text, cells, source="netlist", wire_load=None, flop_load=None, netlists=None):
    design = resolve(text)
    lines = [instance_line(instance, instance["pins"], cells) for instance in design["cells"]]

    ports = design["ports"]
    wires = wire_lines(lines, ports, wire_load) if wire_load else []
    copies = []
    if flop_load:
        lines, copies = loaded_flops(lines, cells, netlists or {}, flop_load, design["name"])

    instance_names = [line[0].lower() for line in lines + wires]
    for name in set(instance_names):
        if instance_names.count(name) > 1:
            raise GateError(f"two instances map to the SPICE name {name!r}")

    model = f"wire-load model {wire_load['name']}" if wire_load else ""
    return render(design["name"], ports, lines, source, wires, model, copies)


def resolve(text):
    """Module name, SPICE port names and directions, and every cell with its pin nets.

    Aliased bits share one net, a constant on a pin becomes a tie cell and an
    output shorted to another port gets a buffer, so the cells listed are
    the whole netlist.
    """
    module = parse_module(text)
    widths = module["widths"]

    for port in module["ports"]:
        if port not in module["directions"]:
            raise GateError(f"port {port!r} has no direction")
        if module["directions"][port] == "inout":
            raise GateError(f"inout port {port!r} cannot be mapped")
    port_bits = []
    direction = {}
    for port in module["ports"]:
        declared = widths[port]
        for bit in [port] if declared is None else [bit_key(port, i) for i in declared]:
            port_bits.append(bit)
            direction[bit] = module["directions"][port]

    nets = Nets()
    for bit in port_bits:
        nets.find(bit)
    for name, declared in widths.items():
        for bit in ([name] if declared is None else [bit_key(name, i) for i in declared]):
            nets.find(bit)

    # aliases and constants
    for left, right, line in module["assigns"]:
        left_bits = expression_bits(left, widths)
        right_bits = expression_bits(right, widths)
        if right[0] == "const":
            right_bits = (["0"] * len(left_bits) + right_bits)[-len(left_bits):]
        if len(left_bits) != len(right_bits):
            raise GateError(f"line {line}: assign widths differ "
                            f"({len(left_bits)} and {len(right_bits)} bits), cannot flatten")
        for target, value in zip(left_bits, right_bits):
            if target in ("0", "1"):
                raise GateError(f"line {line}: assign to a constant")
            nets.join(target, "'" + value if value in ("0", "1") else value)

    # cell pins, constants on pins become tie nets
    for instance in module["cells"]:
        for pin, expression in instance["pins"].items():
            if expression is None:
                continue
            bits = expression_bits(expression, widths)
            if len(bits) != 1:
                raise GateError(f"line {instance['line']}: pin {pin} of {instance['name']!r} "
                                f"is connected to {len(bits)} bits, cannot flatten the bus")
            if bits[0] in ("0", "1"):
                nets.find("'" + bits[0])

    # one name per group
    names = {}
    group_net = {}
    extra_cells = []
    for root, members in nets.groups().items():
        constant = [member[1] for member in members if member.startswith("'")]
        ports = [member for member in port_bits if member in members]
        inputs = [port for port in ports if direction[port] == "input"]
        outputs = [port for port in ports if direction[port] == "output"]
        if len(constant) > 1:
            raise GateError("constants 0 and 1 are joined by assigns")
        if len(inputs) > 1:
            raise GateError(f"input ports {', '.join(map(shown, inputs))} are joined by assigns")
        if constant and inputs:
            raise GateError(f"input port {shown(inputs[0])} is assigned a constant")

        if inputs:
            driver = inputs[0]
        elif outputs:
            driver = outputs[0]
        elif constant:
            driver = None
        else:
            driver = sorted(members, key=lambda key: (key.startswith("_"), key))[0]
        net = TIE_CELLS[constant[0]][2] if driver is None else spice_name(driver)
        group_net[root] = net
        for member in members:
            names[member] = net

        if constant:
            cell, pin, _ = TIE_CELLS[constant[0]]
            extra_cells.append({"cell": cell, "name": TIE_CELLS[constant[0]][2],
                                "pins": {pin: net}, "line": 0})
        # a port shorted to another port needs a driver of its own
        for output in outputs:
            if output != driver:
                names[output] = spice_name(output)
                group_net[output + " buffered"] = names[output]
                cell, pin_in, pin_out = BUFFER_CELL
                extra_cells.append({"cell": cell, "name": "buffer_" + spice_name(output),
                                    "pins": {pin_in: net, pin_out: spice_name(output)},
                                    "line": 0})

    check_collisions(group_net, port_bits)

    resolved = []
    for instance in module["cells"]:
        connections = {}
        for pin, expression in instance["pins"].items():
            if expression is None:
                connections[pin] = None
                continue
            bit = expression_bits(expression, widths)[0]
            connections[pin] = names["'" + bit] if bit in ("0", "1") else names[bit]
        resolved.append({**instance, "pins": connections})

    return {"name": module["name"],
            "ports": [spice_name(bit) for bit in port_bits],
            "directions": {spice_name(bit): direction[bit] for bit in port_bits},
            "cells": resolved + extra_cells}


def check_collisions(group_net, port_bits):
    """Distinct groups must not collapse into one name, and SPICE ignores case."""
    owner = {}
    for group, net in group_net.items():
        folded = net.lower()
        if folded in ("vdd", "vss"):
            raise GateError(f"net {shown(group)!r} collides with the supply net {folded!r}")
        if folded in owner:
            raise GateError(f"nets {shown(owner[folded])!r} and {shown(group)!r} both map to {folded!r}")
        owner[folded] = group
    for bit in port_bits:
        if spice_name(bit).lower() in ("vdd", "vss"):
            raise GateError(f"port {shown(bit)!r} collides with a supply port")


def instance_line(instance, connections, cells):
    cell = instance["cell"]
    where = f"line {instance['line']}: " if instance["line"] else ""
    if cell not in cells:
        raise GateError(f"{where}unknown cell {cell!r} (instance {instance['name']!r})")
    ports = cells[cell]
    by_upper = {port.upper(): port for port in ports}
    for pin in connections:
        if pin.upper() not in by_upper:
            raise GateError(f"{where}cell {cell} has no port {pin!r} "
                            f"(instance {instance['name']!r})")
    given = {pin.upper(): net for pin, net in connections.items()}

    nodes = []
    for port in ports:
        net = given.get(port.upper())
        if net is None and port.upper() in POWER_PINS:
            net = POWER_PINS[port.upper()]
        if net is None:
            if port.upper() not in OUTPUT_PINS:
                raise GateError(f"{where}input {port} of instance {instance['name']!r} "
                                "is not connected")
            net = f"open_{spice_name(instance['name']).strip('_')}_{port.lower()}"
        nodes.append(net)
    return ("x" + spice_name(instance["name"]), nodes, cell)


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------

def wire_length(fanout, wire_load):
    """Length in um from the fanout table, linear between its points."""
    points = wire_load["lengths"]
    if fanout <= points[0][0]:
        return points[0][1]
    for (low, low_length), (high, high_length) in zip(points, points[1:]):
        if fanout <= high:
            return low_length + (high_length - low_length) * (fanout - low) / (high - low)
    last, last_length = points[-1]
    return last_length + wire_load["slope"] * (fanout - last)


def wire_lines(lines, ports, wire_load):
    """One estimated wire capacitor to vss on every signal net.

    The fanout is the number of pins on the net less its driver, and a port
    counts as a pin, so an output leaving the block adds one load. Open
    outputs and the supplies get none.
    """
    pins = {}
    for _, nodes, _ in lines:
        for net in nodes:
            pins[net] = pins.get(net, 0) + 1
    for port in ports:
        pins[port] = pins.get(port, 0) + 1

    wires = []
    for net in sorted(pins):
        if net in POWER_PINS.values() or pins[net] < 2:
            continue
        fanout = pins[net] - 1
        femtofarads = wire_length(fanout, wire_load) * wire_load["capacitance"]
        wires.append(("xwire_" + net, [net, "vss"], f"{WIRE_CELL} c={femtofarads:.3f}f"))
    return wires


# ----------------------------------------------------------------------------
# Loaded flip-flops
# ----------------------------------------------------------------------------

def device_nodes(line):
    """Nodes of one device line of a kit cell."""
    words = line.split()
    if words[0][0].lower() == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return words[1:plain[-1]]
    return words[1:3]


def loaded_cell(cell, name, netlist, flop_load):
    """The kit's cell under a new name, with a capacitor on each inner node."""
    ports = netlist["ports"]
    inner = set()
    for line in netlist["lines"]:
        inner.update(device_nodes(line))
    inner -= set(ports)
    supplies = [port for port in ports if port.upper() in POWER_PINS]
    ground = [port for port in supplies if port.upper() == "VSS"]
    if not ground:
        raise GateError(f"cell {cell} has no VSS pin for its node loads")

    text = [f".subckt {name} {' '.join(ports)}"] + list(netlist["lines"])
    for node in sorted(inner - set(supplies), key=str.lower):
        text.append(f"xnode_{node} {node} {ground[0]} {WIRE_CELL} c={flop_load['capacitance']}")
    text.append(f".ends {name}")
    return text


def loaded_flops(lines, cells, netlists, flop_load, block):
    """Point every flip-flop instance at a loaded copy of its cell."""
    clock = flop_load["clock_pin"].upper()
    data = flop_load["data_pin"].upper()
    flops = sorted({cell for _, _, cell in lines
                    if {clock, data} <= {port.upper() for port in cells[cell]}})

    copies = []
    for cell in flops:
        if cell not in netlists or not netlists[cell]["lines"]:
            raise GateError(f"no transistor netlist of flip-flop cell {cell}")
        if [port.upper() for port in netlists[cell]["ports"]] != \
                [port.upper() for port in cells[cell]]:
            raise GateError(f"the ports of cell {cell} differ between its libraries")
        copies.append(loaded_cell(cell, f"{block}_{cell}", netlists[cell], flop_load))

    renamed = [(instance, nodes, f"{block}_{cell}" if cell in flops else cell)
               for instance, nodes, cell in lines]
    return renamed, copies


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def render(name, ports, lines, source, wires=(), wire_model="", copies=()):
    width_name = max([len(line[0]) for line in list(lines) + list(wires)] + [1])
    text = [f"* generated by ermsha/gates.py from the Yosys netlist {source}, "
            "not edited by hand"]
    if copies:
        text.append("* Kit flip-flops with a solver load on each inner node")
    for copy in copies:
        text.extend(copy)
    text.append(f".subckt {name} {' '.join(ports)} vdd vss")
    for instance, nodes, cell in lines:
        text.append(f"{instance:<{width_name}} {' '.join(nodes)} {cell}")
    if wires:
        text.append(f"* Estimated wire loads, {wire_model}")
    for instance, nodes, cell in wires:
        text.append(f"{instance:<{width_name}} {' '.join(nodes)} {cell}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.gates",
                                     description="Yosys gate netlist to SPICE subcircuit")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", help="SPICE cell library (default: the sg13g2 kit)")
    parser.add_argument("--no-wire-load", action="store_true",
                        help="leave out the estimated wire capacitors")
    parser.add_argument("--kit-flops", action="store_true",
                        help="use the kit's flip-flops without the inner node loads")
    options = parser.parse_args(argv)
    wire_load = None if options.no_wire_load else KIT_WIRE_LOAD
    flop_load = None if options.kit_flops else FLOP_LOAD

    try:
        library = options.cells or default_cell_library()
        cells = read_cell_ports(library)
        netlists = read_cell_netlists(library) if flop_load else None
        try:
            with open(options.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise GateError(f"cannot read {options.verilog}: {error}")
        result = convert(text, cells, source=options.verilog, wire_load=wire_load,
                         flop_load=flop_load, netlists=netlists)
    except GateError as error:
        print(f"ermsha.gates: {options.verilog}: {error}", file=sys.stderr)
        return 1

    with open(options.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# digital.py  Yosys gate netlist to XSPICE logic subcircuit
# ============================================================================

import argparse
import os
import re
import sys

from ermsha import gates

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The input bridges read the clock at the breakpoint that the harness puts
# exactly at vdd/2 on each edge, so the threshold sits 1 uV below it. With a
# bridge delay of 1 ps the edges split between two solver time points 1 ps
# apart, and 50 ps keeps each one on its breakpoint.
INPUT_BRIDGE = {"threshold": "{vdd/2-1u}", "delay": "50p"}

# The bridges and the flip-flop add 62 ps that no corner scales, so they are
# kept short (1 ps is the least that d_dff takes). The rest of the clock to
# output delay comes from the output drivers, kit cells on the block's supply.
GATE_DELAY = "10p"
FLOP_DELAY = "1p"
OUTPUT_RAMP = "20p"

# Each output is driven from its bridge through kit cells with their inputs
# tied, and the kit's cparasitic on the nodes between them. The stacked PMOS
# of the NOR gates slow down at the cold corners as the gate netlist's
# flip-flop does, which an inverter chain does not, and the two loads set the
# rising and falling delay apart (doc/notes/sequencer-as-logic.md).
OUTPUT_DRIVER = [("sg13g2_nor2_1", "7.7f"), ("sg13g2_nor3_1", "10.7f"),
                 ("sg13g2_nor2_1", "7.7f"), ("sg13g2_inv_1", None)]

CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
SEQUENTIAL_GROUPS = {"latch", "statetable", "ff_bank", "latch_bank"}
FLOP_ATTRIBUTES = {"clocked_on", "next_state", "clear", "preset"}

GATES = {"and": "d_and", "or": "d_or", "xor": "d_xor",
         "nand": "d_nand", "nor": "d_nor", "xnor": "d_xnor",
         "not": "d_inverter", "buffer": "d_buffer"}


class LogicError(gates.GateError):
    pass


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(r"""
    (?P<space>\s+|\\\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.VERBOSE | re.DOTALL)


def liberty_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise LogicError(f"Liberty: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("word", match.group(0)[1:-1].replace("\\\n", "")))
        elif kind in ("punct", "word"):
            tokens.append((kind, match.group(0)))
        position = match.end()
    return tokens


def parse_group(tokens, index):
    """Statements up to the closing brace: (attributes, [(kind, args, group)])."""
    attributes = {}
    groups = []
    while index < len(tokens):
        kind, value = tokens[index]
        if value == "}":
            return attributes, groups, index + 1
        if kind != "word":
            raise LogicError(f"Liberty: unexpected {value!r}")
        name = value
        index += 1
        if tokens[index][1] == ":":
            index += 1
            words = []
            while tokens[index][1] != ";":
                words.append(tokens[index][1])
                index += 1
            attributes[name] = " ".join(words)
            index += 1
        elif tokens[index][1] == "(":
            index += 1
            arguments = []
            while tokens[index][1] != ")":
                if tokens[index][1] != ",":
                    arguments.append(tokens[index][1])
                index += 1
            index += 1
            if index < len(tokens) and tokens[index][1] == "{":
                inner_attributes, inner_groups, index = parse_group(tokens, index + 1)
                groups.append((name, arguments, (inner_attributes, inner_groups)))
            else:
                attributes.setdefault(name, " ".join(arguments))
                if index < len(tokens) and tokens[index][1] == ";":
                    index += 1
        else:
            raise LogicError(f"Liberty: statement {name!r} has neither ':' nor '('")
    raise LogicError("Liberty: a group is not closed")


def cell_text(text, cell):
    """Body of one cell group, found by brace matching outside comments and strings."""
    match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not match:
        return None
    depth = 1
    position = match.end()
    skip = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.DOTALL)
    while depth:
        found = skip.search(text, position)
        if not found:
            raise LogicError(f"Liberty: cell {cell} is not closed")
        if found.group(0) == "{":
            depth += 1
        elif found.group(0) == "}":
            depth -= 1
        position = found.end()
    return text[match.end():position - 1]


def read_liberty_cells(path, names):
    """Pins, directions, functions, input capacitances and flip-flop groups of
    the named cells, with capacitances in farads."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LogicError(f"cannot read Liberty file {path}: {error}")

    unit = re.search(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(2).lower() not in CAPACITANCE_UNITS:
        raise LogicError(f"Liberty file {path} has no capacitive_load_unit in pf or ff")
    farads = float(unit.group(1)) * CAPACITANCE_UNITS[unit.group(2).lower()]

    cells = {}
    for name in sorted(names):
        body = cell_text(text, name)
        if body is None:
            raise LogicError(f"cell {name} is not in the Liberty file {path}")
        tokens = liberty_tokens(body)
        try:
            _, groups, index = parse_group(tokens + [("punct", "}")], 0)
        except IndexError:
            raise LogicError(f"Liberty: cell {name} ends inside a statement")
        if index != len(tokens) + 1:
            raise LogicError(f"Liberty: cell {name} has text after its last group")
        cells[name] = liberty_cell(name, groups, farads)
    return cells


def liberty_cell(name, groups, farads):
    pins = {}
    flops = []
    for kind, arguments, (attributes, _) in groups:
        if kind == "pin":
            for pin in arguments:
                if "three_state" in attributes:
                    raise LogicError(f"cell {name}: tristate pin {pin} is not supported")
                pins[pin] = {"direction": attributes.get("direction"),
                             "function": attributes.get("function")}
                if "capacitance" in attributes:
                    try:
                        pins[pin]["capacitance"] = float(attributes["capacitance"]) * farads
                    except ValueError:
                        raise LogicError(f"cell {name}: pin {pin} capacitance "
                                         f"{attributes['capacitance']!r} is not a number")
        elif kind in ("bus", "bundle"):
            raise LogicError(f"cell {name}: {kind} pins are not supported")
        elif kind in SEQUENTIAL_GROUPS:
            raise LogicError(f"cell {name}: a {kind} group is not supported")
        elif kind == "ff":
            unknown = set(attributes) - FLOP_ATTRIBUTES
            if unknown:
                raise LogicError(f"cell {name}: ff attribute {sorted(unknown)[0]} is not supported")
            for needed in ("clocked_on", "next_state"):
                if needed not in attributes:
                    raise LogicError(f"cell {name}: ff group without {needed}")
            if "clear" in attributes and "preset" in attributes:
                raise LogicError(f"cell {name}: ff with both clear and preset is not supported")
            if len(arguments) != 2:
                raise LogicError(f"cell {name}: ff group needs two state names")
            flops.append({"states": arguments, **attributes})
    if len(flops) > 1:
        raise LogicError(f"cell {name}: more than one ff group")
    for pin, info in pins.items():
        if info["direction"] not in ("input", "output"):
            raise LogicError(f"cell {name}: pin {pin} has direction {info['direction']!r}")
        if info["direction"] == "output" and info["function"] is None:
            raise LogicError(f"cell {name}: output {pin} has no function")
    return {"pins": pins, "flop": flops[0] if flops else None}


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])"
                            r"|(?P<operator>[!'*&+|^()]))")


def parse_function(text):
    """A Liberty function as nested tuples: ('pin', name), ('const', 0|1),
    ('not', x), ('and', [..]), ('or', [..]) or ('xor', [..])."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot parse function {text!r} at {text[position:]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not tokens:
        raise LogicError("empty function")

    stream = {"index": 0}

    def peek():
        index = stream["index"]
        return tokens[index] if index < len(tokens) else ("end", "")

    def take():
        token = peek()
        stream["index"] += 1
        return token

    def disjunction():
        terms = [conjunction()]
        while peek()[1] in ("+", "|"):
            take()
            terms.append(conjunction())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def conjunction():
        factors = [exclusive()]
        while peek()[1] in ("*", "&") or peek()[0] in ("name", "constant") or peek()[1] in ("(", "!"):
            if peek()[1] in ("*", "&"):
                take()
            factors.append(exclusive())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def exclusive():
        terms = [unary()]
        while peek()[1] == "^":
            take()
            terms.append(unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def unary():
        kind, value = take()
        if value == "!":
            node = ("not", unary())
        elif kind == "name":
            node = ("pin", value)
        elif kind == "constant":
            node = ("const", int(value))
        elif value == "(":
            node = disjunction()
            if take()[1] != ")":
                raise LogicError(f"unbalanced parentheses in function {text!r}")
        else:
            raise LogicError(f"cannot parse function {text!r} at {value!r}")
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    tree = disjunction()
    if peek()[0] != "end":
        raise LogicError(f"cannot parse function {text!r} at {peek()[1]!r}")
    return tree


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

class Logic:
    """XSPICE primitives of one block, on nets named logic_<net>."""

    def __init__(self):
        self.lines = []
        self.kinds = set()
        self.count = {}

    def internal(self, owner):
        """A new net inside one cell, and the name of the gate that drives it."""
        self.count[owner] = self.count.get(owner, 0) + 1
        name = f"{owner}_{self.count[owner]}"
        return f"logic_{name}", name

    def add(self, instance, kind, nodes):
        self.kinds.add(kind)
        self.lines.append((f"a{instance}", nodes, f"logic_{kind}"))

    def operand(self, node, nets, owner):
        """A net for the node, inverted in place where it is a negated pin."""
        if node[0] == "pin":
            return nets(node[1])
        if node[0] == "not" and node[1][0] == "pin":
            return "~" + nets(node[1][1])
        net, instance = self.internal(owner)
        self.drive(node, net, nets, owner, instance)
        return net

    def drive(self, node, output, nets, owner, instance):
        """Primitives that drive output with the node's value."""
        kind = node[0]
        if kind == "not" and node[1][0] in ("and", "or", "xor"):
            gate = {"and": "nand", "or": "nor", "xor": "xnor"}[node[1][0]]
            inputs = [self.operand(term, nets, owner) for term in node[1][1]]
            self.add(instance, gate, [vector(inputs), output])
        elif kind == "not" and node[1][0] == "not":
            self.drive(node[1][1], output, nets, owner, instance)
        elif kind == "not" and node[1][0] == "const":
            self.add(instance, "zero" if node[1][1] else "one", [output])
        elif kind == "not":
            self.add(instance, "not", [self.operand(node[1], nets, owner), output])
        elif kind in ("and", "or", "xor"):
            inputs = [self.operand(term, nets, owner) for term in node[1]]
            self.add(instance, kind, [vector(inputs), output])
        elif kind == "pin":
            self.add(instance, "buffer", [nets(node[1]), output])
        elif kind == "const":
            self.add(instance, "one" if node[1] else "zero", [output])
        else:
            raise LogicError(f"cannot map function node {kind!r}")


def vector(nets):
    return "[" + " ".join(nets) + "]"


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(text, liberty, netlists, source="netlist", liberty_source="Liberty",
            name=None, driver=None):
    design = gates.resolve(text)
    name = name or design["name"]
    driver = driver or OUTPUT_DRIVER
    check_driver(driver, liberty, netlists)

    # Each driver cell is a copy of the kit's under the block's name, so that
    # the block needs no cell library and signoff does not look it up in the kit.
    definitions = []
    for cell in sorted({cell for cell, _ in driver}):
        definitions.append([f".subckt {name}_{cell} {' '.join(netlists[cell]['ports'])}"]
                           + list(netlists[cell]["lines"]) + [f".ends {name}_{cell}"])

    logic = Logic()
    for instance in design["cells"]:
        cell = instance["cell"]
        where = f"line {instance['line']}: " if instance["line"] else ""
        if cell not in liberty:
            raise LogicError(f"{where}unknown cell {cell!r} (instance {instance['name']!r})")
        map_cell(logic, instance, liberty[cell], where)

    ports = design["ports"]
    inputs = [port for port in ports if design["directions"][port] == "input"]
    outputs = [port for port in ports if design["directions"][port] == "output"]
    analog = []
    for port in inputs:
        logic.lines.append((f"a_input_{port}", [f"[{port}]", f"[logic_{port}]"], "logic_input"))
    for port in outputs:
        logic.lines.append((f"a_output_{port}", [f"[logic_{port}]", f"[drive_{port}_0]"],
                            "logic_output"))
        analog += driver_lines(port, driver, liberty, netlists, name)
        analog.append((f"xload_{port}", [port, "vss"],
                       f"{gates.WIRE_CELL} c={port_load(port, design, liberty) * 1e15:.3f}f"))

    names = [row[0].lower() for row in logic.lines + analog]
    for instance in set(names):
        if names.count(instance) > 1:
            raise LogicError(f"two primitives map to the name {instance!r}")
    return render(name, ports, logic, analog, source, liberty_source, driver, definitions)


def map_cell(logic, instance, cell, where):
    pins = cell["pins"]
    connections = instance["pins"]
    owner = gates.spice_name(instance["name"])
    by_upper = {pin.upper(): pin for pin in pins}
    for pin in connections:
        if pin.upper() not in by_upper:
            raise LogicError(f"{where}cell {instance['cell']} has no pin {pin!r} "
                             f"(instance {instance['name']!r})")
    given = {by_upper[pin.upper()]: net for pin, net in connections.items()}
    for pin, info in pins.items():
        if info["direction"] == "input" and given.get(pin) is None:
            raise LogicError(f"{where}input {pin} of instance {instance['name']!r} is not connected")

    states = {}
    flop = cell["flop"]
    if flop:
        for state in flop["states"]:
            states[state] = None

    def nets(name):
        if name in states:
            if states[name] is None:
                states[name] = logic.internal(owner)[0]
            return states[name]
        if name not in pins or pins[name]["direction"] != "input":
            raise LogicError(f"{where}function of {instance['cell']} names {name!r}, "
                             "which is neither an input nor a state")
        return "logic_" + given[name]

    functions = {}
    for pin, info in pins.items():
        if info["direction"] == "output" and given.get(pin) is not None:
            try:
                functions[pin] = parse_function(info["function"])
            except LogicError as error:
                raise LogicError(f"{where}cell {instance['cell']} pin {pin}: {error}")

    # a state read as it is drives its output pin directly
    for pin, tree in list(functions.items()):
        if tree[0] == "pin" and tree[1] in states and states[tree[1]] is None:
            states[tree[1]] = "logic_" + given[pin]
            del functions[pin]

    for pin, tree in sorted(functions.items()):
        suffix = "" if len(functions) == 1 and not flop else f"_{pin.lower()}"
        logic.drive(tree, "logic_" + given[pin], nets, owner, owner + suffix)

    if flop:
        parsed = {}
        for key in ("clocked_on", "next_state", "clear", "preset"):
            if key in flop:
                try:
                    parsed[key] = parse_function(flop[key])
                except LogicError as error:
                    raise LogicError(f"{where}cell {instance['cell']} ff {key}: {error}")
        data = logic.operand(parsed["next_state"], nets, owner)
        clock = logic.operand(parsed["clocked_on"], nets, owner)
        preset = logic.operand(parsed["preset"], nets, owner) if "preset" in parsed else "NULL"
        clear = logic.operand(parsed["clear"], nets, owner) if "clear" in parsed else "NULL"
        true, inverted = (states[state] or "NULL" for state in flop["states"])
        logic.add(owner + "_ff", "flop", [data, clock, preset, clear, true, inverted])


def port_load(port, design, liberty):
    """Load of an output net inside the block, in farads.

    The block's own cells read the output inside the logic, so their input
    capacitance from the Liberty file and the net's estimated wire load are
    placed on the port, where the gate netlist has them.
    """
    pins = 1
    capacitance = 0.0
    for instance in design["cells"]:
        cell = liberty[instance["cell"]]
        for pin, net in instance["pins"].items():
            if net != port:
                continue
            pins += 1
            info = cell["pins"][next(name for name in cell["pins"] if name.upper() == pin.upper())]
            if info["direction"] == "input":
                if "capacitance" not in info:
                    raise LogicError(f"cell {instance['cell']}: input {pin} has no capacitance")
                capacitance += info["capacitance"]
    wire = gates.wire_length(pins - 1, gates.KIT_WIRE_LOAD) * gates.KIT_WIRE_LOAD["capacitance"]
    return capacitance + wire * 1e-15


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return bool(tree[1])
    if kind == "not":
        return not evaluate(tree[1], values)
    results = [evaluate(term, values) for term in tree[1]]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    return sum(results) % 2 == 1


def driver_pins(cell, liberty):
    """Input pins, output pin and whether the cell inverts with its inputs tied."""
    if cell not in liberty:
        raise LogicError(f"output driver cell {cell} is not in the Liberty file")
    pins = liberty[cell]["pins"]
    inputs = sorted(pin for pin, info in pins.items() if info["direction"] == "input")
    outputs = [pin for pin, info in pins.items() if info["direction"] == "output"]
    if not inputs or len(outputs) != 1 or liberty[cell]["flop"]:
        raise LogicError(f"output driver cell {cell} is not a gate with one output")
    tree = parse_function(pins[outputs[0]]["function"])
    low, high = (evaluate(tree, dict.fromkeys(inputs, level)) for level in (False, True))
    if low == high:
        raise LogicError(f"output driver cell {cell} does not follow its tied inputs")
    return inputs, outputs[0], high is False


def check_driver(driver, liberty, netlists):
    if not driver or driver[-1][1] is not None:
        raise LogicError("the output driver needs its stages, the last without a load")
    inversions = 0
    for cell, _ in driver:
        if not netlists.get(cell, {}).get("lines"):
            raise LogicError(f"no transistor netlist of output driver cell {cell}")
        inversions += driver_pins(cell, liberty)[2]
    if inversions % 2:
        raise LogicError("the output driver inverts")


def driver_lines(port, driver, liberty, netlists, block):
    lines = []
    for stage, (cell, load) in enumerate(driver, 1):
        inputs, output, _ = driver_pins(cell, liberty)
        source = f"drive_{port}_{stage - 1}"
        target = port if stage == len(driver) else f"drive_{port}_{stage}"
        nodes = {**dict.fromkeys((pin.upper() for pin in inputs), source),
                 output.upper(): target, "VDD": "vdd", "VSS": "vss"}
        try:
            ordered = [nodes[pin.upper()] for pin in netlists[cell]["ports"]]
        except KeyError as error:
            raise LogicError(f"output driver cell {cell} has pin {error}, which cannot be mapped")
        lines.append((f"xdrive_{port}_{stage}", ordered, f"{block}_{cell}"))
        if load is not None:
            lines.append((f"xload_{port}_{stage}", [target, "vss"], f"{gates.WIRE_CELL} c={load}"))
    return lines


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def model_lines():
    bridge = INPUT_BRIDGE
    models = {
        "input": f"adc_bridge(in_low={bridge['threshold']} in_high={bridge['threshold']} "
                 f"rise_delay={bridge['delay']} fall_delay={bridge['delay']})",
        "output": f"dac_bridge(out_low=0 out_high={{vdd}} t_rise={OUTPUT_RAMP} t_fall={OUTPUT_RAMP})",
        "flop": f"d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} "
                f"rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY} ic=0)",
        "one": "d_pullup(load=0)",
        "zero": "d_pulldown(load=0)",
    }
    for kind, primitive in GATES.items():
        models[kind] = f"{primitive}(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})"
    return models


def render(name, ports, logic, analog, source, liberty_source, driver, definitions):
    models = model_lines()
    used = ["input", "output"] + sorted(logic.kinds)
    rows = logic.lines + analog
    width_name = max(len(row[0]) for row in rows)
    width_nodes = max(len(" ".join(row[1])) for row in rows)

    text = [f"* generated by ermsha/digital.py from the Yosys netlist {source} and the "
            f"Liberty file {liberty_source}, not edited by hand",
            "* Kit cells of the output drivers"]
    for definition in definitions:
        text += definition
    text.append(f".subckt {name} {' '.join(ports)} vdd vss")
    sections = [("* Bridges and logic", [row for row in rows if row[0].startswith("a")]),
                ("* Output drivers, " + ", ".join(cell for cell, _ in driver),
                 [row for row in rows if not row[0].startswith("a")])]
    for title, section in sections:
        text.append(title)
        for instance, nodes, model in section:
            text.append(f"{instance:<{width_name}}  {' '.join(nodes):<{width_nodes}}  {model}")
    text.append("* Models")
    for kind in used:
        text.append(f".model logic_{kind} {models[kind]}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def default_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set and no --liberty file was given")
    return os.path.join(root, KIT_LIBERTY)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.digital",
                                     description="Yosys gate netlist to XSPICE logic subcircuit")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--liberty", help="Liberty file of the cells (default: the sg13g2 kit)")
    parser.add_argument("--cells", help="SPICE cell library of the output drivers "
                                        "(default: the sg13g2 kit)")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    options = parser.parse_args(argv)

    try:
        liberty_path = options.liberty or default_liberty()
        netlists = gates.read_cell_netlists(options.cells or gates.default_cell_library())
        try:
            with open(options.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise LogicError(f"cannot read {options.verilog}: {error}")
        names = {instance["cell"] for instance in gates.resolve(text)["cells"]}
        liberty = read_liberty_cells(liberty_path, names | {cell for cell, _ in OUTPUT_DRIVER})
        result = convert(text, liberty, netlists, source=options.verilog,
                         liberty_source=os.path.basename(liberty_path), name=options.name)
    except gates.GateError as error:
        print(f"ermsha.digital: {options.verilog}: {error}", file=sys.stderr)
        return 1

    with open(options.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

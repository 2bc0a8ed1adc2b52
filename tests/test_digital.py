# ============================================================================
# tests/test_digital.py  gate netlist to XSPICE logic conversion
# ============================================================================

import itertools
import os
from pathlib import Path

import pytest

from conftest import ROOT
from ermsha import digital, gates

CASES = ROOT / "tests" / "cases"
NETLISTS = gates.read_cell_netlists(CASES / "seq_drivers.spice")
DRIVER = [("sg13g2_nor2_1", "6f"), ("sg13g2_inv_1", None)]
LIBERTY_FILE = CASES / "seq_cells.lib"
FAULTS_FILE = CASES / "seq_faults.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
SEQUENCER = ROOT / "build" / "seq" / "ermsha_seq.v"

FIXTURE_CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2b_1", "sg13g2_nor2_1",
                 "sg13g2_nand3_1", "sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1",
                 "sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_tiehi", "sg13g2_tielo"]
LIBERTY = digital.read_liberty_cells(LIBERTY_FILE, FIXTURE_CELLS)


def netlist(statements, ports="a, y", declarations="input a;\n  output y;"):
    return f"module case({ports});\n  {declarations}\n  {statements}\nendmodule\n"


def convert(text, liberty=LIBERTY, driver=DRIVER):
    return digital.convert(text, liberty, NETLISTS, source="case.v", driver=driver)


def rows(text):
    return [line.split() for line in text.splitlines()
            if line and not line.startswith(("*", "."))]


# ----------------------------------------------------------------------------
# Evaluation of the primitives
# ----------------------------------------------------------------------------

GATES = {"d_and": all, "d_or": any, "d_xor": lambda bits: sum(bits) % 2 == 1,
         "d_nand": lambda bits: not all(bits), "d_nor": lambda bits: not any(bits),
         "d_xnor": lambda bits: sum(bits) % 2 == 0,
         "d_inverter": lambda bits: not bits[0], "d_buffer": lambda bits: bits[0]}


def evaluate(text, inputs):
    """Settle the combinational primitives of a converted netlist."""
    models = {}
    for line in text.splitlines():
        if line.startswith(".model"):
            words = line.split()
            models[words[1]] = words[2].split("(")[0]
    values = {f"logic_{name}": bool(value) for name, value in inputs.items()}

    def read(node):
        inverted = node.startswith("~")
        value = values.get(node.lstrip("~"))
        return None if value is None else value != inverted

    gates_left = []
    for words in rows(text):
        if not words[0].startswith("a") or words[0].startswith("a_input_") \
                or words[0].startswith("a_output_"):
            continue
        kind = models[words[-1]]
        if kind in ("d_pullup", "d_pulldown"):
            values[words[1]] = kind == "d_pullup"
            continue
        line = " ".join(words[1:-1])
        if line.startswith("["):
            vector, output = line[1:].split("]")
            gates_left.append((kind, vector.split(), output.strip()))
        else:
            nodes = line.split()
            gates_left.append((kind, nodes[:-1], nodes[-1]))
    for _ in range(len(gates_left) + 1):
        for kind, nodes, output in gates_left:
            bits = [read(node) for node in nodes]
            if None not in bits:
                values[output] = bool(GATES[kind](bits))
    return values


# ----------------------------------------------------------------------------
# Liberty reader and functions
# ----------------------------------------------------------------------------

def test_liberty_reader_takes_functions_and_the_flop_group():
    flop = LIBERTY["sg13g2_dfrbpq_1"]
    assert flop["pins"]["Q"] == {"direction": "output", "function": "IQ"}
    assert flop["flop"] == {"states": ["IQ", "IQN"], "clear": "!RESET_B",
                            "clocked_on": "CLK", "next_state": "D"}
    assert LIBERTY["sg13g2_tielo"]["pins"]["L_LO"]["function"] == "0"
    assert LIBERTY["sg13g2_a21o_1"]["pins"]["X"]["function"] == "((A1*A2)+B1)"
    assert LIBERTY["sg13g2_inv_1"]["flop"] is None


@pytest.mark.parametrize("text, tree", [
    ("!(A)", ("not", ("pin", "A"))),
    ("((A1*A2)+B1)", ("or", [("and", [("pin", "A1"), ("pin", "A2")]), ("pin", "B1")])),
    ("A+B*C", ("or", [("pin", "A"), ("and", [("pin", "B"), ("pin", "C")])])),
    ("A^B*C", ("and", [("xor", [("pin", "A"), ("pin", "B")]), ("pin", "C")])),
    ("A B'", ("and", [("pin", "A"), ("not", ("pin", "B"))])),
    ("A&B|C", ("or", [("and", [("pin", "A"), ("pin", "B")]), ("pin", "C")])),
    ("!(!A_N*B)", ("not", ("and", [("not", ("pin", "A_N")), ("pin", "B")]))),
    ("0", ("const", 0)),
])
def test_function_parses_with_liberty_precedence(text, tree):
    assert digital.parse_function(text) == tree


@pytest.mark.parametrize("text", ["A # B", "!(A*B", "A*B)", "A+", "", "A ? B"])
def test_unparsed_function_raises(text):
    with pytest.raises(digital.LogicError):
        digital.parse_function(text)


# ----------------------------------------------------------------------------
# Cells as primitives
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pins, output, truth", [
    ("sg13g2_inv_1", ["A"], "Y", lambda a: not a),
    ("sg13g2_buf_1", ["A"], "X", lambda a: a),
    ("sg13g2_nand2b_1", ["A_N", "B"], "Y", lambda a_n, b: not ((not a_n) and b)),
    ("sg13g2_nor2_1", ["A", "B"], "Y", lambda a, b: not (a or b)),
    ("sg13g2_nand3_1", ["A", "B", "C"], "Y", lambda a, b, c: not (a and b and c)),
    ("sg13g2_a21o_1", ["A1", "A2", "B1"], "X", lambda a1, a2, b1: (a1 and a2) or b1),
    ("sg13g2_and2_1", ["A", "B"], "X", lambda a, b: a and b),
    ("sg13g2_xor2_1", ["A", "B"], "X", lambda a, b: a != b),
])
def test_combinational_cell_keeps_its_truth_table(cell, pins, output, truth):
    names = [pin.lower() for pin in pins]
    connections = ", ".join(f".{pin}({name})" for pin, name in zip(pins, names))
    text = netlist(f"{cell} u ({connections}, .{output}(y));", ports=", ".join(names + ["y"]),
                   declarations="\n  ".join([f"input {name};" for name in names] + ["output y;"]))
    converted = convert(text)
    for bits in itertools.product([False, True], repeat=len(pins)):
        values = evaluate(converted, dict(zip(names, bits)))
        assert values["logic_y"] == truth(*bits), f"{cell} at {bits}"


def test_negated_input_is_inverted_in_place():
    converted = convert(netlist("sg13g2_nand2b_1 u (.A_N(a), .B(b), .Y(y));", ports="a, b, y",
                                declarations="input a;\n  input b;\n  output y;"))
    assert ["au", "[~logic_a", "logic_b]", "logic_y", "logic_nand"] in rows(converted)


def test_flip_flop_maps_clear_to_an_inverted_reset():
    text = netlist("wire n;\n  sg13g2_inv_1 u (.A(y), .Y(n));\n"
                   "  sg13g2_dfrbpq_1 f (.CLK(a), .D(n), .RESET_B(b), .Q(y));",
                   ports="a, b, y", declarations="input a;\n  input b;\n  output y;")
    lines = rows(convert(text))
    assert ["af_ff", "logic_n", "logic_a", "NULL", "~logic_b", "logic_y", "NULL",
            "logic_flop"] in lines
    assert ["au", "logic_y", "logic_n", "logic_not"] in lines


def test_flip_flop_with_both_outputs():
    text = netlist("sg13g2_dfrbp_1 f (.CLK(a), .D(a), .RESET_B(a), .Q(y), .Q_N(z));",
                   ports="a, y, z", declarations="input a;\n  output y;\n  output z;")
    assert ["af_ff", "logic_a", "logic_a", "NULL", "~logic_a", "logic_y", "logic_z",
            "logic_flop"] in rows(convert(text))


def test_tie_cells_become_pull_primitives():
    text = (CASES / "seq_small.v").read_text()
    converted = convert(text)
    lines = rows(converted)
    assert ["a_4_", "logic_alias", "logic_one"] in lines
    assert ["atie_lo", "logic_zero", "logic_zero"] in lines
    assert ["abuffer_spare", "logic_q_1", "logic_spare", "logic_buffer"] in lines
    for data in (False, True):
        values = evaluate(converted, {"data_0_": data})
        assert values["logic_q_1"] is data and values["logic_spare"] is data


# ----------------------------------------------------------------------------
# Ports, bridges and drivers
# ----------------------------------------------------------------------------

def test_ports_bridges_and_output_drivers():
    converted = convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));"))
    lines = rows(converted)
    assert ".subckt case a y vdd vss" in converted.splitlines()
    assert ["a_input_a", "[a]", "[logic_a]", "logic_input"] in lines
    assert ["a_output_y", "[logic_y]", "[drive_y_0]", "logic_output"] in lines
    assert ["xdrive_y_1", "drive_y_1", "drive_y_0", "drive_y_0", "vdd", "vss",
            "case_sg13g2_nor2_1"] in lines
    assert ["xload_y_1", "drive_y_1", "vss", "cparasitic", "c=6f"] in lines
    assert ["xdrive_y_2", "y", "drive_y_1", "vdd", "vss", "case_sg13g2_inv_1"] in lines
    assert not [line for line in lines if line[0] == "xload_y_2"]


def test_output_carries_its_inner_load():
    text = netlist("wire n;\n  sg13g2_inv_1 u (.A(y), .Y(n));\n"
                   "  sg13g2_dfrbpq_1 f (.CLK(a), .D(n), .RESET_B(a), .Q(y));")
    lines = rows(convert(text))
    # wire load at fanout 2 and the inverter's input from the Liberty file
    assert ["xload_y", "y", "vss", "cparasitic", "c=4.314f"] in lines


def test_output_load_needs_the_input_capacitance():
    liberty = {name: {**cell, "pins": {pin: {key: value for key, value in info.items()
                                             if key != "capacitance"}
                                       for pin, info in cell["pins"].items()}}
               for name, cell in LIBERTY.items()}
    text = netlist("wire n;\n  sg13g2_inv_1 u (.A(y), .Y(n));\n"
                   "  sg13g2_dfrbpq_1 f (.CLK(a), .D(n), .RESET_B(a), .Q(y));")
    with pytest.raises(digital.LogicError, match="input A has no capacitance"):
        convert(text, liberty)


def test_liberty_without_a_capacitance_unit_raises(tmp_path):
    text = LIBERTY_FILE.read_text().replace("capacitive_load_unit (1,pf);", "")
    (tmp_path / "cells.lib").write_text(text)
    with pytest.raises(digital.LogicError, match="capacitive_load_unit"):
        digital.read_liberty_cells(tmp_path / "cells.lib", ["sg13g2_inv_1"])


def test_driver_cells_are_renamed_copies_of_the_kit_cells():
    text = convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));"))
    for cell in ("sg13g2_inv_1", "sg13g2_nor2_1"):
        copy = text[text.index(f".subckt case_{cell}"):text.index(f".ends case_{cell}")]
        assert copy.splitlines()[1:] == NETLISTS[cell]["lines"]
        assert text.index(f".ends case_{cell}") < text.index(".subckt case ")


def test_driver_without_netlist_raises():
    with pytest.raises(digital.LogicError, match="no transistor netlist of output driver"):
        digital.convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));"), LIBERTY,
                        gates.read_cell_netlists(CASES / "seq_cells.spice"), driver=DRIVER)


@pytest.mark.parametrize("driver, message", [
    ([("sg13g2_inv_1", None)], "inverts"),
    ([("sg13g2_nor2_1", "5f"), ("sg13g2_nor2_1", "5f"), ("sg13g2_inv_1", None)], "inverts"),
    ([("sg13g2_inv_1", "5f"), ("sg13g2_inv_1", "5f")], "last without a load"),
    ([("sg13g2_xor2_1", "5f"), ("sg13g2_inv_1", None)], "does not follow its tied inputs"),
    ([("sg13g2_dfrbpq_1", "5f"), ("sg13g2_inv_1", None)], "not a gate with one output"),
    ([("sg13g2_inv_2", "5f"), ("sg13g2_inv_1", None)], "not in the Liberty file"),
])
def test_unusable_driver_raises(driver, message):
    netlists = {**NETLISTS, "sg13g2_xor2_1": NETLISTS["sg13g2_nor2_1"],
                "sg13g2_dfrbpq_1": NETLISTS["sg13g2_nor2_1"], "sg13g2_inv_2": NETLISTS["sg13g2_inv_1"]}
    with pytest.raises(digital.LogicError, match=message):
        digital.convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));"), LIBERTY, netlists,
                        driver=driver)


def test_bridges_read_and_drive_from_the_supply_parameter():
    models = [line for line in convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));")).splitlines()
              if line.startswith(".model")]
    assert ".model logic_input adc_bridge(in_low={vdd/2-1u} in_high={vdd/2-1u} " \
           "rise_delay=50p fall_delay=50p)" in models
    assert any(line.startswith(".model logic_output dac_bridge(out_low=0 out_high={vdd}")
               for line in models)


def test_name_option_renames_the_subcircuit():
    converted = digital.convert(netlist("sg13g2_inv_1 u (.A(a), .Y(y));"), LIBERTY, NETLISTS,
                                name="other", driver=DRIVER)
    assert ".subckt other a y vdd vss" in converted
    assert ".subckt other_sg13g2_inv_1 Y A VDD VSS" in converted
    assert ["xdrive_y_2", "y", "drive_y_1", "vdd", "vss", "other_sg13g2_inv_1"] in rows(converted)
    assert converted.rstrip().endswith(".ends other")


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def test_unknown_cell_raises():
    with pytest.raises(digital.LogicError, match="unknown cell 'sg13g2_inv_3'"):
        convert((CASES / "seq_unknown_cell.v").read_text())


def test_cell_missing_from_the_liberty_file_raises():
    with pytest.raises(digital.LogicError, match="not in the Liberty file"):
        digital.read_liberty_cells(LIBERTY_FILE, ["sg13g2_inv_3"])


@pytest.mark.parametrize("cell, message", [
    ("odd_function", "cannot parse function"),
    ("open_function", "unbalanced parentheses"),
])
def test_unparsed_cell_function_raises(cell, message):
    liberty = {**LIBERTY, **digital.read_liberty_cells(FAULTS_FILE, [cell])}
    text = netlist(f"{cell} u (.A(a), .B(a), .Y(y));")
    with pytest.raises(digital.LogicError, match=message):
        digital.convert(text, liberty, NETLISTS, driver=DRIVER)


@pytest.mark.parametrize("cell, message", [
    ("no_function", "output Y has no function"),
    ("set_and_clear", "both clear and preset"),
    ("tristate", "tristate pin Z"),
])
def test_unsupported_cell_raises(cell, message):
    with pytest.raises(digital.LogicError, match=message):
        digital.read_liberty_cells(FAULTS_FILE, [cell])


@pytest.mark.parametrize("body", ['pin (Y) { direction : "output"; function : "A" ',
                                  'pin (Y) { function : "A"; }',
                                  'pin (Y) { direction "output"; }'])
def test_garbled_liberty_raises(tmp_path, body):
    (tmp_path / "cells.lib").write_text("library (x) {\n  capacitive_load_unit (1,pf);\n"
                                        f"  cell (broken) {{ {body} }}\n}}\n")
    with pytest.raises(digital.LogicError):
        digital.read_liberty_cells(tmp_path / "cells.lib", ["broken"])


def test_latch_raises():
    with pytest.raises(digital.LogicError, match="latch group is not supported"):
        digital.read_liberty_cells(LIBERTY_FILE, ["sg13g2_dlhq_1"])


def test_garbled_netlist_raises():
    with pytest.raises(gates.GateError):
        convert((CASES / "seq_garbled.v").read_text())


def test_command_line_reports_a_fault_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out.sp"
    status = digital.main(["--liberty", str(LIBERTY_FILE), "--cells", str(CASES / "seq_drivers.spice"),
                           str(CASES / "seq_unknown_cell.v"), str(output)])
    assert status == 1
    assert "sg13g2_inv_3" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_writes_the_subcircuit(tmp_path):
    output = tmp_path / "out.sp"
    status = digital.main(["--liberty", str(KIT / digital.KIT_LIBERTY),
                           "--cells", str(KIT / gates.KIT_CELLS), str(CASES / "seq_small.v"),
                           str(output)])
    assert status == 0
    text = output.read_text()
    assert text.startswith("* generated by ermsha/digital.py")
    assert ".subckt seq_small clk rst_n data_0_ q_1 q_0 spare zero vdd vss" in text


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_fixture_functions_match_the_kit():
    kit = digital.read_liberty_cells(KIT / digital.KIT_LIBERTY, FIXTURE_CELLS)
    assert kit == LIBERTY


def test_sequencer_converts_from_the_kit():
    text = SEQUENCER.read_text()
    names = {instance["cell"] for instance in gates.resolve(text)["cells"]}
    liberty = digital.read_liberty_cells(KIT / digital.KIT_LIBERTY, names)
    netlists = gates.read_cell_netlists(KIT / gates.KIT_CELLS)
    liberty.update(digital.read_liberty_cells(KIT / digital.KIT_LIBERTY,
                                              [cell for cell, _ in digital.OUTPUT_DRIVER]))
    lines = rows(digital.convert(text, liberty, netlists))
    flops = [line for line in lines if line[-1] == "logic_flop"]
    assert len(flops) == 4
    assert all(line[2] == "logic_clk" and line[4] == "~logic_rst_n" for line in flops)
    drivers = [line for line in lines if line[0].startswith("xdrive_amp_")]
    assert [line[-1] for line in drivers] == [f"ermsha_seq_{cell}" for cell, _ in
                                              digital.OUTPUT_DRIVER]
    assert drivers[-1][1] == "amp"

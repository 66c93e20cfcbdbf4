import json

import pytest

from scripts import gates_to_spice, results_table


@pytest.mark.parametrize("order", [1, -1])
def test_results_table_picks_the_worst_against_the_bound(order):
    values = [0.2, 0.4][::order]
    assert results_table.worst({"max": 0.5}, values) == 0.4
    assert results_table.worst({"min": 30}, values) == 0.2
    assert results_table.worst({"min": 0.3, "max": 0.6}, values) == 0.4


def test_results_table_marks_a_miss():
    assert results_table.cell({"max": 5}, [12.3]) == "12.3 (miss)"
    assert results_table.cell({"min": 60}, [67.2]) == "67.2"
    assert results_table.cell({"max": 5}, []) == "not run"


def test_results_table_rejects_a_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettle,tt,abc,us,schematic\n")
    with pytest.raises(ValueError):
        results_table.load_values(path)


KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
"""


def netlist(cells, hold=(5,)):
    ports = {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3, 4]},
             "hold": {"direction": "output", "bits": list(hold)}}
    return {"modules": {"dwa": {"ports": ports, "cells": cells}}}


def test_gates_follow_the_kit_pin_order_and_name_ports():
    cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [7]}},
             "b": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [7], "RESET_B": [4], "Q": [3]}}}
    text = gates_to_spice.convert(netlist(cells), gates_to_spice.kit_ports(KIT), "dwa")
    lines = text.split("\n")
    assert lines[0] == ".subckt dwa_gates clk q0 q1 hold VDDD VSS"
    assert "X0 n7 clk VDDD VSS sg13g2_inv_1" in lines
    assert "X1 q0 clk n7 q1 VDDD VSS sg13g2_dfrbpq_1" in lines


def test_a_constant_output_is_driven_by_its_tie_cell():
    cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}},
             "b": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [4]}},
             "tie": {"type": "sg13g2_tielo", "connections": {"L_LO": [5]}}}
    lines = gates_to_spice.convert(netlist(cells), gates_to_spice.kit_ports(KIT), "dwa").split("\n")
    assert lines[0] == ".subckt dwa_gates clk q0 q1 hold VDDD VSS"
    assert "X2 hold VDDD VSS sg13g2_tielo" in lines


@pytest.mark.parametrize("hold", [("0",), ("x",), (3,)])
def test_a_constant_or_shared_output_bit_is_refused(hold):
    cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}},
             "b": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [4]}}}
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist(cells, hold), gates_to_spice.kit_ports(KIT), "dwa")


@pytest.mark.parametrize("cells", [
    {"a": {"type": "sg13g2_nand9_1", "connections": {"A": [2], "Y": [3]}}},
    {"a": {"type": "sg13g2_inv_1", "connections": {"A": ["0"], "Y": [3]}}},
    {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}},
])
def test_gates_refuse_unknown_cells_constants_and_open_pins(cells):
    with pytest.raises(ValueError):
        gates_to_spice.convert(netlist(cells), gates_to_spice.kit_ports(KIT), "dwa")


def test_results_table_names_what_each_row_simulates():
    assert results_table.source({"figure": "model.settle_error_pct"}) == "model"
    assert results_table.source({"figure": "model_biquad.biquad_q"}) == "model"
    assert results_table.source({"figure": "logic.failures"}) == "RTL"
    assert results_table.source({"figure": "flow.slack_fast_ns"}) == "routed logic"
    assert results_table.source({"figure": "ota_loop.phase_margin_deg"}) == "schematic"
    assert results_table.source({"figure": "ripple.vset_ripple_mv"}) == "schematic, extracted array"

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import plot_ac  # noqa: E402

EXTRACTED = """* The cells of bench ladder_ac
* gyrator_core, extracted by Magic
.subckt gyrator_core n1 n2
.ends
* bias
.subckt bias vdd vss
.ends
"""

SCHEMATIC = """* The cells of bench ladder_ac
* bias
.subckt bias vdd vss
* OUTPUTS
.ends
* cmfb
.subckt cmfb cp cn
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_label_names_the_extracted_cell(tmp_path):
    assert plot_ac.netlist_label(write(tmp_path, EXTRACTED)) == "gyrator_core extracted, other cells schematic"


def test_label_of_a_schematic_run(tmp_path):
    assert plot_ac.netlist_label(write(tmp_path, SCHEMATIC)) == "schematic"


def test_label_of_an_all_extracted_run(tmp_path):
    text = "* gyrator_core, extracted by Magic\n.subckt gyrator_core a b\n.ends\n"
    assert plot_ac.netlist_label(write(tmp_path, text)) == "extracted layout"


def test_label_refuses_a_file_without_cells(tmp_path):
    with pytest.raises(ValueError):
        plot_ac.netlist_label(write(tmp_path, ".subckt x a\n.ends\n"))


def test_label_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_ac.netlist_label(tmp_path / "cells.spice")

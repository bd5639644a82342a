# ----------------------------------------------------------------------------
# conftest.py    Fixtures shared by the bench tests
# ----------------------------------------------------------------------------

import re

import pytest

from kowla.design import ROOT

SCHEMATIC = ROOT / "cells" / "comparator_sky130.spice"


@pytest.fixture
def kit_core(tmp_path):
    """The SKY130 schematic renamed comparator_core, which the wrapper cases in tests/cases instantiate."""
    renamed, count = re.subn(r"(?m)^(\.subckt|\.ends)\s+comparator\b", r"\1 comparator_core", SCHEMATIC.read_text())
    assert count == 2, "the schematic no longer holds one subcircuit named comparator"
    path = tmp_path / "comparator_core.spice"
    path.write_text(renamed)
    return path

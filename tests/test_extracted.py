"""Tests of the MIM overlap correction on a written two-unit netlist"""

from pathlib import Path

import pytest

from hingeramp import extracted

CASE = Path(__file__).parent / "cases" / "mim_pair.spice"


def capacitors(lines):
    return {tuple(line.split()[1:3]): extracted.parse_value(line.split()[3])
            for line in lines if line.startswith("C")}


def test_overlap_taken_once_per_unit():
    lines = CASE.read_text().splitlines(keepends=True)
    out, pairs = extracted.remove_overlap(lines)
    assert pairs[frozenset(("A", "B"))] == 2
    caps = capacitors(out)
    assert caps[("A", "B")] == pytest.approx(60.1e-15 - 2 * 22.3375e-15)
    assert caps[("A", "VSS")] == pytest.approx(20e-15)
    assert caps[("B", "VSS")] == pytest.approx(21e-15)
    assert sum(line.startswith("X") for line in out) == 3


def test_missing_plate_coupling_fails():
    lines = [line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("C0")]
    with pytest.raises(extracted.ExtractionError, match="no coupling"):
        extracted.remove_overlap(lines)


def test_other_unit_size_fails():
    lines = [line.replace("l=15.66 w=15.66", "l=10 w=10", 1) if line.startswith("X0") else line
             for line in CASE.read_text().splitlines(keepends=True)]
    with pytest.raises(extracted.ExtractionError, match="another size"):
        extracted.remove_overlap(lines)


def test_unparsed_value_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.parse_value("12q")

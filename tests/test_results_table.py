import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "results"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from results_table import TableError, read_values, table  # noqa: E402


def row_block(text, about):
    start = text.index(f"   * - {about}")
    end = text.find("   * - ", start + 1)
    return text[start:end if end > 0 else None]


def test_table_gives_extremes_source_and_status():
    text = table({"angle_rail": read_values(CASES / "models_values.csv"),
                  "angle_rail_layout": read_values(CASES / "layout_values.csv")}, "a test run")
    assert "Figures from a test run." in text
    block = row_block(text, "Unity-gain frequency, least")
    assert "692.7" in block and "883.4" in block and "ss_hot" in block
    assert "extracted" in block and block.rstrip().endswith("met")
    block = row_block(text, "Verilog-A model against transistors")
    assert "model against the extracted macro" in block and block.rstrip().endswith("missed")
    block = row_block(text, "Offset step at the input-pair handover")
    assert block.rstrip().endswith("missed (stretch)")
    assert row_block(text, "Phase margin, least").rstrip().endswith("not measured")


def test_garbled_and_missing_values_fail():
    with pytest.raises(TableError, match="lots"):
        read_values(CASES / "garbled_values.csv")
    with pytest.raises(TableError, match="no such file"):
        read_values(CASES / "missing.csv")

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import results_table  # noqa: E402


def _values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(rows))
    return str(path)


def test_table_gives_range_and_status(tmp_path):
    values = _values(tmp_path, ["thd,tt,0.63,%,schematic\n", "thd,ss_cold,0.57,%,schematic\n",
                                "thd,ff_hot,1.2,%,schematic\n"])
    row = [line for line in results_table.table(values, "a run").splitlines() if line.startswith("| thd |")][0]
    assert "| 0.63 | 0.57 | 1.2 |" in row
    assert row.endswith("| missed |")


def test_table_rejects_missing_and_garbled_values(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.table(str(tmp_path / "absent.csv"), "a run")
    with pytest.raises(results_table.TableError):
        results_table.table(_values(tmp_path, ["thd,tt,abc,%,schematic\n"]), "a run")
    with pytest.raises(results_table.TableError):
        results_table.table(_values(tmp_path, ["thd,nocorner,0.6,%,schematic\n"]), "a run")


def test_splice_needs_one_block(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("text\n")
    with pytest.raises(results_table.TableError):
        results_table.splice(str(page), "table")
    page.write_text("a\n<!-- results -->\nold\n<!-- /results -->\nb\n")
    results_table.splice(str(page), "new")
    assert page.read_text() == "a\n<!-- results -->\nnew\n<!-- /results -->\nb\n"

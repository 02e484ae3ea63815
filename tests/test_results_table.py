import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "dc_positive"
figure = "dc_positive.error_pct"
max = 2
unit = "%"

[[spec]]
name = "pm_first"
figure = "loop_first.pm_deg"
min = 55
unit = "deg"
"""

CONFIG = """
include = "{limits}"
name = "praxel"

[[spec]]
name = "first_opamp_offset"
figure = "loop_first.offset_mv"
max = 2
unit = "mV"
"""

VALUES = """row,where,value,unit,netlist
dc_positive,tt,0.39,%,schematic
dc_positive,fast,2.34,%,schematic
pm_first,tt,74.5,deg,schematic
pm_first,slow,79.0,deg,schematic
first_opamp_offset,"tt, 3sigma of 4 samples",-1.2,mV,schematic
first_opamp_offset,"tt, 3sigma of 4 samples",1.5,mV,schematic
"""

MARKED = f"# Praxel\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\n## Using it\n"


def project(tmp_path, values=VALUES, readme=MARKED):
    limits = tmp_path / "praxel.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "praxel.toml"
    config.write_text(CONFIG.format(limits=limits))
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "pending").write_text("# open\npraxel:spec:dc_positive  a reason\n")
    (tmp_path / "README.md").write_text(readme)
    return [
        str(tmp_path / "values.csv"), "a test run",
        "--config", str(config), "--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "README.md"),
    ]


def test_tables_replace_the_marked_block(tmp_path):
    assert results_table.main(project(tmp_path)) == 0
    text = (tmp_path / "README.md").read_text()
    assert "old table" not in text
    assert text.startswith("# Praxel\n\n")
    assert text.endswith(f"{results_table.END}\n\n## Using it\n")
    lines = text.splitlines()
    assert "| dc_positive | ≤ 2 % | 0.39 |  | **2.34** | schematic | missed, pending |" in lines
    assert "| pm_first | ≥ 55 deg | 74.5 | 79 |  | schematic | met |" in lines
    assert "| first_opamp_offset | ≤ 2 mV | 1.5 (3σ, 4 samples) |  |  | schematic | met |" in lines
    assert lines.index("Rows of our own:") < lines.index(
        "| first_opamp_offset | ≤ 2 mV | 1.5 (3σ, 4 samples) |  |  | schematic | met |"
    )


def test_unknown_row_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.main(project(tmp_path, values=VALUES + "sndr,tt,70,dB,model\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.main(project(tmp_path, values=VALUES + "pm_first,fast,,deg,schematic\n"))


def test_readme_without_markers_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.main(project(tmp_path, readme="# Praxel\n"))

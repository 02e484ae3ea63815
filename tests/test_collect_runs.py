import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import collect_runs  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def make_run(folder, rows):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(HEADER + "".join(rows))
    (folder / "netlists").mkdir()
    (folder / "netlists" / "quantizer.schematic.spice").write_text("")
    (folder / "netlists" / "last_integrator.spice").write_text("")
    return folder


def test_rows_in_run_order(tmp_path):
    second = make_run(tmp_path / "dc_negative-fast", ["| DC error | at most 2 | 10.9 | % | fast | 10.9 | 10.9 | missed |\n"])
    (second / "spec" / "dc_negative" / "fast").mkdir(parents=True)
    (second / "spec" / "dc_negative" / "fast" / "run.log").write_text("Total analysis time (seconds) = 411.73\n")
    first = make_run(tmp_path / "dc_negative-slow", ["| DC error | at most 2 | 0.39 | % | slow | 0.39 | 0.39 | met |\n"])
    output = tmp_path / "page.md"
    assert collect_runs.main([str(output), "Crossings", "make crossings", str(second), str(first)]) == 0
    lines = output.read_text().splitlines()
    assert lines[-2] == "| dc_negative-fast | DC error | at most 2 % | 10.9 | fast | missed | last_integrator | 412 |"
    assert lines[-1] == "| dc_negative-slow | DC error | at most 2 % | 0.39 | slow | met | last_integrator | none logged |"


def test_run_without_netlists_fails(tmp_path):
    run = make_run(tmp_path / "run", ["| DC error | at most 2 | 0.39 | % | slow | 0.39 | 0.39 | met |\n"])
    (run / "netlists" / "quantizer.schematic.spice").unlink()
    (run / "netlists" / "last_integrator.spice").unlink()
    (run / "netlists").rmdir()
    with pytest.raises(SystemExit):
        collect_runs.main([str(tmp_path / "page.md"), "Crossings", "make crossings", str(run)])


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_bad_run_fails(tmp_path, damage):
    run = tmp_path / "run"
    if damage == "garbled":
        make_run(run, ["| DC error | at most 2 | 0.39 |\n"])
    elif damage == "empty":
        make_run(run, [])
    with pytest.raises(SystemExit):
        collect_runs.main([str(tmp_path / "page.md"), "Crossings", "make crossings", str(run)])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import collect_runs  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def make_run(folder, rows):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(HEADER + "".join(rows))
    return folder


def test_rows_in_run_order(tmp_path):
    second = make_run(tmp_path / "dc_negative-fast", ["| DC error | at most 2 | 10.9 | % | fast | 10.9 | 10.9 | missed |\n"])
    first = make_run(tmp_path / "dc_negative-slow", ["| DC error | at most 2 | 0.39 | % | slow | 0.39 | 0.39 | met |\n"])
    output = tmp_path / "page.md"
    assert collect_runs.main([str(output), "Crossings", "make crossings", str(second), str(first)]) == 0
    lines = output.read_text().splitlines()
    assert lines[-2] == "| dc_negative-fast | DC error | at most 2 % | 10.9 | fast | missed |"
    assert lines[-1] == "| dc_negative-slow | DC error | at most 2 % | 0.39 | slow | met |"


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_bad_run_fails(tmp_path, damage):
    run = tmp_path / "run"
    if damage == "garbled":
        make_run(run, ["| DC error | at most 2 | 0.39 |\n"])
    elif damage == "empty":
        make_run(run, [])
    with pytest.raises(SystemExit):
        collect_runs.main([str(tmp_path / "page.md"), "Crossings", "make crossings", str(run)])

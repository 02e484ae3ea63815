import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def log(run, bench, where, text):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def readme(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"## CPU time\n\n{cpu_table.BEGIN}\nold\n{cpu_table.END}\n\n## Layout\n")
    return path


def test_table_sums_each_bench(tmp_path):
    run = tmp_path / "run"
    log(run, "dc_positive", "tt", "Total analysis time (seconds) = 400.5\n")
    log(run, "dc_positive", "fast", "Total analysis time (seconds) = 439.5\n")
    log(run, "loop_first", "tt", "Total analysis time (seconds) = 2\nTotal analysis time (seconds) = 1\n")
    path = readme(tmp_path)
    assert cpu_table.main([str(run), "--readme", str(path)]) == 0
    lines = path.read_text().splitlines()
    assert "| dc_positive | 2 | 400 to 440 s | 14.0 min |" in lines
    assert "| loop_first | 1 | 3 s | 0.1 min |" in lines
    assert "The 2 timed whole-circuit transients took 14 CPU-minutes (400 to 440 s each)." in lines
    assert "old" not in lines


def test_log_without_time_is_listed(tmp_path):
    run = tmp_path / "run"
    log(run, "dc_positive", "tt", "timestep too small\n")
    log(run, "dc_positive", "fast", "Total analysis time (seconds) = 439.5\n")
    log(run, "quantizer", "tt", "span_error_pct = 0.6\n")
    path = readme(tmp_path)
    assert cpu_table.main([str(run), "--readme", str(path)]) == 0
    lines = path.read_text().splitlines()
    assert "| dc_positive | 2 | 440 s (1 runs printed none) | 7.3 min |" in lines
    assert "| quantizer | 1 | not printed | |" in lines


def test_empty_run_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(SystemExit):
        cpu_table.main([str(tmp_path / "run"), "--readme", str(readme(tmp_path))])

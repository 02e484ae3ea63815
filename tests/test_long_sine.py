import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import long_sine  # noqa: E402
import loop  # noqa: E402
from test_bitstream import TS, figures, write_table  # noqa: E402


def test_record_of_the_ideal_loop_reads_as_the_loop(tmp_path, capsys):
    cycles = 2048
    frequency = 11 / (cycles * TS)
    edges = (20 + 1 + np.arange(cycles)) * TS
    inputs = 2 * 10 ** (-3 / 20) * np.sin(2 * np.pi * frequency * edges)
    coefficients, _ = loop.match_coefficients()
    codes, *_ = loop.simulate(inputs, pole=loop.enhancement_pole(), **coefficients)
    path = write_table(tmp_path / "bits.txt", codes.astype(int), points_per_cycle=4)
    found = figures(capsys, "--dbfs", "-3", "--frequency", str(frequency), "--file", str(path), module=long_sine)
    assert found["sndr_db"] == pytest.approx(loop.sndr_db(codes, 11), abs=0.01)
    assert found["sndr_db"] == pytest.approx(found["loop_sndr_db"], abs=3)
    assert found["loop_sndr_db"] > found["loop_without_g1_sndr_db"] + 10


def test_short_record_fails(tmp_path, capsys):
    path = write_table(tmp_path / "bits.txt", [1] * 1000)
    assert long_sine.main(["--dbfs", "-3", "--frequency", "171e3", "--file", str(path)]) == 1
    assert "long_sine:" in capsys.readouterr().err

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import seqbench  # noqa: E402


def test_figure_is_read_from_its_own_line():
    output = "N_WAKE 6: 120 checks\nfailures = 3\n"
    assert seqbench.figure(output, "failures") == 3


@pytest.mark.parametrize("output", ["N_WAKE 6: 120 checks\n", "failures = 0\nfailures = 0\n", "failures = x\n"])
def test_missing_or_repeated_figure_is_an_error(output):
    with pytest.raises(seqbench.BenchError):
        seqbench.figure(output, "failures")


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer (input logic clk;\nendmodule\n")
    assert seqbench.main(["--rtl", str(broken), "--out", str(tmp_path / "out"), "--n-wake", "6"]) == 1
    output = capsys.readouterr()
    assert "iverilog exited" in output.err
    assert "failures =" not in output.out


def test_missing_rtl_fails(tmp_path):
    assert seqbench.main(["--rtl", str(tmp_path / "none.sv"), "--out", str(tmp_path / "out")]) == 1

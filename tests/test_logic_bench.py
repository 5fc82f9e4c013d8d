import os
import pathlib
import subprocess
import sys

import pytest

import logic_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def test_unreset_output_is_counted(tmp_path):
    assert logic_bench.reset_test([CASES / "pll_ctrl_unreset.sv"], tmp_path, "unreset") >= 1


def test_reset_figure_of_the_logic(tmp_path, record_property):
    unknown_outputs = logic_bench.reset_test(logic_bench.rtl_sources(), tmp_path)
    record_property("unknown_outputs", unknown_outputs)
    print(f"unknown_outputs = {unknown_outputs}")


def test_bench_without_its_design_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="does not compile"):
        logic_bench.reset_test([], tmp_path)


def test_figure_is_read_whatever_the_order():
    assert logic_bench.figure("model assertion failures = 16\nfailures = 2\n", "failures") == 2
    assert logic_bench.figure("failures = 2\nmodel assertion failures = 16\n", "failures") == 2
    assert logic_bench.figure("unknown_outputs = 35\n", "unknown_outputs") == 35


@pytest.mark.parametrize("text", ["", "FAIL a case\n", "failures = 1\nfailures = 0\n", "failures = none\n",
                                  "failures = -1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="parameter file"):
        logic_bench.logic_test(tmp_path / "nokit.params", tmp_path)


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    ran = subprocess.run([sys.executable, str(ROOT / "scripts/logic_bench.py")], env=env,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "iverilog is not installed" in ran.stderr
    assert "failures =" not in ran.stdout

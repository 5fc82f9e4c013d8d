import pathlib
import re

import pytest

import logic_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/pll_ctrl_droop_tb.sv"
CASES = 11


def summary(text):
    """Cases run and cases missed, from the one summary line of the droop bench."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("droop bench:")]
    if len(lines) != 1:
        raise logic_bench.BenchError(f"{len(lines)} summary lines in the droop bench's output, expected one")
    match = re.fullmatch(r"droop bench: (\d+) cases, (\d+) misses", lines[0])
    if not match:
        raise logic_bench.BenchError(f"unreadable summary line: {lines[0]!r}")
    return int(match.group(1)), int(match.group(2))


def test_droop_sequence(tmp_path):
    text = logic_bench.simulate("pll_ctrl_droop_tb", logic_bench.rtl_sources() + [BENCH], tmp_path)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert summary(text) == (CASES, 0)


def test_summary_is_read():
    assert summary("pass  a case\nmissed: b case\ndroop bench: 8 cases, 2 misses\n") == (8, 2)


@pytest.mark.parametrize("text", ["", "pass  a case\n", "droop bench: 8 cases\n",
                                  "droop bench: 8 cases, 0 misses\ndroop bench: 8 cases, 0 misses\n",
                                  "droop bench: eight cases, 0 misses\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        summary(text)


def test_bench_without_its_design_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="does not compile"):
        logic_bench.simulate("pll_ctrl_droop_tb", [BENCH], tmp_path)

import pytest

import bench_supply
from bench_supply import MeasureError

HEADER = "* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"


def test_header_moved_to_a_supply():
    moved = bench_supply.header_at(HEADER, 0.63)
    assert ".param vdd=0.63\n" in moved and ".param rscale=1.0" in moved
    assert bench_supply.header_at(HEADER, 0.735).count("vdd=") == 1


@pytest.mark.parametrize("header", ["* tt\n.temp 25\n", HEADER + ".param vdd=0.8\n"])
def test_header_without_one_vdd_fails(header):
    with pytest.raises(MeasureError):
        bench_supply.header_at(header, 0.63)


@pytest.mark.parametrize("supply", [0.0, -0.7, float("nan")])
def test_supply_that_is_not_positive_fails(supply):
    with pytest.raises(MeasureError):
        bench_supply.header_at(HEADER, supply)

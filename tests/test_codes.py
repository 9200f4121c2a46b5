import numpy as np
import pytest

from igura import codes


def test_level_table_thresholds():
    # the table of the tail time-constant tuning: 1/3 + (2n+1)/96, then 0.4896, then 1/2 + (2n+1)/32
    edges = codes.thresholds()
    assert edges[0] == pytest.approx(0.3438, abs=1e-4)
    assert edges[6] == pytest.approx(0.4688, abs=1e-4)
    assert edges[7] == pytest.approx(0.4896, abs=1e-4)
    assert edges[8] == pytest.approx(0.5313, abs=1e-4)
    assert edges[14] == pytest.approx(0.9063, abs=1e-4)
    assert all(np.diff(edges) > 0)


def test_level_at_nominal_and_ends():
    assert codes.level(1.0) == pytest.approx(0.5)
    assert codes.level(0.55) == pytest.approx(0.91, abs=0.005)
    assert codes.level(1.5) == pytest.approx(1 / 3)


@pytest.mark.parametrize("ratio, code", [(1.0, 8), (1.5, 0), (0.55, 15), (0.6, 13), (1.2, 4)])
def test_search_codes(ratio, code):
    assert codes.search(codes.level(ratio)) == (code, False)


def test_quantization_within_budget():
    worst = max(abs(codes.tau_error(ratio, codes.search(codes.level(ratio))[0]))
                for ratio in np.linspace(0.55, 1.5, 2000))
    assert worst == pytest.approx(0.059, abs=0.002)


@pytest.mark.parametrize("ratio, code", [(1.61, 0), (0.5, 15)])
def test_flags_take_end_code(ratio, code):
    assert codes.search(codes.level(ratio)) == (code, True)


def test_bits_lsb_first():
    assert codes.bits(8, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        codes.bits(16, 4)


def test_offset_binary():
    assert codes.offset_binary(0.0, 0.024) in (31, 32)
    assert codes.offset_binary(0.024, 0.024) == 63
    assert codes.offset_binary(-0.024, 0.024) == 0
    assert codes.offset_binary(0.012, 0.024) == 47
    assert codes.offset_binary(-0.012, 0.024) == 16
    assert codes.offset_binary(1.0, 0.024) == 63

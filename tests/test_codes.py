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


def test_corner_ratio():
    assert codes.corner_rc_ratio("typ", "typ", 27) == pytest.approx(1.0)
    assert codes.corner_rc_ratio("wcs", "wcs", 27) == pytest.approx(1.21)
    assert codes.corner_rc_ratio("bcs", "bcs", 27) == pytest.approx(0.81)
    assert codes.corner_rc_ratio("typ", "typ", 127) == pytest.approx(1.017)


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


def test_cursors_and_tail_code():
    step = 10
    pulse = np.zeros(400)
    peak = 50
    levels = {-1: 0.02, 0: 0.3, 1: 0.12, 2: 0.06, 3: 0.048, 4: 0.0384}
    for k, value in levels.items():
        pulse[peak + k * step] = value
    cursor = codes.cursors(pulse, 0.0, peak, step, 5)
    assert cursor[1] == pytest.approx(0.15)
    assert cursor[0] == pytest.approx(0.01)
    assert codes.cursors(pulse, 0.0, peak, step, 5, height=1)[1] == pytest.approx(0.3)
    assert codes.cursors(pulse + 0.1, 0.1, peak, step, 5)[2] == pytest.approx(0.06)
    # a tap that gives exactly minus half the tail at full code needs code 63/2
    tap = np.zeros_like(cursor)
    tap[3:] = -2 * cursor[3:]
    assert codes.tail_code(cursor, tap, first=3) == 32
    assert codes.tail_code(cursor, -tap, first=3) == 0
    with pytest.raises(ValueError):
        codes.tail_code(cursor, np.zeros_like(cursor))
    with pytest.raises(ValueError):
        codes.cursors(pulse, 0.0, peak, step, 50)

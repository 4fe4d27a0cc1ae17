import math

import pytest

from volbias.trim import trim

TARGET = 20e-9


class Reader:
    def __init__(self, ratio):
        self.ratio = ratio
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return TARGET * self.ratio(code)


def straddle(code):
    # 0.991 of target at code 4, 1.0099 at code 5
    return 0.991 * 1.0191 ** (code - 4)


def test_straddle_from_above():
    read = Reader(straddle)
    result = trim(read, start=8)
    assert read.codes == [8, 7, 6, 5, 4]
    assert result.code == 4
    assert result.error_pct == pytest.approx(-0.9, abs=1e-9)


def test_straddle_from_below():
    read = Reader(straddle)
    result = trim(read)
    assert read.codes == [0, 1, 2, 3, 4, 5]
    assert result.code == 4
    assert result.current == pytest.approx(0.991 * TARGET)


def test_keeps_later_code_when_nearer():
    read = Reader(lambda code: 0.985 * 1.0191 ** (code - 4))
    result = trim(read, start=2)
    assert read.codes == [2, 3, 4, 5]
    assert result.code == 5
    assert result.error_pct == pytest.approx(100 * (0.985 * 1.0191 - 1))


def test_crosses_zero_in_signed_order():
    read = Reader(lambda code: 1.03 * 1.017 ** code)
    result = trim(read, start=1)
    assert read.codes == [1, 0, -1, -2]
    assert result.code == -2


def test_visited_pairs():
    read = Reader(straddle)
    result = trim(read, start=6)
    assert [code for code, _ in result.visited] == [6, 5, 4]
    assert result.visited[0][1] == pytest.approx(TARGET * straddle(6))
    assert result.visited[-1][1] == pytest.approx(TARGET * 0.991)


def test_exact_hit_stops():
    read = Reader(lambda code: 1.017 ** code)
    result = trim(read)
    assert read.codes == [0]
    assert result.code == 0
    assert result.error_pct == 0


def test_stops_at_highest():
    read = Reader(lambda code: 0.5 * 1.017 ** code)
    result = trim(read)
    assert read.codes == list(range(0, 32))
    assert result.code == 31


def test_stops_at_lowest():
    read = Reader(lambda code: 2.0 * 1.017 ** code)
    result = trim(read)
    assert read.codes == list(range(0, -33, -1))
    assert result.code == -32
    assert result.error_pct == pytest.approx(100 * (2.0 * 1.017 ** -32 - 1))


def test_stops_at_narrowed_range():
    read = Reader(lambda code: 0.5 * 1.017 ** code)
    assert trim(read, highest=4).code == 4
    assert read.codes == [0, 1, 2, 3, 4]


def test_start_at_end_reads_once():
    read = Reader(lambda code: 2.0)
    assert trim(read, start=-32).code == -32
    assert read.codes == [-32]


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -20e-9, 0.0, "20n", None])
def test_garbled_reading_raises(garbled):
    readings = {0: 0.9 * TARGET, 1: garbled}
    with pytest.raises(ValueError):
        trim(lambda code: readings[code])


@pytest.mark.parametrize("start", [-33, 32])
def test_start_outside_range_raises(start):
    with pytest.raises(ValueError):
        trim(lambda code: TARGET, start=start)

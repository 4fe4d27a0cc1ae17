import math

import pytest

from volbias.trim import trim

TARGET = 20e-9


class Reader:
    def __init__(self, ratio):
        self.ratio = ratio
        self.counts = []

    def __call__(self, count):
        self.counts.append(count)
        return TARGET * self.ratio(count)


def straddle(count):
    # 0.991 of target at count 40, 1.0099 at count 41
    return 0.991 * 1.0191 ** (count - 40)


def test_straddle_from_above():
    read = Reader(straddle)
    result = trim(read, start=44)
    assert read.counts == [44, 43, 42, 41, 40]
    assert result.count == 40
    assert result.error_pct == pytest.approx(-0.9, abs=1e-9)


def test_straddle_from_below():
    read = Reader(straddle)
    result = trim(read, start=36)
    assert read.counts == [36, 37, 38, 39, 40, 41]
    assert result.count == 40
    assert result.current == pytest.approx(0.991 * TARGET)


def test_keeps_later_count_when_nearer():
    read = Reader(lambda count: 0.985 * 1.0191 ** (count - 40))
    result = trim(read, start=38)
    assert read.counts == [38, 39, 40, 41]
    assert result.count == 41
    assert result.error_pct == pytest.approx(100 * (0.985 * 1.0191 - 1))


def test_visited_pairs():
    read = Reader(straddle)
    result = trim(read, start=42)
    assert [count for count, _ in result.visited] == [42, 41, 40]
    assert result.visited[0][1] == pytest.approx(TARGET * straddle(42))
    assert result.visited[-1][1] == pytest.approx(TARGET * 0.991)


def test_exact_hit_stops():
    read = Reader(lambda count: 1.017 ** (count - 36))
    result = trim(read)
    assert read.counts == [36]
    assert result.count == 36
    assert result.error_pct == 0


def test_stops_at_highest():
    read = Reader(lambda count: 0.5 * 1.017 ** (count - 36))
    result = trim(read)
    assert read.counts == list(range(36, 64))
    assert result.count == 63


def test_stops_at_lowest():
    read = Reader(lambda count: 2.0 * 1.017 ** (count - 36))
    result = trim(read)
    assert read.counts == list(range(36, -1, -1))
    assert result.count == 0
    assert result.error_pct == pytest.approx(100 * (2.0 * 1.017 ** -36 - 1))


def test_stops_at_narrowed_range():
    read = Reader(lambda count: 0.5 * 1.017 ** (count - 36))
    assert trim(read, highest=40).count == 40
    assert read.counts == [36, 37, 38, 39, 40]


def test_start_at_end_reads_once():
    read = Reader(lambda count: 2.0)
    assert trim(read, start=0).count == 0
    assert read.counts == [0]


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -20e-9, 0.0, "20n", None])
def test_garbled_reading_raises(garbled):
    readings = {36: 0.9 * TARGET, 37: garbled}
    with pytest.raises(ValueError):
        trim(lambda count: readings[count])


def test_start_outside_range_raises():
    with pytest.raises(ValueError):
        trim(lambda count: TARGET, start=64)

"""Band search tests."""

import math

from model import search
from model.loop import LoopParams

SWEEP = [200 - 10 * band for band in range(16)]


def counter(counts):
    readings = []

    def count(band):
        readings.append(band)
        return counts(band)
    return count, readings


def test_first_guess_is_accepted():
    count, readings = counter(lambda band: SWEEP[band] + 3)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert (result.band, result.cal_fail, readings) == (12, False, [12])
    assert result.table[12] == 83
    assert result.table[11] == SWEEP[11]


def test_jump_goes_toward_the_target():
    # The ring reads 30 counts fast, so three slower bands
    count, readings = counter(lambda band: SWEEP[band] + 30)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 15]
    assert result.band == 15 and not result.cal_fail

    count, readings = counter(lambda band: SWEEP[band] - 30)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 9]
    assert result.band == 9


def test_bracket_keeps_the_smaller_error():
    # Real steps of 14 against a table of 10 leave each neighbour outside the tolerance
    count, readings = counter(lambda band: 80 + 14 * (12 - band) + 8)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 13]
    assert result.band == 13 and not result.cal_fail

    count, readings = counter(lambda band: 80 + 14 * (12 - band) + 6)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 13]
    assert result.band == 12 and not result.cal_fail


def test_end_band_within_ten_percent():
    # A slow ring: band 0 reads 105 against 112, outside the step but within 10 %
    count, readings = counter(lambda band: SWEEP[band] - 95)
    result = search.search_band(28, SWEEP, SWEEP, count)
    assert readings == [9, 0]
    assert result.band == 0 and not result.cal_fail

    count, readings = counter(lambda band: SWEEP[band] - 101)
    result = search.search_band(28, SWEEP, SWEEP, count)
    assert result.cal_fail and result.band == 0


def test_dead_ring_and_flat_sweep_fail():
    count, readings = counter(lambda band: 0)
    result = search.search_band(24, SWEEP, SWEEP, count)
    assert result.cal_fail and readings == [10]

    flat = list(SWEEP)
    flat[11] = flat[10]
    count, readings = counter(lambda band: SWEEP[band] + 40)
    result = search.search_band(24, flat, flat, count)
    assert result.cal_fail and readings == [10]
    assert search.dead_sweep(flat) and not search.dead_sweep(SWEEP)


def test_neighbours_out_of_order_fail():
    # Band 13 reads more than band 12 in the same search
    count, readings = counter(lambda band: 88 if band == 12 else 95)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 13]
    assert result.cal_fail


def test_steps_come_from_the_sweep_not_the_table():
    # A stale entry of the next band would make the table's step 40
    table = list(SWEEP)
    table[13] = 40
    count, readings = counter(lambda band: SWEEP[band] + 30)
    result = search.search_band(20, table, SWEEP, count)
    assert readings[:2] == [12, 15]
    assert result.band == 15


def test_no_band_left_fails():
    # The slowest band still reads 15 counts fast
    count, readings = counter(lambda band: 110 - band)
    result = search.search_band(20, SWEEP, SWEEP, count)
    assert readings == [12, 14, 15]
    assert result.cal_fail and result.band == 15


def test_rounding_is_half_away_from_zero():
    assert search._round_half_away(2.5) == 3
    assert search._round_half_away(-2.5) == -3
    assert search._round_half_away(0.4) == 0


def test_typical_relock_takes_one_count():
    params = LoopParams.typical()
    sweep, results = search.every_change(params, divisions=(20, 24))
    assert sweep == sorted(sweep, reverse=True)
    assert 4 * 24 - 3 <= sweep[6] <= 4 * 24 + 3
    for key in ((20, 24), (24, 20)):
        relock = results[key]
        assert relock.counts == 1 and not relock.cal_fail
        assert 0.3e-6 < relock.time_s < 1.5e-6
    assert math.isfinite(results[(20, 24)].time_s)

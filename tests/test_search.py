import pytest

from model import duty, edge, search

# the synthetic parameter set takes the typical corner's duty stand-ins
DUTY = duty.load("tt")


# The test set's band b gives 2.0 + 0.25 b GHz at v_mid, so N = 12, 14 and 16 sit exactly in
# bands 4, 6 and 8 at v_mid.
@pytest.mark.parametrize("div_sel, band", [(0, 4), (1, 6), (2, 8)])
def test_search_finds_the_band_and_locks(params, div_sel, band):
    outcome = search.reset_to_lock(params, div_sel, duty_params=DUTY)
    assert (outcome.band, outcome.cal_fail, outcome.locked) == (band, False, True)
    assert outcome.vctrl == pytest.approx(params.vc_hold_levels["v_mid"], abs=2e-3)
    coarse = [count for count in outcome.counts if count[2] == search.COARSE]
    assert [entry[0] for entry in coarse][0] == 8


def test_binary_search_takes_the_nearer_of_b_and_b_plus_1(params):
    # 0.6 of a band step above band 4 at v_mid: the binary search keeps 4 and the fine count picks 5
    scale = (12 * edge.F_REF) / (2.0e9 + 0.25e9 * 4.6)
    outcome = search.reset_to_lock(params, 0, frequency_scale=scale, duty_params=DUTY)
    assert outcome.band == 5
    assert outcome.locked
    scale = (12 * edge.F_REF) / (2.0e9 + 0.25e9 * 4.4)
    assert search.reset_to_lock(params, 0, frequency_scale=scale, duty_params=DUTY).band == 4


def test_lock_time_counts_every_wait(params):
    outcome = search.reset_to_lock(params, 2, duty_params=DUTY)
    least = (search.MIN_OFF + 1 + search.BIAS_WAIT + 4 * (search.HOLD_WAIT + search.COARSE)
             + 2 * (search.HOLD_WAIT + search.FINE) + search.LOCK_WINDOWS * search.LOCK_WINDOW)
    assert outcome.cycles >= least
    # tt's stand-ins: I from code 8 to 4 and Q to 11, four steps and the ending pair of 40 cycles
    # each, from the first strobe after lock
    assert outcome.duty_cycles == pytest.approx(5 * 40, abs=4)
    assert outcome.reset_to_lock_s == pytest.approx((outcome.cycles + outcome.duty_cycles) * 4e-9)


def test_duty_trims_wait_for_the_search_that_locks(params):
    outcome = search.reset_to_lock(params, 2, duty_params=DUTY)
    settling = outcome.duty_settling
    assert settling.offset_end < outcome.cycles
    assert settling.changes[0][0] > outcome.cycles
    assert settling.end == outcome.cycles + outcome.duty_cycles


def test_no_duty_trim_without_lock(params):
    outcome = search.reset_to_lock(params, 2, frequency_scale=0.5, duty_params=DUTY)
    assert outcome.cal_fail
    assert (outcome.duty_cycles, outcome.duty_settling) == (0, None)


@pytest.mark.parametrize("div_sel, scale, band", [(0, 2.0, 0), (2, 0.5, 15)])
def test_calibration_fails_beyond_every_band(params, div_sel, scale, band):
    outcome = search.reset_to_lock(params, div_sel, frequency_scale=scale, duty_params=DUTY)
    assert (outcome.band, outcome.cal_fail, outcome.locked) == (band, True, False)
    assert outcome.counts[-1][1] == (2 if band == 0 else 3)


def test_no_cal_fail_when_band_0_reaches_at_v_lo(params):
    # band 0 is fast at v_mid but slow enough at v_lo (2.0 - 0.3 GHz against 3.0 GHz / 1.3)
    outcome = search.reset_to_lock(params, 0, frequency_scale=1.6, duty_params=DUTY)
    assert outcome.band == 0
    assert not outcome.cal_fail

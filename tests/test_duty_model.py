import math
import os

import pytest

from model import duty
from model.edge import ParameterError
from model.monitor import VcMonitor

CASES = os.path.join(os.path.dirname(__file__), "cases")
TT = duty.load("tt")


def quiet(**changes):
    """The typical stand-ins with no comparator offset unless given."""
    return TT.with_channels(**{"offset_i": 0.0, "offset_q": 0.0, **changes})


# DETECTOR

def test_converter_duty_rises_with_the_code():
    assert duty.converter_duty(0.005, 0.01, 10) == pytest.approx(0.52, abs=1e-12)
    assert duty.converter_duty(0.005, 0.01, 8) == pytest.approx(0.51, abs=1e-12)
    assert duty.converter_duty(0.005, -0.01, 0) == pytest.approx(0.45, abs=1e-12)


def test_averages_settle_with_the_time_constant():
    detector = duty.Detector(quiet(error_i=0.0), "i")
    assert detector.inputs(False, False) == pytest.approx((0.35, 0.35))
    detector.advance(12, 20e-9)                 # one time constant, duty 52%
    moved = 0.7 * 0.02 * (1 - math.exp(-1))
    assert detector.average_clk == pytest.approx(0.35 + moved, rel=1e-9)
    assert detector.average_clkb == pytest.approx(0.35 - moved, rel=1e-9)
    for _ in range(100):
        detector.advance(12)
    assert detector.average_clk == pytest.approx(0.7 * 0.52, rel=1e-6)


def test_chop_swaps_and_zero_shares_one_average():
    detector = duty.Detector(quiet(error_i=0.1), "i")
    clk, clkb = 0.7 * 0.6, 0.7 * 0.4
    assert detector.inputs(False, False) == pytest.approx((clk, clkb))
    assert detector.inputs(True, False) == pytest.approx((clkb, clk))
    assert detector.inputs(False, True) == pytest.approx((clk, clk))
    assert detector.inputs(True, True) == pytest.approx((clk, clk))


def test_comparator_offset_and_its_trim():
    assert duty.comparator_hi(0.351, 0.350, 0.0, 0.003, 8)
    assert not duty.comparator_hi(0.351, 0.350, -0.002, 0.003, 8)
    assert duty.comparator_hi(0.351, 0.350, -0.002, 0.003, 9)
    assert not duty.comparator_hi(0.350, 0.350, 0.005, 0.003, 6)


# THE RULE

@pytest.mark.parametrize("offset, code", [(0.020, 1), (-0.020, 14), (0.004, 6), (-0.0055, 9), (0.0, 8)])
def test_offset_trim_takes_the_largest_code_that_reads_low(offset, code):
    settling = duty.settle(quiet(offset_i=offset), restart=0, lock=1000)
    assert settling.offset_codes["i"] == code
    # four trials of WAIT strobes and one decision each, from the strobe at edge 2
    assert settling.offset_end == 2 + 4 * 4 * (duty.WAIT + 1)


def test_first_trim_codes_and_timing():
    # I: 1.8% high, 4 mV offset trimmed to -2 mV; Q: 1.2% low, -5.5 mV trimmed to -2.5 mV
    settling = duty.settle(TT, restart=0, lock=1000)
    run = duty.tick_cycle(duty.first_tick_after(1001))
    assert run == 1002
    pair = duty.STROBE_CYCLES * (duty.WAIT + 2)
    assert [(edge - run, code) for edge, name, code in settling.changes if name == "i"] == \
        [(pair, 7), (2 * pair, 6), (3 * pair, 5), (4 * pair, 4)]
    assert [(edge - run, code) for edge, name, code in settling.changes if name == "q"][:3] == \
        [(pair, 9), (2 * pair, 10), (3 * pair, 11)]
    assert settling.end == run + 5 * pair
    assert settling.duties["i"] == pytest.approx(0.498, abs=1e-12)


def test_offset_trim_removes_a_large_offset_before_the_first_trim():
    settling = duty.settle(TT.with_channels(offset_i=0.020), restart=0, lock=1000)
    assert settling.offset_codes["i"] == 1
    assert abs(settling.duties["i"] - 0.5) <= TT.step
    # without the offset trim, 20 mV holds the first trim 1.4% off: a dead zone of 20 mV over 2 vdd
    assert 0.020 / (2 * TT.vdd) > 2 * TT.step


def test_a_reversal_ends_the_first_trim_and_tracking_steps_after_track_pairs():
    channel = duty.TrimChannel()
    channel.start()
    for _ in range(duty.WAIT):
        assert not channel.decision(True, False)

    def pair(high):
        # chop = 0 reads high directly, chop = 1 reads it inverted
        channel.decision(high, False)
        return channel.decision(not high, True)

    assert pair(False) and channel.code == 9            # duty low: up one code
    channel.wait = 0
    assert not pair(True) and channel.tracking          # reversal ends the first trim, code kept
    assert channel.code == 9
    for _ in range(duty.TRACK - 1):
        assert not pair(True)
    assert pair(True) and channel.code == 8
    channel.wait = 0
    for _ in range(duty.TRACK - 1):
        pair(False)
    channel.decision(True, False)                       # a disagreeing pair clears the count
    channel.decision(True, True)
    for _ in range(duty.TRACK - 1):
        assert not pair(False)
    assert pair(False) and channel.code == 9


def test_a_trim_held_at_its_end_sets_the_status_and_stays():
    loop = duty.DutyLoop(quiet(error_i=-0.06, error_q=0.06))
    for index in range(400):
        loop.tick(index, restart=index == 0, locked=index > 50)
    assert (loop.channels["i"].code, loop.channels["q"].code) == (15, 0)
    assert loop.channels["i"].at_end and loop.channels["q"].at_end
    assert not loop.channels["i"].tracking
    codes = [code for _, name, code in loop.changes if name == "i"]
    assert codes == list(range(9, 16))


def test_settle_fails_when_the_trims_never_settle():
    with pytest.raises(ValueError, match="did not settle"):
        duty.settle(quiet(error_i=-0.06), restart=0, lock=100, limit=300)


# PARAMETERS

@pytest.mark.parametrize("key, value", [("step", "0.5%"), ("step", -0.005), ("error_i", float("nan")),
                                        ("offset_step", True), ("tau_s", 1.0)])
def test_a_garbled_duty_set_fails(key, value):
    data = dict(duty.STAND_INS["tt"], **{key: value})
    with pytest.raises(ParameterError, match=key):
        duty.DutyParams.from_dict(data, "tt")


def test_a_missing_entry_or_file_fails():
    data = dict(duty.STAND_INS["tt"])
    del data["offset_q"]
    with pytest.raises(ParameterError, match="offset_q is missing"):
        duty.DutyParams.from_dict(data, "tt")
    with pytest.raises(ParameterError, match="no duty parameter set"):
        duty.load("hot")
    with pytest.raises(ParameterError):
        duty.load(os.path.join(CASES, "duty_params_garbled.json"))
    with pytest.raises(ValueError):
        TT.channel("x")


# VC_MONITOR

def test_monitor_trips_at_the_window_ends_moved_by_its_offsets():
    plain = VcMonitor((0.22, 0.48))
    assert plain.sample(0.479) == (False, False)
    assert plain.sample(0.481) == (False, True)
    assert plain.sample(0.219) == (True, False)
    early = VcMonitor((0.22, 0.48), offset_low=-0.012, offset_high=0.012)
    assert early.sample(0.470) == (False, True)
    assert early.sample(0.467) == (False, False)
    assert early.sample(0.231) == (True, False)
    assert early.sample(0.233) == (False, False)


def test_monitor_refuses_garbled_input():
    with pytest.raises(ValueError):
        VcMonitor((0.48, 0.22))
    with pytest.raises(ValueError):
        VcMonitor((0.22, 0.48), offset_high=float("nan"))
    with pytest.raises(ValueError):
        VcMonitor((0.22, 0.48)).sample(float("nan"))

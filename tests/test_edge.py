import copy

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from benches import measure
from model import edge
from model import loop as loop_model

STEP = 40e-12


def scaled(data, change):
    changed = copy.deepcopy(data)
    change(changed)
    return edge.Params.from_dict(changed)


def step_response(params, step=STEP, cycles=300, band=8, div_sel=2):
    """Feedback minus reference edge time after the reference moves `step` later."""
    loop = edge.EdgeLoop.in_lock(params, band, div_sel)
    for _ in range(4):
        loop.run_reference_cycle()
    loop.shift_reference(step)
    references = [loop.time + step]
    feedback = []
    for _ in range(cycles):
        feedback += loop.run_reference_cycle()
        references.append(loop.time)
    times, errors = measure.phase_errors(np.array(references), np.array(feedback))
    return times - times[0], errors


def linear_error(params, times, step=STEP, band=8, n=16):
    """The linear model's edge error for the same step, in the edge model's sign."""
    vctrl = params.locked_vctrl(band, n)
    up, down = params.pump_currents(n, vctrl)
    loop = loop_model.Loop(n=n, icp=0.5 * (up + down), r=params.r, c1=params.c1, c2=params.c2,
                           kvco=params.kvco(band, vctrl), replica_pole=params.replica_pole_hz)
    return -loop_model.phase_error(loop, times, step, 0.0)


# LOCK

def test_loop_started_in_lock_stays_in_lock(params):
    loop = edge.EdgeLoop.in_lock(params, 8, 2)
    start = loop.vctrl
    for _ in range(200):
        edges = loop.run_reference_cycle()
        assert len(edges) == 1
        assert abs(edges[0] - loop.time) < 0.01e-12
    assert abs(loop.vctrl - start) < 1e-6


def test_locked_vctrl_gives_n_times_the_reference(params):
    for band, div_sel, n in ((8, 2, 16), (4, 0, 12), (6, 1, 14)):
        vctrl = params.locked_vctrl(band, n)
        assert params.band_frequency(band, vctrl) == pytest.approx(n * edge.F_REF, rel=1e-9)
        loop = edge.EdgeLoop.in_lock(params, band, div_sel)
        edges = sum((loop.run_reference_cycle() for _ in range(50)), [])
        assert len(edges) == 50
        assert np.ptp(np.diff(edges)) < 0.01e-12


def test_locked_start_keeps_its_phase(params):
    loop = edge.EdgeLoop.in_lock(params, 8, 2, phase=20e-12)
    assert loop.run_reference_cycle()[0] == pytest.approx(20e-12, abs=0.01e-12)
    loop = edge.EdgeLoop.in_lock(params, 8, 2, phase=-20e-12)
    assert loop.run_reference_cycle()[0] == pytest.approx(4e-9 - 20e-12, abs=0.5e-12)


# PHASE STEP

def test_phase_step_is_corrected_with_the_right_sign(params):
    _, errors = step_response(params, cycles=60)
    assert errors[0] == pytest.approx(-STEP, abs=0.1e-12)
    assert errors[3] > errors[0] + 5e-12
    _, errors = step_response(params, step=-STEP, cycles=60)
    assert errors[0] == pytest.approx(STEP, abs=0.1e-12)
    assert errors[3] < errors[0] - 5e-12


def test_phase_step_settles_as_the_linear_model_says(params):
    times, errors = step_response(params)
    difference = np.max(np.abs(errors - linear_error(params, times)))
    assert difference < 0.15 * STEP
    assert abs(errors[-1]) < 0.01e-12


@pytest.mark.parametrize("change", ["pump_doubled", "kvco_doubled", "sign_reversed"])
def test_comparison_catches_a_factor_of_2_or_a_wrong_sign(data, params, change):
    times, errors = step_response(params)
    reference = linear_error(params, times)
    if change == "sign_reversed":
        errors = -errors
    else:
        def double(d):
            if change == "pump_doubled":
                for key in d["pump"]["up_a"]:
                    d["pump"]["up_a"][key] = [2 * x for x in d["pump"]["up_a"][key]]
                    d["pump"]["down_a"][key] = [2 * x for x in d["pump"]["down_a"][key]]
            else:
                table = np.array(d["ring"]["band_hz"])
                middle = table[:, 1:2]
                d["ring"]["band_hz"] = (middle + 2 * (table - middle)).tolist()
        times, errors = step_response(scaled(data, double))
    assert np.max(np.abs(errors - reference[:len(errors)])) > 0.3 * STEP


# OSCILLATOR AND DIVIDER

def test_held_count_follows_the_band_table(params):
    loop = edge.EdgeLoop(params, band=5, div_sel=2, vc_hold=1)
    edges = sum((loop.run_reference_cycle() for _ in range(256)), [])
    expected = params.band_frequency(5, params.vc_hold_levels["v_mid"]) * 256 * edge.T_REF / 16
    assert abs(len(edges) - expected) <= 1


def test_frequency_scale_moves_the_count(params):
    loop = edge.EdgeLoop(params, band=8, div_sel=2, vc_hold=1)
    loop.frequency_scale = 1.1
    edges = sum((loop.run_reference_cycle() for _ in range(64)), [])
    assert len(edges) == pytest.approx(64 * 1.1 * 4.0 / 4.0, abs=1)


def test_divide_ratio_sets_the_feedback_rate(params):
    loop = edge.EdgeLoop(params, band=8, div_sel=2, vc_hold=1)
    for _ in range(8):
        loop.run_reference_cycle()
    loop.set_controls(div_sel=0)
    loop.run_reference_cycle()
    edges = sum((loop.run_reference_cycle() for _ in range(60)), [])
    assert np.median(np.diff(edges)) == pytest.approx(12 / 4.0e9, rel=1e-6)


def test_divider_delay_offsets_the_feedback(data):
    late = scaled(data, lambda d: d["divider"].__setitem__("delay_s", 160e-12))
    early = scaled(data, lambda d: d["divider"].__setitem__("delay_s", 60e-12))
    first = []
    for p in (early, late):
        loop = edge.EdgeLoop(p, band=8, div_sel=2, vc_hold=1)
        first.append((loop.run_reference_cycle() + loop.run_reference_cycle())[0])
    assert first[1] - first[0] == pytest.approx(100e-12, abs=0.01e-12)


# FILTER AND HOLD

def test_filter_matches_a_numerical_solution(params):
    loop = edge.EdgeLoop(params, band=8, div_sel=2, vc_hold=0)
    loop.v_c1, loop.vctrl = 0.30, 0.36
    loop.up, loop.down = True, False
    segment = loop._segment()
    current = params.pump_currents(16, 0.36)[0]

    def slope(_, state):
        v_c1, vctrl = state
        return [(vctrl - v_c1) / (params.r * params.c1), (current - (vctrl - v_c1) / params.r) / params.c2]

    t = np.linspace(0, 3e-9, 7)
    exact = solve_ivp(slope, (0, t[-1]), [0.30, 0.36], t_eval=t, rtol=1e-10, atol=1e-13).y
    assert np.allclose(segment[0](t), exact[0], atol=1e-9)
    assert np.allclose(segment[1](t), exact[1], atol=1e-9)


def test_hold_pulls_vctrl_to_the_level(params):
    loop = edge.EdgeLoop(params, band=8, div_sel=2, vc_hold=2)
    for _ in range(100):
        loop.run_reference_cycle()
    assert loop.vctrl == pytest.approx(params.vc_hold_levels["v_lo"], abs=1e-4)
    loop.set_controls(vc_hold=3)
    settle = params.hold_settle_s
    for _ in range(int(settle / edge.T_REF)):
        loop.run_reference_cycle()
    moved = (loop.vctrl - params.vc_hold_levels["v_lo"]) / (params.vc_hold_levels["v_hi"] - params.vc_hold_levels["v_lo"])
    assert 0.5 < moved < 0.7


def test_pump_is_off_while_held(params):
    loop = edge.EdgeLoop(params, band=15, div_sel=0, vc_hold=1)
    for _ in range(100):
        loop.run_reference_cycle()
        assert not (loop.up or loop.down)
    assert loop.vctrl == pytest.approx(params.vc_hold_levels["v_mid"], abs=1e-6)


def test_released_loop_pulls_a_fast_band_down(params):
    loop = edge.EdgeLoop(params, band=9, div_sel=2, vc_hold=1)
    loop.run_reference_cycle()
    loop.set_controls(vc_hold=0)
    for _ in range(100):
        loop.run_reference_cycle()
    assert loop.vctrl < params.vc_hold_levels["v_mid"] - 0.05


# PARAMETER SETS

def test_committed_sets_load():
    for corner in ("tt", "ss", "ff"):
        params = edge.load(corner)
        assert params.corner == corner
        assert params.window[0] < params.vc_hold_levels["v_mid"] < params.window[1]


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("pump"),
    lambda d: d["filter"].pop("c1_f"),
    lambda d: d["ring"].__setitem__("replica_pole_hz", float("nan")),
    lambda d: d["ring"].__setitem__("band_hz", d["ring"]["band_hz"][:15]),
    lambda d: d["ring"].__setitem__("band_hz", d["ring"]["band_hz"][::-1]),
    lambda d: d["pump"]["up_a"].__setitem__("16", [x * 1e3 for x in d["pump"]["up_a"]["16"]]),
    lambda d: d["pump"]["down_a"].pop("14"),
    lambda d: d["pfd"].__setitem__("both_high_s", "40p"),
    lambda d: d["hold"].__setitem__("v_lo", 0.4),
    lambda d: d["window"].reverse(),
])
def test_garbled_parameters_fail(data, garble):
    with pytest.raises(edge.ParameterError):
        scaled(data, garble)


def test_missing_or_unreadable_set_fails(tmp_path):
    with pytest.raises(edge.ParameterError):
        edge.load(str(tmp_path / "none.json"))
    broken = tmp_path / "broken.json"
    broken.write_text('{"vdd": 0.7,')
    with pytest.raises(edge.ParameterError):
        edge.load(str(broken))


def test_bad_controls_fail(params):
    with pytest.raises(ValueError):
        edge.EdgeLoop(params, band=16)
    loop = edge.EdgeLoop(params)
    with pytest.raises(ValueError):
        loop.set_controls(vc_hold=4)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("div_sel", [0, 2])
def test_committed_set_stays_in_lock(corner, div_sel):
    params = edge.load(corner)
    n = edge.DIVIDE_RATIOS[div_sel]
    middle = params.vc_hold_levels["v_mid"]
    reachable = [(abs(v - middle), band, v) for band in range(16)
                 for v in [params.locked_vctrl(band, n)] if v is not None]
    _, band, vctrl = min(reachable)
    loop = edge.EdgeLoop.in_lock(params, band, div_sel)
    for _ in range(100):
        edges = loop.run_reference_cycle()
        assert len(edges) == 1
        assert abs(edges[0] - loop.time) < 1e-12
    assert abs(loop.vctrl - vctrl) < 0.2e-3

import math

import numpy as np
import pytest

import agreement

BINARY = [1, 2, 4, 8, 16, 32, 64, 128]
# 900 MHz at fine 0 and 700 MHz at fine 255, so 800 MHz lies at 127.5
CARD = {"f_lo_3": 900e6, "f_hi_3": 700e6}


# settling error
def test_settle_error_is_a_share_of_the_transistor_figure():
    assert agreement.settle_error_pct(120, 100) == pytest.approx(20.0)
    assert agreement.settle_error_pct(80, 100) == pytest.approx(20.0)
    # swapped, the transistor figure is the divisor
    assert agreement.settle_error_pct(100, 120) == pytest.approx(100 * 20 / 120)
    assert agreement.settle_error_pct(100, 50) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [(None, 100), (100, None), (100, 0), (math.nan, 100), (-5, 100)])
def test_settle_error_needs_both_figures(model, transistor):
    with pytest.raises(agreement.AgreementError):
        agreement.settle_error_pct(model, transistor)


# offset of the model's oscillator
def test_weighted_code():
    assert agreement.weighted_code(100.25, BINARY) == pytest.approx(100.25)
    heavy = [1, 2, 4, 8, 16, 32, 64, 130]
    assert agreement.weighted_code(128.0, heavy) == pytest.approx(130.0)
    # between 127 and 128 the weighted code runs from 127 to 130
    assert agreement.weighted_code(127.5, heavy) == pytest.approx(128.5)
    with pytest.raises(agreement.AgreementError):
        agreement.weighted_code(256.0, BINARY)
    with pytest.raises(agreement.AgreementError):
        agreement.weighted_code(-0.5, BINARY)


def test_first_offset_known_answer():
    assert agreement.first_offset(CARD, 3, BINARY, 127.5, 800e6) == pytest.approx(0.0, abs=1e-12)
    # at fine 0 the model runs at 900 MHz, so it must run 800/900 as fast
    assert agreement.first_offset(CARD, 3, BINARY, 0.0, 800e6) == pytest.approx(800 / 900 - 1)


def test_next_offset_sign():
    # the model locked at a higher code than the transistors, so it runs fast and must slow down
    slower = agreement.next_offset(0.0, CARD, 3, BINARY, 130.0, 127.5)
    assert slower == pytest.approx(agreement.model_frequency(CARD, 3, BINARY, 130.0) / 800e6 - 1)
    assert slower < 0
    assert agreement.next_offset(0.0, CARD, 3, BINARY, 125.0, 127.5) > 0


def test_search_offset_halves_the_nearest_bracket_in_any_order():
    history = [(0.0, 126.0), (-0.004, 129.0), (-0.002, 127.9), (0.001, 125.0)]
    target = 127.4
    assert agreement.search_offset(history, target, CARD, 3, BINARY) == pytest.approx(-0.001)
    assert agreement.search_offset(history[::-1], target, CARD, 3, BINARY) == pytest.approx(-0.001)


def test_search_offset_from_one_pass_follows_the_tuning_law():
    offset = agreement.search_offset([(0.0, 130.0)], 127.5, CARD, 3, BINARY)
    assert offset == pytest.approx(agreement.next_offset(0.0, CARD, 3, BINARY, 130.0, 127.5))


def test_search_offset_steps_a_whole_lsb_after_a_pass_that_did_not_move():
    history = [(0.0, 127.0), (0.0001, 127.02)]
    offset = agreement.search_offset(history, 127.9, CARD, 3, BINARY)
    one_lsb = agreement.next_offset(0.0001, CARD, 3, BINARY, 126.9, 127.9) - 0.0001
    assert offset - 0.0001 == pytest.approx(one_lsb)


def test_search_offset_needs_a_pass():
    with pytest.raises(agreement.AgreementError):
        agreement.search_offset([], 127.5, CARD, 3, BINARY)


def settling_errors(exits, locked=-22e-12, cycles=200, swing=3e-12):
    """A locked limit cycle about `locked`, with a 60 ps excursion at each cycle in exits, alternating
    in sign."""
    errors = locked + swing * np.sin(np.arange(cycles) * 2 * np.pi / 6)
    for index, cycle in enumerate(exits):
        errors[cycle] = locked + (60e-12 if index % 2 else -60e-12)
    return errors


def test_settle_cycles_counts_to_the_last_exit_about_the_locked_median():
    # excursions at 3, 17 and 41: the error stays in the band from cycle 42 on
    assert agreement.settle_cycles(settling_errors([3, 17, 41]), 20e-12) == 42
    # the same run with the excursions in the other order of sign
    errors = settling_errors([3, 17, 41])
    assert agreement.settle_cycles(2 * errors.mean() - errors, 20e-12) == 42
    # a run that starts inside the band settles at once
    assert agreement.settle_cycles(settling_errors([]), 20e-12) == 0


def test_settle_cycles_band_is_taken_about_the_run_s_own_locked_value():
    # 25 ps off the 0 point, but within 20 ps of its locked -40 ps: settled after cycle 9
    errors = settling_errors([9], locked=-40e-12)
    errors[20:30] = -15e-12
    assert agreement.settle_cycles(errors, 20e-12) == 30
    assert agreement.settle_cycles(errors, 30e-12) == 10


def test_settle_cycles_rejects_bad_input():
    with pytest.raises(agreement.AgreementError, match="inside the locked window"):
        agreement.settle_cycles(settling_errors([190]), 20e-12)
    with pytest.raises(agreement.AgreementError, match="phase errors"):
        agreement.settle_cycles(settling_errors([], cycles=60), 20e-12)
    errors = settling_errors([5])
    errors[7] = np.nan
    with pytest.raises(agreement.AgreementError):
        agreement.settle_cycles(errors, 20e-12)
    for width in (0.0, -1e-12, math.nan):
        with pytest.raises(agreement.AgreementError):
            agreement.settle_cycles(settling_errors([5]), width)


def test_rms_difference_known_answer_over_the_first_cycles():
    model = np.zeros(150)
    transistor = np.zeros(150)
    transistor[:100] = 3e-12
    transistor[100:] = 100e-12
    assert agreement.rms_difference(model, transistor) == pytest.approx(3e-12)
    assert agreement.rms_difference(transistor, model) == pytest.approx(3e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.rms_difference(model[:99], transistor)



def test_decision_point_known_answer_in_any_order():
    errors = np.array([-30.0, -26.0, -24.0, -23.0, -21.0, -20.0, -17.0]) * 1e-12
    early = errors < -22e-12
    assert agreement.decision_point(errors, early) == pytest.approx(-22e-12)
    order = np.random.default_rng(5).permutation(errors.size)
    assert agreement.decision_point(errors[order], early[order]) == pytest.approx(-22e-12)


def test_decision_point_takes_the_fewest_misread_edges():
    # one edge at -25 ps read late among early ones: the split still falls between -23 and -21 ps
    errors = np.array([-30.0, -27.0, -25.0, -23.0, -21.0, -19.0, -18.0]) * 1e-12
    early = np.array([True, True, False, True, False, False, False])
    assert agreement.decision_point(errors, early) == pytest.approx(-24e-12)


def test_decision_point_rejects_one_sided_or_swapped_input():
    errors = np.linspace(-30e-12, -10e-12, 9)
    with pytest.raises(agreement.AgreementError):
        agreement.decision_point(errors, np.ones(9, dtype=bool))
    with pytest.raises(agreement.AgreementError):
        agreement.decision_point(errors, np.ones(8, dtype=bool))
    bad = errors.copy()
    bad[3] = np.nan
    with pytest.raises(agreement.AgreementError):
        agreement.decision_point(bad, errors < -20e-12)
    # signs that read late below the point and early above it put the split at an end, not the middle
    assert agreement.decision_point(errors, errors > -20e-12) != pytest.approx(-20e-12, abs=3e-12)


def test_locked_decision_needs_the_locked_window():
    with pytest.raises(agreement.AgreementError):
        agreement.locked_decision({"errors": [0.0] * 59, "early": [True] * 59})
    with pytest.raises(agreement.AgreementError):
        agreement.locked_decision({"errors": [0.0] * 60})
    errors = list(np.linspace(-40e-12, 0.0, 60))
    run = {"errors": [300e-12] * 20 + errors, "early": [False] * 20 + [e < -20e-12 for e in errors]}
    assert agreement.locked_decision(run) == pytest.approx(-20e-12, abs=0.7e-12)

# ----------------------------------------------------------------------------
# test_banklaw.py    exact bank law, fit and search
# ----------------------------------------------------------------------------

import math

import pytest

from model import banklaw


# law against hand values
def test_law_shift_known_answer():
    # dC/C0 = 0.21 gives 1/1.1 - 1
    assert banklaw.law_shift(4e9, 0.21) == pytest.approx((1 / 1.1 - 1) * 4e9, rel=1e-12)
    assert banklaw.law_shift(4e9, -0.19) == pytest.approx((1 / 0.9 - 1) * 4e9, rel=1e-12)


def test_law_shift_sign():
    assert banklaw.law_shift(4e9, 0.05) < 0
    assert banklaw.law_shift(4e9, -0.05) > 0


def test_linear_error_is_one_and_a_half_df_over_f0():
    for x in (0.01, 0.02, -0.02):
        df = banklaw.law_shift(4e9, x)
        error = banklaw.linear_relative_error(4e9, x)
        # leading term 1.5*df/f0 in size; the line overshoots a fall and undershoots a rise
        assert error == pytest.approx(-1.5 * df / 4e9, rel=0.05)


def test_kvco_scales_with_cube():
    assert banklaw.kvco_scale(110e6, 4e9, 2 * 4e9) == pytest.approx(880e6)
    assert banklaw.kvco_scale(110e6, 4e9, 4e9 / 1.1) == pytest.approx(110e6 / 1.331)


# fit
def tank(code, c0=1.6e-12, cu=0.05e-12, inductance=1e-9):
    return 1 / (2 * math.pi * math.sqrt(inductance * (c0 + code * cu)))


def test_fit_recovers_every_code():
    law = banklaw.fit(0, tank(0), 16, tank(16))
    assert law.ratio == pytest.approx(0.05 / 1.6, rel=1e-9)
    for code in range(17):
        assert law.freq(code) == pytest.approx(tank(code), rel=1e-12)
    assert law.code_for(tank(7)) == pytest.approx(7, abs=1e-9)


def test_fit_order_of_points_does_not_matter():
    forward = banklaw.fit(0, tank(0), 16, tank(16))
    backward = banklaw.fit(16, tank(16), 0, tank(0))
    assert backward.freq(9) == pytest.approx(forward.freq(9), rel=1e-12)


def test_linear_fit_errs_where_law_does_not():
    middle = banklaw.linear_predict(0, tank(0), 16, tank(16), 8)
    assert abs(middle - tank(8)) > 5e6
    assert banklaw.fit(0, tank(0), 16, tank(16)).freq(8) == pytest.approx(tank(8), rel=1e-12)


@pytest.mark.parametrize("points", [
    (0, 4e9, 0, 3.5e9),             # one code twice
    (0, 3.5e9, 16, 4e9),            # frequency rises with code
    (0, float("nan"), 16, 3.5e9),   # garbled
    (0, -4e9, 16, 3.5e9),
])
def test_fit_refuses_bad_points(points):
    with pytest.raises(ValueError):
        banklaw.fit(*points)


# counts
def test_count_on_target_equals_window():
    assert banklaw.count(16 * 250e6, 250e6, 256) == 256
    assert banklaw.count(16 * 250e6 * 1.01, 250e6, 256) == pytest.approx(258.5, abs=0.25)


def test_count_resolves_quarters_and_floors():
    assert banklaw.count(16 * 250e6 * (1 + 0.3 / 256), 250e6, 256) == 256.25
    assert banklaw.count(16 * 250e6 * (1 + 0.3 / 256), 250e6, 256, phase=0.9) == 256.5


@pytest.mark.parametrize("args", [(4e9, 0, 64), (4e9, 250e6, 0), (4e9, 250e6, 64, 1.0), (-1.0, 250e6, 64)])
def test_count_refuses_bad_input(args):
    with pytest.raises(ValueError):
        banklaw.count(*args)


# search
def bank_table(c0=1.25e-12, cu=0.05e-12):
    return [tank(code, c0, cu) for code in range(17)]


def test_search_finds_nearest_code():
    freqs = bank_table()
    for f_ref in (244e6, 250e6, 256e6):
        target = 16 * f_ref
        code, anchor = banklaw.search(banklaw.counts_from_table(freqs, f_ref, 0.5))
        best = min(range(17), key=lambda k: abs(freqs[k] - target))
        assert code == best
        assert anchor.code_for(1.0) == pytest.approx(
            banklaw.fit(0, freqs[0], 16, freqs[16]).code_for(target), abs=0.1)


def test_search_fails_outside_bank_in_each_direction():
    freqs = bank_table()
    with pytest.raises(banklaw.CalibrationFailed, match="above"):
        banklaw.search(banklaw.counts_from_table(freqs, freqs[0] / 16 * 1.02, 0.0))
    with pytest.raises(banklaw.CalibrationFailed, match="below"):
        banklaw.search(banklaw.counts_from_table(freqs, freqs[16] / 16 * 0.98, 0.0))


def test_search_fails_on_dead_oscillator_and_stuck_bank():
    with pytest.raises(banklaw.CalibrationFailed, match="zero"):
        banklaw.search(lambda code, window: 0.0)
    stuck = [tank(0)] * 17
    with pytest.raises(banklaw.CalibrationFailed, match="not ordered"):
        banklaw.search(banklaw.counts_from_table(stuck, tank(0) / 16, 0.0))


def test_count_slip_moves_one_lsb_each_way():
    f = 16 * 250e6 * (1 + 0.3 / 256)
    assert banklaw.count(f, 250e6, 256, slip=1) == 256.5
    assert banklaw.count(f, 250e6, 256, slip=-1) == 256.0
    with pytest.raises(ValueError):
        banklaw.count(f, 250e6, 256, slip=2)


def test_search_survives_read_slips():
    freqs = bank_table()
    for slips in ((1, -1), (-1, 1), (1,), (-1,)):
        code, _ = banklaw.search(banklaw.counts_from_table(freqs, 250e6, 0.3, slips))
        best = min(range(17), key=lambda k: abs(freqs[k] - 4e9))
        assert abs(code - best) <= 1


def test_search_settles_on_a_code_centre_with_alternating_slips():
    # target on the centre of code 8, reads slipping -1 then +1
    freqs = bank_table()
    f_ref = freqs[8] / 16
    for slips in ((-1, 1), (1, -1), (-1,), (1,)):
        code, _ = banklaw.search(banklaw.counts_from_table(freqs, f_ref, 0.0, slips))
        assert code == 8


def test_refit_unit_within_six_percent_under_worst_slips():
    # the pair is recounted at W = 1024; at W = 256 this reached 19 %
    freqs = bank_table()
    worst = 0.0
    for f_ref in (244e6, 247.5e6, 250e6, 253.25e6, 256e6):
        for phase in (0.0, 0.25, 0.5, 0.75):
            for slips in ((1, -1), (-1, 1), (1, 1, -1, -1), (-1, -1, 1, 1)):
                _, anchor = banklaw.search(banklaw.counts_from_table(freqs, f_ref, phase, slips))
                true = 0.05 / (1.25 + 0.05 * anchor.code_a)
                worst = max(worst, abs(anchor.ratio / true - 1.0))
    assert 0.01 < worst < 0.06

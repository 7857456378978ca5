import math

import numpy as np
import pytest

from kerrow.variation import sigma
from kerrow.variation.sigma import SPREAD_SHARE, SigmaError

# three devices: slopes in ps per V, drawn sigmas in V (an nfet, a pfet, a wider nfet)
SLOPES_PS_V = np.array([120.0, -80.0, 30.0])
SIGMA_V = np.array([0.0322, 0.0142, 0.0210])
RESIDUAL_PS = 1.5
MEAN_PS = 45.0


def samples(n, residual_ps=RESIDUAL_PS, seed=20):
    rng = np.random.default_rng(seed)
    delvto = rng.normal(0.0, SIGMA_V, size=(n, len(SIGMA_V)))
    return MEAN_PS + delvto @ SLOPES_PS_V + rng.normal(0.0, residual_ps, size=n), delvto


def test_estimate_near_true_sigma():
    n = 2000
    delay_ps, delvto = samples(n)
    explained = float((SLOPES_PS_V ** 2 * SIGMA_V ** 2).sum())
    true = math.sqrt(explained + RESIDUAL_PS ** 2)

    # sampling error of sigma^2: each fitted slope adds 4 b^2 s^2 s_e^2 / n, the residual variance
    # 2 s_e^4 / (n - d - 1); the estimate must lie within four standard errors
    error = math.sqrt(4 * explained * RESIDUAL_PS ** 2 / n + 2 * RESIDUAL_PS ** 4 / (n - len(SIGMA_V) - 1)) / (2 * true)
    found = sigma.estimate(delay_ps, delvto, SIGMA_V)
    assert abs(found.sigma - true) < 4 * error
    assert error / true < 0.01
    assert found.samples == n


def test_estimate_exact_without_residual():
    delay_ps, delvto = samples(50, residual_ps=0.0)
    found = sigma.estimate(delay_ps, delvto, SIGMA_V)
    true = math.sqrt(float((SLOPES_PS_V ** 2 * SIGMA_V ** 2).sum()))
    assert found.sigma == pytest.approx(true, rel=1e-12)
    assert found.slopes == pytest.approx(SLOPES_PS_V, rel=1e-12)
    assert found.residual_share < 1e-20


def test_device_order_does_not_matter():
    delay_ps, delvto = samples(100)
    order = [2, 0, 1]
    forward = sigma.estimate(delay_ps, delvto, SIGMA_V)
    permuted = sigma.estimate(delay_ps, delvto[:, order], SIGMA_V[order])
    assert permuted.sigma == pytest.approx(forward.sigma, rel=1e-12)
    assert permuted.slopes == pytest.approx([forward.slopes[k] for k in order], rel=1e-12)


def test_needs_two_samples_more_than_devices():
    d = len(SIGMA_V)
    delay_ps, delvto = samples(d + 2)
    assert sigma.estimate(delay_ps, delvto, SIGMA_V).samples == d + 2
    with pytest.raises(SigmaError, match="at least"):
        sigma.estimate(delay_ps[:d + 1], delvto[:d + 1], SIGMA_V)


def test_not_finite_fails():
    delay_ps, delvto = samples(20)
    bad_delay = delay_ps.copy()
    bad_delay[7] = np.nan
    with pytest.raises(SigmaError, match="finite"):
        sigma.estimate(bad_delay, delvto, SIGMA_V)
    bad_delvto = delvto.copy()
    bad_delvto[3, 1] = np.nan
    with pytest.raises(SigmaError, match="finite"):
        sigma.estimate(delay_ps, bad_delvto, SIGMA_V)


def test_mismatched_shapes_fail():
    delay_ps, delvto = samples(20)
    for args in ((delay_ps[:-1], delvto, SIGMA_V), (delay_ps, delvto, SIGMA_V[:-1]),
                 (delay_ps, delvto[:, 0], SIGMA_V), (delay_ps[:, None], delvto, SIGMA_V)):
        with pytest.raises(SigmaError, match="do not match"):
            sigma.estimate(*args)


# pooled spreads of the drawn delvto

NFET = {"name": "X0", "model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15, "mult": 1}


def draws_with_spread(spread_v, n=100, mean_v=0.0, seed=1):
    """n draws whose sample standard deviation (ddof 1) is exactly spread_v."""
    z = np.random.default_rng(seed).normal(size=n)
    return mean_v + spread_v * (z - z.mean()) / z.std(ddof=1)


@pytest.mark.parametrize("side", [1, -1])
def test_spread_just_within_and_just_past_share(side):
    model_sigma_v = 0.0322
    within = sigma.pooled_spreads([(NFET, model_sigma_v, draws_with_spread(model_sigma_v * (1 + side * 0.099)))])
    assert sigma.check_spreads(within)[0].ratio == pytest.approx(1 + side * 0.099, rel=1e-12)

    past = sigma.pooled_spreads([(NFET, model_sigma_v, draws_with_spread(model_sigma_v * (1 + side * 0.101)))])
    with pytest.raises(SigmaError, match="sky130_fd_pr__nfet_01v8"):
        sigma.check_spreads(past)
    assert SPREAD_SHARE == 0.10


def test_devices_pooled_about_their_own_means():
    other = dict(NFET, name="X2")
    spreads = sigma.pooled_spreads([(NFET, 0.0322, draws_with_spread(0.0322, seed=1)),
                                    (other, 0.0322, draws_with_spread(0.0322, mean_v=-0.0025, seed=2))])
    assert len(spreads) == 1 and spreads[0].devices == 2 and spreads[0].samples == 200
    assert spreads[0].ratio == pytest.approx(1.0, rel=1e-12)


def test_one_size_with_two_model_sigmas_fails():
    other = dict(NFET, name="X2")
    for first, second in ((0.0322, 0.0320), (0.0320, 0.0322)):
        with pytest.raises(SigmaError, match="model sigmas"):
            sigma.pooled_spreads([(NFET, first, draws_with_spread(0.0322)), (other, second, draws_with_spread(0.0322))])


def test_fewer_than_two_samples_or_none_fail():
    with pytest.raises(SigmaError, match="X0"):
        sigma.pooled_spreads([(NFET, 0.0322, [0.01])])
    with pytest.raises(SigmaError, match="X0"):
        sigma.pooled_spreads([(NFET, 0.0322, [0.01, float("nan")])])
    with pytest.raises(SigmaError):
        sigma.check_spreads([])

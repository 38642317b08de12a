import math

import numpy as np
import pytest
from scipy.special import erf, erfc

from pixelfront.scurve import electrons, fit_scurve, hit_fraction
from pixelfront.trim import threshold_electrons

# a threshold scan in volts, not centred on the transition
THRESHOLD = 0.9375
WIDTH = 1.2e-3
THRESHOLDS = np.linspace(0.930, 0.950, 41)

# a charge scan in electrons
CHARGE = 3121.0
SPREAD = 180.0
CHARGES = np.linspace(2200.0, 4500.0, 47)


def falling(x, mu, sigma):
    return 0.5 * erfc((x - mu) / (math.sqrt(2) * sigma))


def rising(x, mu, sigma):
    return 0.5 * (1 + erf((x - mu) / (math.sqrt(2) * sigma)))


SCANS = {
    "falling": (THRESHOLDS, THRESHOLD, WIDTH, falling),
    "rising": (CHARGES, CHARGE, SPREAD, rising),
}


def test_hit_fraction_of_each_edge():
    assert hit_fraction(THRESHOLD, THRESHOLD, WIDTH, "falling") == pytest.approx(0.5)
    assert hit_fraction(THRESHOLD + WIDTH, THRESHOLD, WIDTH, "falling") == pytest.approx(0.158655, abs=1e-6)
    assert hit_fraction(CHARGE + SPREAD, CHARGE, SPREAD, "rising") == pytest.approx(0.841345, abs=1e-6)
    assert hit_fraction(CHARGE - 2 * SPREAD, CHARGE, SPREAD, "rising") == pytest.approx(0.022750, abs=1e-6)


@pytest.mark.parametrize("edge", ["falling", "rising"])
def test_exact_fractions(edge):
    x, mu, sigma, curve = SCANS[edge]
    trials = np.full(x.size, 10**6)
    hits = np.round(curve(x, mu, sigma) * trials)
    fit = fit_scurve(x, hits, trials, edge=edge)
    assert fit.edge == edge
    assert fit.mu == pytest.approx(mu, abs=1e-3 * sigma)
    assert fit.sigma == pytest.approx(sigma, rel=1e-3)
    assert 0 < fit.mu_error < 1e-3 * sigma
    assert 0 < fit.sigma_error < 1e-3 * sigma
    assert fit.degrees_of_freedom == x.size - 2
    assert fit.chi_square < 3 * fit.degrees_of_freedom


@pytest.mark.parametrize("edge", ["falling", "rising"])
def test_seeded_binomial_draws(edge):
    x, mu, sigma, curve = SCANS[edge]
    trials = np.full(x.size, 100)
    hits = np.random.default_rng(31).binomial(trials, curve(x, mu, sigma))
    fit = fit_scurve(x, hits, trials, edge=edge)
    assert abs(fit.mu - mu) < 3 * fit.mu_error
    assert abs(fit.sigma - sigma) < 3 * fit.sigma_error
    assert fit.mu_error < 0.1 * sigma
    assert fit.sigma_error < 0.1 * sigma


@pytest.mark.parametrize("edge", ["falling", "rising"])
def test_errors_match_the_scatter_of_many_scans(edge):
    # over 200 seeded scans the deviations divided by the stated errors have a spread near 1 and
    # no offset; errors off by a factor of 2, or a width pulled low by the weights, fail here
    x, mu, sigma, curve = SCANS[edge]
    trials = np.full(x.size, 100)
    rng = np.random.default_rng(5)
    pulls = []
    for _ in range(200):
        fit = fit_scurve(x, rng.binomial(trials, curve(x, mu, sigma)), trials, edge=edge)
        pulls.append(((fit.mu - mu) / fit.mu_error, (fit.sigma - sigma) / fit.sigma_error))
    pulls = np.array(pulls)
    assert np.all(np.abs(pulls.mean(axis=0)) < 0.25)
    assert np.all((pulls.std(axis=0) > 0.8) & (pulls.std(axis=0) < 1.25))


@pytest.mark.parametrize("edge, other", [("falling", "rising"), ("rising", "falling")])
@pytest.mark.parametrize("seeded", [False, True])
def test_wrong_edge_fails(edge, other, seeded):
    x, mu, sigma, curve = SCANS[other]
    trials = np.full(x.size, 100)
    fraction = curve(x, mu, sigma)
    hits = np.random.default_rng(8).binomial(trials, fraction) if seeded else np.round(fraction * trials)
    with pytest.raises(ValueError, match=f"{edge} edge was asked for"):
        fit_scurve(x, hits, trials, edge=edge)


def test_unequal_trials_and_repeated_points():
    x = np.repeat(THRESHOLDS, 2)
    trials = np.tile([10**6, 4 * 10**5], THRESHOLDS.size)
    hits = np.round(falling(x, THRESHOLD, WIDTH) * trials)
    fit = fit_scurve(x, hits, trials, edge="falling")
    assert fit.mu == pytest.approx(THRESHOLD, abs=1e-3 * WIDTH)
    assert fit.sigma == pytest.approx(WIDTH, rel=1e-3)


def test_narrow_transition_with_few_points_between():
    # about two points of the scan inside the transition
    x = np.linspace(0.93, 0.95, 21)
    trials = np.full(x.size, 1000)
    hits = np.round(falling(x, 0.9403, 0.6e-3) * trials)
    fit = fit_scurve(x, hits, trials, edge="falling")
    assert fit.mu == pytest.approx(0.9403, abs=0.05e-3)
    assert fit.sigma == pytest.approx(0.6e-3, rel=0.1)


def test_electrons():
    assert electrons(0.075, 0.075) == pytest.approx(6241.509, rel=1e-6)
    assert electrons(0.0375, 0.075) == pytest.approx(3120.755, rel=1e-6)
    assert electrons(0.0375, 0.075) == pytest.approx(threshold_electrons(0.9375, 0.9, 0.075))
    assert electrons(WIDTH, 0.075) == pytest.approx(WIDTH / 0.075 * 6241.509, rel=1e-6)


@pytest.mark.parametrize("gain", [0.0, -0.075, math.nan, math.inf])
def test_electrons_with_bad_gain_fails(gain):
    with pytest.raises(ValueError, match="gain"):
        electrons(0.0375, gain)


# bad input
X = np.array([0.930, 0.934, 0.936, 0.938, 0.940, 0.944])
TRIALS = np.full(X.size, 100)
HITS = np.array([100, 90, 72, 35, 12, 0])


@pytest.mark.parametrize("values, hits, trials, message", [
    (None, HITS, TRIALS, "values is missing"),
    (X, None, TRIALS, "hits is missing"),
    (X, HITS, None, "trials is missing"),
    ([], [], [], "empty"),
    (X, HITS[:-1], TRIALS, "points"),
    (X, HITS, TRIALS[:-1], "points"),
    (np.where(X == X[2], np.nan, X), HITS, TRIALS, "values holds non-finite"),
    (X, np.where(HITS == HITS[1], np.inf, HITS), TRIALS, "hits holds non-finite"),
    (X, HITS, np.where(X == X[0], np.nan, TRIALS), "trials holds non-finite"),
    (X, HITS, np.where(X == X[0], 0, TRIALS), "trials must be positive whole numbers"),
    (X, HITS, np.where(X == X[0], -100, TRIALS), "trials must be positive whole numbers"),
    (X, HITS, np.where(X == X[0], 100.5, TRIALS), "trials must be positive whole numbers"),
    (X, np.where(X == X[0], 101, HITS), TRIALS, "hits must be whole numbers from 0"),
    (X, np.where(X == X[-1], -1, HITS), TRIALS, "hits must be whole numbers from 0"),
    (X, np.where(X == X[2], 72.5, HITS), TRIALS, "hits must be whole numbers from 0"),
    (X[2:4], HITS[2:4], TRIALS[2:4], "at least three points"),
])
def test_bad_scan_fails(values, hits, trials, message):
    with pytest.raises(ValueError, match=message):
        fit_scurve(values, hits, trials, edge="falling")


@pytest.mark.parametrize("hits", [
    [100, 100, 100, 0, 0, 0],
    [100, 100, 100, 100, 100, 100],
    [0, 0, 0, 0, 0, 0],
    [100, 95, 80, 60, 100, 100],
    [40, 30, 20, 10, 5, 0],
    [100, 100, 100, 50, 0, 0],
])
def test_transition_not_seen_from_both_sides_fails(hits):
    with pytest.raises(ValueError, match="both sides of the transition"):
        fit_scurve(X, hits, TRIALS, edge="falling")


def test_fit_that_does_not_converge_fails():
    with pytest.raises(ValueError, match="did not converge"):
        fit_scurve(X, HITS, TRIALS, edge="falling", max_evaluations=3)


@pytest.mark.parametrize("edge", ["up", "Falling", None])
def test_unknown_edge_fails(edge):
    with pytest.raises(ValueError, match="edge must be one of"):
        fit_scurve(X, HITS, TRIALS, edge=edge)


def test_edge_is_never_guessed():
    with pytest.raises(TypeError):
        fit_scurve(X, HITS, TRIALS)

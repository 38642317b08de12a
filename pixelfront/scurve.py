import math
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit
from scipy.special import erf, erfc

from pixelfront.arrays import finite_vector
from pixelfront.trim import ELECTRON

EDGES = ("falling", "rising")
MAX_ROUNDS = 20
SETTLED = 1e-6


@dataclass
class SCurve:
    """An error-function fit of hit fraction against the scanned value, in the scan's unit."""
    edge: str
    mu: float
    sigma: float
    mu_error: float
    sigma_error: float
    chi_square: float
    degrees_of_freedom: int


def hit_fraction(x, mu, sigma, edge):
    """0.5 erfc((x - mu) / (sqrt(2) sigma)) on a falling edge, 0.5 (1 + erf(...)) on a rising one."""
    z = (np.asarray(x, dtype=float) - mu) / (math.sqrt(2) * sigma)
    if edge == "falling":
        return 0.5 * erfc(z)
    if edge == "rising":
        return 0.5 * (1 + erf(z))
    raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")


def fit_scurve(values, hits, trials, *, edge, max_evaluations=2000):
    """Fit hits / trials against values with scipy's curve_fit, weighted by binomial errors.

    edge is "falling" for a threshold scan and "rising" for a charge scan. Each point's error
    is sqrt(p (1 - p) / trials), with p first the measured hit fraction and then, until the
    fit stands still, the fitted one, held at least half a hit away from 0 and 1. mu_error and sigma_error are one standard deviation from the covariance with
    these errors taken as absolute.

    The scan must hold a point with a fraction in (0, 0.5] and another in [0.5, 1), so that
    the transition is seen from both sides, and its fractions must go the way of the edge
    (their covariance with the values is negative on a falling edge, positive on a rising one).
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    values = finite_vector("values", values)
    hits = finite_vector("hits", hits)
    trials = finite_vector("trials", trials)
    if not len(values) == len(hits) == len(trials):
        raise ValueError(f"values, hits and trials have {len(values)}, {len(hits)} and {len(trials)} points")
    if np.any(trials != np.round(trials)) or np.any(trials < 1):
        raise ValueError("trials must be positive whole numbers")
    if np.any(hits != np.round(hits)) or np.any(hits < 0) or np.any(hits > trials):
        raise ValueError("hits must be whole numbers from 0 to the trials at each point")
    if len(values) < 3:
        raise ValueError(f"an s-curve needs at least three points, not {len(values)}")

    # transition seen from both sides
    fraction = hits / trials
    inside = (fraction > 0) & (fraction < 1)
    lower = inside & (fraction <= 0.5)
    upper = inside & (fraction >= 0.5)
    if inside.sum() < 2 or not lower.any() or not upper.any():
        raise ValueError("the scan does not hold points between 0 and 1 on both sides of the "
                         "transition, so it cannot be located")

    # direction
    trend = np.cov(values, fraction)[0, 1]
    if edge == "falling" and not trend < 0:
        raise ValueError("the hit fraction does not fall as the scanned value rises, yet a falling edge was asked for")
    if edge == "rising" and not trend > 0:
        raise ValueError("the hit fraction does not rise with the scanned value, yet a rising edge was asked for")

    # the fit runs on values shifted and scaled by a first guess, because volts near 1 with a
    # width of a millivolt and electrons in thousands would otherwise give the finite-difference
    # steps of the Jacobian very different sizes.
    centre = values[inside][np.argmin(np.abs(fraction[inside] - 0.5))]
    scale = np.ptp(values[inside]) / 2 or np.ptp(values) / len(values)
    x = (values - centre) / scale

    def model(x, mu, sigma):
        return hit_fraction(x, mu, sigma, edge)

    # errors taken from the measured fractions pull the width low, since points that fluctuate
    # towards 0 or 1 get more weight; so after the first fit they are taken from the fitted curve
    # and the fit is repeated until it stands still.
    floor = 0.5 / trials
    expected = fraction
    parameters = (0.0, 1.0)
    for attempt in range(MAX_ROUNDS):
        held = np.clip(expected, floor, 1 - floor)
        errors = np.sqrt(held * (1 - held) / trials)
        previous = parameters
        parameters, covariance = _curve_fit(model, x, fraction, parameters, errors, max_evaluations)
        expected = model(x, *parameters)
        if attempt and np.all(np.abs(np.subtract(parameters, previous)) < SETTLED * abs(parameters[1])):
            break
    else:
        raise ValueError(f"the s-curve fit did not settle within {MAX_ROUNDS} rounds of reweighting")
    mu, sigma = parameters

    deviations = np.sqrt(np.diag(covariance))
    if not (sigma > 0 and np.all(np.isfinite(deviations))):
        raise ValueError(f"the s-curve fit ended on a width of {sigma * scale} and errors of {deviations * scale}")
    chi_square = float(np.sum(((fraction - expected) / errors) ** 2))

    return SCurve(edge, float(centre + mu * scale), float(sigma * scale), float(deviations[0] * scale),
                  float(deviations[1] * scale), chi_square, len(values) - 2)


def _curve_fit(model, x, fraction, start, errors, max_evaluations):
    with warnings.catch_warnings():
        warnings.simplefilter("error", OptimizeWarning)
        try:
            return curve_fit(model, x, fraction, p0=start, sigma=errors, absolute_sigma=True,
                             maxfev=max_evaluations)
        except RuntimeError as error:
            raise ValueError(f"the s-curve fit did not converge: {error}") from error
        except OptimizeWarning as error:
            raise ValueError(f"the s-curve fit gave no covariance: {error}") from error


def electrons(volts, gain):
    """Charge in electrons that a voltage step at the shaper output stands for, at gain volts
    per femtocoulomb; a threshold is given as its height above the baseline."""
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"gain must be positive, not {gain}")
    return volts / gain * 1e-15 / ELECTRON



import math
from dataclasses import dataclass

import lmfit
import numpy as np

FIRST_ESAT_L_V = 1.0


class FitError(ValueError):
    """Points that Eq. 1 cannot be fitted to: too few, not finite, or not positive."""


def softplus(x):
    """ln(1 + e^x), without overflow for large x."""
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def eq1_shape(vdd, esat_l, vth, s):
    """Eq. 1 over K: VDD {1 + ln[1 + exp((VDD - Vth)/(Esat L))]} / {ln[1 + exp((VDD - Vth)/(2 S))]}^2."""
    return vdd * (1 + softplus((vdd - vth) / esat_l)) / softplus((vdd - vth) / (2 * s)) ** 2


def eq1_delay(vdd, k, esat_l, vth, s):
    """Eq. 1 (the bundled-data statistical timing paper, Section 3.1): the delay in K's time unit per volt."""
    return k * eq1_shape(vdd, esat_l, vth, s)


@dataclass(frozen=True)
class Fit:
    k: float                # ps/V
    esat_l: float           # V
    vth: float              # V
    s: float                # V per e-fold
    residuals: tuple        # (fit - measured) / measured at each fitted supply
    report: str             # lmfit's fit report


def check_points(supplies_v, delays_ps):
    if len(supplies_v) != len(delays_ps):
        raise FitError(f"{len(supplies_v)} supplies against {len(delays_ps)} delays")
    if len(supplies_v) < 3:
        raise FitError(f"{len(supplies_v)} points for two parameters; Eq. 1 is fitted over three supplies")
    for v, d in zip(supplies_v, delays_ps):
        if not (math.isfinite(v) and math.isfinite(d)):
            raise FitError(f"a point that is not a number: {v!r} V, {d!r} ps")
        if v <= 0 or d <= 0:
            raise FitError(f"a point that is not positive: {v!r} V, {d!r} ps")


def fit(supplies_v, delays_ps, vth, s):
    """K and Esat L of Eq. 1 by lmfit over the given supplies, Vth and S held; relative residuals.
    None where the fit does not converge."""
    check_points(supplies_v, delays_ps)
    volts, delays = np.asarray(supplies_v, float), np.asarray(delays_ps, float)

    def residual(params):
        k, esat_l = params["k"].value, params["esat_l"].value
        return np.array([eq1_delay(v, k, esat_l, vth, s) for v in volts]) / delays - 1

    params = lmfit.Parameters()
    first = int(np.argmax(volts))
    params.add("k", value=delays[first] / eq1_shape(volts[first], FIRST_ESAT_L_V, vth, s), min=0)
    params.add("esat_l", value=FIRST_ESAT_L_V, min=0)
    result = lmfit.minimize(residual, params, method="leastsq")
    k, esat_l = result.params["k"].value, result.params["esat_l"].value
    if not result.success or not (math.isfinite(k) and math.isfinite(esat_l)) or k <= 0 or esat_l <= 0:
        return None
    return Fit(k, esat_l, vth, s, tuple(float(r) for r in residual(result.params)), lmfit.fit_report(result))


def stage_sum(fits, vdd):
    """The arc's delay at vdd: the sum of its stages' Eq. 1, as Eq. 3 sums an NMOS and a PMOS term."""
    return sum(eq1_delay(vdd, f.k, f.esat_l, f.vth, f.s) for f in fits)


def relative_error(predicted, direct):
    if not (math.isfinite(predicted) and math.isfinite(direct)) or direct <= 0:
        raise FitError(f"no error of {predicted!r} against {direct!r}")
    return predicted / direct - 1


def worst(errors):
    """(key, error) of the largest |error| in {key: error}; ties go to the first key in sorted order."""
    if not errors:
        raise FitError("no errors to pick the worst of")
    key = max(sorted(errors), key=lambda name: abs(errors[name]))
    return key, errors[key]

from dataclasses import dataclass

import numpy as np

SPREAD_SHARE = 0.10     # pooled delvto spread against the model expression's sigma


class SigmaError(ValueError):
    """Samples from which no sigma is estimated: too few, not finite, or not matching their devices."""


@dataclass(frozen=True)
class Estimate:
    """One entry's sigma over the samples of one run, in the unit of the values."""
    sigma: float                 # the regression estimate
    plain_sigma: float           # the sample standard deviation (ddof 1)
    residual_share: float        # residual variance over sigma^2
    mean: float
    slopes: tuple                # b_j, value per volt of device j's delvto
    shares: tuple                # b_j^2 sigma_j^2 over sigma^2
    samples: int


def estimate(values, delvto_v, sigma_v):
    """The regression (control-variate) sigma of one entry.

    values: n samples of the entry; delvto_v: n x d drawn shifts (V), one column a device; sigma_v:
    the d devices' sigma from the model expression. The entry is fitted as a + sum b_j x_j by least
    squares; sigma^2 = sum b_j^2 sigma_j^2 plus the residual variance with n - d - 1 degrees of
    freedom. At least d + 2 samples are needed.
    """
    y = np.asarray(values, dtype=float)
    x = np.asarray(delvto_v, dtype=float)
    s = np.asarray(sigma_v, dtype=float)
    if y.ndim != 1 or x.ndim != 2 or s.ndim != 1 or x.shape != (len(y), len(s)):
        raise SigmaError(f"{len(y)} values, delvto {x.shape} and {s.shape} device sigmas do not match")
    n, d = x.shape
    if n < d + 2:
        raise SigmaError(f"{n} samples for {d} devices: the regression needs at least {d + 2}")
    if not (np.isfinite(y).all() and np.isfinite(x).all() and np.isfinite(s).all()):
        raise SigmaError("a value, a drawn delvto or a device sigma is not a finite number")
    if (s <= 0).any():
        raise SigmaError(f"a device sigma is not positive: {s.tolist()}")
    centred_x = x - x.mean(axis=0)
    centred_y = y - y.mean()
    slopes, _, rank, _ = np.linalg.lstsq(centred_x, centred_y, rcond=None)
    if rank < d:
        raise SigmaError(f"the drawn delvto of {d} devices has rank {rank}: the slopes are not determined")
    residual = centred_y - centred_x @ slopes
    residual_var = float(residual @ residual) / (n - d - 1)
    explained = slopes ** 2 * s ** 2
    variance = float(explained.sum()) + residual_var
    return Estimate(sigma=float(np.sqrt(variance)), plain_sigma=float(y.std(ddof=1)),
                    residual_share=residual_var / variance if variance > 0 else 0.0, mean=float(y.mean()),
                    slopes=tuple(float(b) for b in slopes),
                    shares=tuple(float(e / variance) if variance > 0 else 0.0 for e in explained), samples=n)


@dataclass(frozen=True)
class Spread:
    """The drawn delvto of one device kind and size, pooled over devices and samples."""
    model: str
    w_um: float
    l_um: float
    mult: int
    devices: int
    samples: int
    spread_v: float              # pooled standard deviation, each device about its own mean
    sigma_v: float               # the model expression's

    @property
    def ratio(self):
        return self.spread_v / self.sigma_v

    @property
    def within(self):
        return abs(self.ratio - 1) <= SPREAD_SHARE


def pooled_spreads(draws):
    """Spread of each device kind and size. draws: iterable of (device dict with model, w_um, l_um,
    mult; sigma_v; the device's n drawn delvto). A device is taken about its own mean, since the kit
    adds a fixed shift to some of them."""
    groups = {}
    for device, sigma_v, values in draws:
        v = np.asarray(values, dtype=float)
        if v.ndim != 1 or len(v) < 2 or not np.isfinite(v).all():
            raise SigmaError(f"{device.get('name', device)}: drawn delvto are not two or more finite numbers")
        size = (device["model"], float(device["w_um"]), float(device["l_um"]), int(device["mult"]))
        entry = groups.setdefault(size, {"sigma_v": sigma_v, "squares": 0.0, "dof": 0, "devices": 0, "samples": 0})
        if not np.isclose(entry["sigma_v"], sigma_v, rtol=1e-9, atol=0):
            raise SigmaError(f"{size}: two devices of one kind and size have model sigmas "
                             f"{entry['sigma_v']} and {sigma_v}")
        entry["squares"] += float(((v - v.mean()) ** 2).sum())
        entry["dof"] += len(v) - 1
        entry["devices"] += 1
        entry["samples"] += len(v)
    return [Spread(model, w, l, mult, e["devices"], e["samples"], float(np.sqrt(e["squares"] / e["dof"])),
                   float(e["sigma_v"]))
            for (model, w, l, mult), e in sorted(groups.items())]


def check_spreads(spreads):
    """Every pooled spread within SPREAD_SHARE of its model sigma, else SigmaError naming each miss."""
    if not spreads:
        raise SigmaError("no drawn delvto to check")
    misses = [s for s in spreads if not s.within]
    if misses:
        raise SigmaError("drawn delvto spread outside {:.0%} of the model expression: ".format(SPREAD_SHARE) + "; ".join(
            f"{s.model} w={s.w_um:g} l={s.l_um:g} mult={s.mult}: {s.spread_v * 1e3:.3f} mV against "
            f"{s.sigma_v * 1e3:.3f} mV ({s.ratio:.3f})" for s in misses))
    return spreads

# Surrogate fit

import functools
import math
import warnings

import numpy as np
from scipy.linalg import cho_solve
from scipy.stats import qmc
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
from threadpoolctl import ThreadpoolController

SHIFT_MAX_MV = 100.0
INERT_PS = 0.3
# Two restarts are enough for a handful of length scales and keep a fit well under a second.
RESTARTS = 2
# Candidates this close to a training point in the unit cube count as the same point.
SAME_POINT = 1e-12
# The linear algebra libraries that numpy, scipy and scikit-learn loaded, read once at import.
THREADS = ThreadpoolController()


def one_thread(function):
    """function with its linear algebra held to one thread. Sums split over threads round in
    another order, and a rough arc's hyperparameters can then land on another optimum, so a fit
    must not hang on the host's core count. The cores belong to the ngspice workers as well."""
    @functools.wraps(function)
    def held(*args, **options):
        with THREADS.limit(limits=1):
            return function(*args, **options)
    return held


class SurrogateError(Exception):
    pass


def _finite(value, what):
    """value as a float, or SurrogateError where it is missing or not finite."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SurrogateError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise SurrogateError(f"{what} is not finite: {value!r}")
    return number


class Domain:
    """Inputs of one arc and state: the slews of its table followed by the kept group shifts. Slews
    are taken linearly, because the move grows with the slew and logarithms crowd the slow end."""

    def __init__(self, index, groups):
        if len(index) not in (1, 2):
            raise SurrogateError(f"a slew index has one or two axes, not {len(index)}")
        self.axes = []
        for position, axis in enumerate(index):
            values = [_finite(value, f"slew axis {position}") for value in axis]
            if len(values) < 2 or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
                raise SurrogateError(f"slew axis {position} must rise from a positive value: {values}")
            self.axes.append((values[0], values[-1]))
        self.groups = list(groups)
        if len(set(self.groups)) != len(self.groups):
            raise SurrogateError(f"group names repeat: {self.groups}")

    @property
    def dimensions(self):
        return len(self.axes) + len(self.groups)

    def _check_length(self, point, form):
        if len(point) != self.dimensions:
            raise SurrogateError(f"{form} input has {len(point)} values, the domain has {self.dimensions}")

    def unit(self, raw):
        """Unit-cube coordinates of a raw input (slews in ns, shifts in mV)."""
        self._check_length(raw, "raw")
        unit = []
        for position, value in enumerate(raw):
            value = _finite(value, f"raw input {position}")
            if position < len(self.axes):
                low, high = self.axes[position]
                if not low <= value <= high:
                    raise SurrogateError(f"slew {value} ns is off its axis {low} to {high} ns")
                unit.append((value - low) / (high - low))
            else:
                if not 0.0 <= value <= SHIFT_MAX_MV:
                    raise SurrogateError(f"shift {value} mV is outside 0 to {SHIFT_MAX_MV:g} mV")
                unit.append(value / SHIFT_MAX_MV)
        return tuple(unit)

    def raw(self, unit):
        """Raw input of unit-cube coordinates."""
        self._check_length(unit, "unit")
        raw = []
        for position, value in enumerate(unit):
            value = _finite(value, f"unit input {position}")
            if not 0.0 <= value <= 1.0:
                raise SurrogateError(f"unit input {position} is {value}, outside 0 to 1")
            if position < len(self.axes):
                low, high = self.axes[position]
                raw.append(min(max(low + value * (high - low), low), high))
            else:
                raw.append(value * SHIFT_MAX_MV)
        return tuple(raw)


def sobol_points(domain, count, seed, skip=0):
    """Raw points count long from a scrambled Sobol stream, after the first skip of that stream."""
    if count < 1 or skip < 0:
        raise SurrogateError(f"cannot draw {count} Sobol points after {skip}")

    # draw a whole power of two
    power = max(0, math.ceil(math.log2(skip + count)))
    engine = qmc.Sobol(d=domain.dimensions, scramble=True, seed=seed)
    units = engine.random_base2(power)[skip:skip + count]

    return [domain.raw(unit) for unit in units]


def _units(domain, raws):
    units = np.array([domain.unit(raw) for raw in raws], dtype=float)
    return units.reshape(len(raws), domain.dimensions)


class Fit:
    """Gaussian-process fit of one arc and state, in ps over the unit cube."""

    @one_thread
    def __init__(self, domain, raws, values_ps):
        self.domain = domain
        self.units = _units(domain, raws)
        self.raws = [tuple(float(value) for value in raw) for raw in raws]
        self.values = np.array([_finite(value, "training value") for value in values_ps], dtype=float)
        if len(self.values) != len(self.raws):
            raise SurrogateError(f"{len(self.raws)} inputs but {len(self.values)} values")
        if len(self.raws) < domain.dimensions + 2:
            raise SurrogateError(f"{len(self.raws)} points cannot fit {domain.dimensions} inputs, "
                                 f"at least {domain.dimensions + 2} are needed")

        # fit the hyperparameters
        kernel = (ConstantKernel(1.0) * RBF(length_scale=np.ones(domain.dimensions), length_scale_bounds=(1e-2, 1e2))
                  + WhiteKernel(noise_level=1e-4, noise_level_bounds=(1e-8, 1e-1)))
        self.model = GaussianProcessRegressor(kernel=kernel, normalize_y=True, n_restarts_optimizer=RESTARTS,
                                              random_state=0)
        # A smooth arc drives the noise to its floor and an idle input to the longest length scale.
        # Keep those warnings with the fit, so that a report can show them, rather than print them.
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always", ConvergenceWarning)
            self.model.fit(self.units, self.values)
        self.warnings = [str(warning.message) for warning in caught
                         if issubclass(warning.category, ConvergenceWarning)]
        for warning in caught:
            if not issubclass(warning.category, ConvergenceWarning):
                warnings.warn_explicit(warning.message, warning.category, warning.filename, warning.lineno)

    @classmethod
    @one_thread
    def held(cls, domain, raws, values_ps, theta):
        """A fit whose kernel is given by its log hyperparameters, as a saved fit holds them, and
        not optimised again, so that it predicts exactly as the fit that was saved."""
        fit = cls.__new__(cls)
        fit.domain = domain
        fit.units = _units(domain, raws)
        fit.raws = [tuple(float(value) for value in raw) for raw in raws]
        fit.values = np.array([_finite(value, "training value") for value in values_ps], dtype=float)
        if len(fit.values) != len(fit.raws) or len(fit.raws) < 2:
            raise SurrogateError(f"{len(fit.raws)} inputs and {len(fit.values)} values cannot make a fit")
        kernel = (ConstantKernel(1.0) * RBF(length_scale=np.ones(domain.dimensions), length_scale_bounds=(1e-2, 1e2))
                  + WhiteKernel(noise_level=1e-4, noise_level_bounds=(1e-8, 1e-1)))
        theta = np.array([_finite(value, "kernel hyperparameter") for value in theta], dtype=float)
        if theta.shape != kernel.theta.shape:
            raise SurrogateError(f"{len(theta)} kernel hyperparameters for a kernel of {len(kernel.theta)}")
        fit.model = GaussianProcessRegressor(kernel=kernel.clone_with_theta(theta), optimizer=None, normalize_y=True)
        fit.model.fit(fit.units, fit.values)
        fit.warnings = []
        return fit

    @property
    def kernel(self):
        """Fitted kernel."""
        return self.model.kernel_

    @property
    def theta(self):
        """Log hyperparameters of the fitted kernel."""
        return [float(value) for value in self.model.kernel_.theta]

    @one_thread
    def predict(self, raws):
        """Mean and standard deviation in ps at each raw input."""
        mean, deviation = self.model.predict(_units(self.domain, raws), return_std=True)
        return np.asarray(mean, dtype=float), np.asarray(deviation, dtype=float)

    @one_thread
    def loo_errors(self):
        """Leave-one-out error in ps (value less prediction) of every training point, with the fit held."""
        # The mean removed by normalize_y stays that of the whole set, and its scale cancels.
        inverse = cho_solve((self.model.L_, True), np.eye(len(self.values)))
        weights = inverse @ (self.values - np.mean(self.values))
        return weights / np.diag(inverse)

    def loo_worst(self):
        """Largest absolute leave-one-out error in ps."""
        return float(np.max(np.abs(self.loo_errors())))


@one_thread
def next_batch(fit, candidates, size=8):
    """Raw candidates of largest predictive deviation, each choice conditioning the next."""
    if size < 1:
        raise SurrogateError(f"a batch needs at least one point, not {size}")
    units = _units(fit.domain, candidates)
    raws = [tuple(float(value) for value in raw) for raw in candidates]

    # drop trained and repeated candidates
    def is_new(unit, known):
        return not np.any(np.all(np.abs(known - unit) <= SAME_POINT, axis=1))

    fresh = []
    for position in range(len(raws)):
        if is_new(units[position], fit.units) and is_new(units[position], units[fresh]):
            fresh.append(position)
    if len(fresh) <= size:
        return [raws[position] for position in fresh]

    # pick greedily with the kernel held
    known, values = fit.units.copy(), fit.values.copy()
    chosen = []
    for _ in range(size):
        model = GaussianProcessRegressor(kernel=fit.kernel, optimizer=None, normalize_y=True)
        model.fit(known, values)
        open_positions = [position for position in fresh if position not in chosen]
        mean, deviation = model.predict(units[open_positions], return_std=True)

        # break ties on the raw input, so that candidate order never matters
        best = min(range(len(open_positions)), key=lambda k: (-deviation[k], raws[open_positions[k]]))
        position = open_positions[best]
        chosen.append(position)
        known = np.vstack([known, units[position]])
        values = np.append(values, mean[best])

    return [raws[position] for position in chosen]


def budget(dimensions):
    """Most points of one arc and state. The probes of sg13g2_dfrbp_1 recovery needed about 200."""
    return 16 * dimensions + 32


def finished(loo_worst_ps, bound_ps, points, dimensions):
    """True once the leave-one-out error is under a third of the bound or the point budget is spent.
    This only ends the sampling, and the unseen-point and grid checks decide what is written."""
    loo_worst_ps = _finite(loo_worst_ps, "worst leave-one-out error")
    bound_ps = _finite(bound_ps, "error bound")
    if bound_ps <= 0 or loo_worst_ps < 0:
        raise SurrogateError(f"error bound {bound_ps} ps and worst error {loo_worst_ps} ps must be positive")
    return loo_worst_ps < bound_ps / 3 or points >= budget(dimensions)


def screen(effects, combined):
    """Kept and inert groups from their own effects in ps and a combined(names) move in ps."""
    checked = {}
    for name, effect in effects.items():
        checked[name] = _finite(effect, f"effect of group {name}")
        if checked[name] < 0:
            raise SurrogateError(f"effect of group {name} is negative: {effect}")

    # rank from strongest to weakest
    ranked = sorted(checked, key=lambda name: (-checked[name], name))

    # shed the strongest weak group until the rest move the arc no more than the limit
    inert = [name for name in ranked if checked[name] <= INERT_PS]
    while inert:
        move = _finite(combined(tuple(inert)), f"combined move of {inert}")
        if move <= INERT_PS:
            break
        inert.pop(0)

    kept = [name for name in ranked if name not in inert]
    return kept, inert

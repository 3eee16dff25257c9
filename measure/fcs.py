import math
import re

import numpy as np

from .figures import MeasureError, paired

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# follower against output device, 4 units against 15
DRAWN_RATIO = 4 / 15

# drain current of a quad unit of the generated slice: xmpf0 is the first pmos
# follower, xmno0 the first nmos output device
QUAD_UNIT = re.compile(r"\.xm([pn])([fo])\d+\.[^.]*\[id\]", re.IGNORECASE)

START_K = 0.27
START_N_N = 1.3
START_N_P = 1.5

# An end of the sweep counts as a plateau when its slope is under a quarter
# of the slope at x = 0. At 70 C a side with n = 2.1 keeps 17 % of the
# centre's slope 0.3 V out, and channel-length modulation adds a few percent.
# A sweep of +-20 mV keeps over 90 %.
PLATEAU_SLOPE = 0.25
END_FRACTION = 0.05
CENTRE_FRACTION = 0.2
GM_WINDOW = 10e-3
MAX_RESIDUAL = 0.01
MAX_ITERATIONS = 200
STEP_TOLERANCE = 1e-10

# k above 1 would put a side's step on the other side of x = 0, where the fit
# can trade the two sides for each other.
LOWER = np.array([-np.inf, -np.inf, math.log(1e-3), math.log(1e-3), math.log(0.8), math.log(0.8)])
UPPER = np.array([np.inf, np.inf, 0.0, 0.0, math.log(4.0), math.log(4.0)])


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fcs_current(x, ibp, ibn, kp, kn, np_, nn, temp_c):
    """Current sourced into OUT at VA - VB = x."""
    ut = thermal_voltage(temp_c)
    x = np.asarray(x, dtype=float)
    return ibp / (1 + kp * np.exp(-x / (np_ * ut))) - ibn / (1 + kn * np.exp(x / (nn * ut)))


def fcs_gm(ibp, ibn, kp, kn, np_, nn, temp_c):
    """Transconductance at x = 0."""
    ut = thermal_voltage(temp_c)
    return ibp * kp / (1 + kp) ** 2 / (np_ * ut) + ibn * kn / (1 + kn) ** 2 / (nn * ut)


def _sweep(x, iout):
    x, iout = paired(x, iout, "sweep and current", 20, "sweep")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("sweep is not increasing")
    if not x[0] < 0 < x[-1]:
        raise MeasureError(f"sweep {x[0]:g} to {x[-1]:g} V does not cross x = 0")
    return x, iout


def _line(x, y):
    """Slope of a straight-line fit and its standard error."""
    dx = x - x.mean()
    spread = dx @ dx
    slope = (dx @ (y - y.mean())) / spread
    residual = y - y.mean() - slope * dx
    return slope, math.sqrt((residual @ residual) / (x.size - 2) / spread)


def _slope_at_zero(x, iout, points):
    """Slope at x = 0 of a cubic through the points nearest to it."""
    nearest = np.sort(np.argsort(np.abs(x))[:points])
    half_width = np.max(np.abs(x[nearest]))
    coefficients = np.polyfit(x[nearest] / half_width, iout[nearest], 3)
    return coefficients[-2] / half_width


def _ends(x):
    count = max(4, int(round(END_FRACTION * x.size)))
    return ("low", slice(None, count)), ("high", slice(-count, None))


def _check_plateaus(x, iout):
    centre = np.count_nonzero(np.abs(x) <= CENTRE_FRACTION * (x[-1] - x[0]) / 2)
    slope = _slope_at_zero(x, iout, max(centre, 7))
    if not slope > 0:
        raise MeasureError(f"slope at x = 0 is {slope:g} S, not positive")

    # Each end slope is allowed two standard errors, so that noise alone does
    # not fail this check. Noisy data fails the residual check instead.
    for end, part in _ends(x):
        end_slope, error = _line(x[part], iout[part])
        if abs(end_slope) - 2 * error > PLATEAU_SLOPE * slope:
            raise MeasureError(
                f"sweep {x[0]:g} to {x[-1]:g} V does not reach the {end} plateau, "
                f"end slope is {100 * abs(end_slope) / slope:.0f} % of the centre's"
            )


def _model(params, x, ut):
    """Model current and its Jacobian in the fit parameters.

    The parameters are IBp and IBn over the plateau span, then ln kp, ln kn,
    ln nP and ln nN, which keeps k and n positive.
    """
    ibp, ibn, log_kp, log_kn, log_np, log_nn = params
    up = x / (math.exp(log_np) * ut)
    un = x / (math.exp(log_nn) * ut)
    ep = np.exp(log_kp - up)
    en = np.exp(log_kn + un)
    fp = 1 / (1 + ep)
    fn = 1 / (1 + en)
    model = ibp * fp - ibn * fn
    jacobian = np.stack([
        fp,
        -fn,
        -ibp * fp ** 2 * ep,
        ibn * fn ** 2 * en,
        -ibp * fp ** 2 * ep * up,
        -ibn * fn ** 2 * en * un,
    ], axis=1)
    return model, jacobian


def _levenberg_marquardt(params, x, target, ut):
    damping = 1e-3
    model, jacobian = _model(params, x, ut)
    residual = target - model
    cost = residual @ residual
    for _ in range(MAX_ITERATIONS):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial = np.clip(params + step, LOWER, UPPER)
        trial_model, trial_jacobian = _model(trial, x, ut)
        trial_residual = target - trial_model
        trial_cost = trial_residual @ trial_residual
        if np.isfinite(trial_cost) and trial_cost <= cost:
            change = trial - params
            params, jacobian, residual, cost = trial, trial_jacobian, trial_residual, trial_cost
            damping = max(damping / 10, 1e-12)
            if np.max(np.abs(change)) < STEP_TOLERANCE:
                return params, residual
        else:
            damping *= 10
            if damping > 1e12:
                break
    raise MeasureError(f"FCS fit did not converge in {MAX_ITERATIONS} iterations")


def fcs_fit(x, iout, temp_c):
    """Fit the weak-inversion FCS law to a DC sweep of x = VA - VB against Iout.

    Returns ibp and ibn (A), kp, kn, np and nn, gm_fit (the fitted gm at x = 0,
    S), gm (the slope of the data at x = 0, S) and rms, the rms residual over
    IBp + IBn.
    """
    x, iout = _sweep(x, iout)
    if not temp_c > -273.15:
        raise MeasureError(f"temperature {temp_c!r} C is below absolute zero")
    ut = thermal_voltage(temp_c)

    _check_plateaus(x, iout)

    (_, low), (_, high) = _ends(x)
    ibp_start = float(np.mean(iout[high]))
    ibn_start = -float(np.mean(iout[low]))
    if not (ibp_start > 0 and ibn_start > 0):
        raise MeasureError(f"plateaus {-ibn_start:g} and {ibp_start:g} A do not straddle zero")
    scale = ibp_start + ibn_start
    start = np.array([ibp_start / scale, ibn_start / scale, math.log(START_K), math.log(START_K),
                      math.log(START_N_P), math.log(START_N_N)])
    params, residual = _levenberg_marquardt(start, x, iout / scale, ut)

    ibp, ibn = params[0] * scale, params[1] * scale
    kp, kn, np_, nn = np.exp(params[2:])
    rms = float(np.sqrt(np.mean(residual ** 2)) * scale / (ibp + ibn))
    if rms > MAX_RESIDUAL:
        raise MeasureError(f"FCS fit residual is {100 * rms:.2f} % rms of IBp + IBn, above {100 * MAX_RESIDUAL:g} %")

    gm = _slope_at_zero(x, iout, max(np.count_nonzero(np.abs(x) <= GM_WINDOW), 5))
    return {
        "ibp": float(ibp),
        "ibn": float(ibn),
        "kp": float(kp),
        "kn": float(kn),
        "np": float(np_),
        "nn": float(nn),
        "gm_fit": float(fcs_gm(ibp, ibn, kp, kn, np_, nn, temp_c)),
        "gm": float(gm),
        "rms": rms,
    }


def quad_currents(vectors):
    """Follower and output drain currents of each side, each summed over its units.

    vectors maps saved vector names to arrays of one operating point; names
    that are not quad unit drain currents are ignored. Returns
    {"p": (followers, outputs), "n": (followers, outputs)} in A.
    """
    sums = {}
    for name, values in vectors.items():
        match = QUAD_UNIT.search(name)
        if match is None:
            continue
        if len(values) != 1:
            raise MeasureError(f"{name} holds {len(values)} points, an operating point holds one")
        side, role = (group.lower() for group in match.groups())
        sums.setdefault((side, role), []).append(float(np.real(values[0])))

    currents = {}
    for side in ("p", "n"):
        pair = []
        for role, word in (("f", "follower"), ("o", "output")):
            if (side, role) not in sums:
                raise MeasureError(f"no {side}mos {word} unit currents among the saved vectors")
            total = abs(math.fsum(sums[side, role]))
            if not total > 0:
                raise MeasureError(f"{side}mos {word} units carry no current")
            pair.append(total)
        currents[side] = tuple(pair)
    return currents


def ratio_errors(currents, drawn=DRAWN_RATIO):
    """Relative error of each side's follower to output current ratio against the drawn ratio."""
    return {side: followers / outputs / drawn - 1 for side, (followers, outputs) in currents.items()}


def floating_capacitance(freq, current, drive):
    """Capacitance in F from the current into an AC-grounded node driven through it.

    One frequency point: the imaginary part of current over drive, over omega.
    """
    freq, current, drive = (np.atleast_1d(np.asarray(vector)) for vector in (freq, current, drive))
    if not freq.size == current.size == drive.size == 1:
        raise MeasureError(f"floating capacitance needs one AC point, got {freq.size}")
    if not np.iscomplexobj(current):
        raise MeasureError("current of the AC point is not complex")
    frequency = float(np.real(freq[0]))
    if not frequency > 0:
        raise MeasureError(f"AC point at {frequency:g} Hz")
    if drive[0] == 0:
        raise MeasureError("drive of the AC point is zero")
    return float(np.imag(current[0] / drive[0]) / (2 * math.pi * frequency))

"""Variable-step BDF2 (Gear) integrator for M dy/dt = f(t, y), with Newton on an analytic Jacobian."""

import numpy as np


class SolverError(RuntimeError):
    pass


# Step control
GROWTH_LIMIT = 2.0
SHRINK_LIMIT = 0.2
SAFETY = 0.9
NEWTON_LIMIT = 10
NEWTON_SHRINK = 0.25

# Local error of BDF2 over the difference between corrector and quadratic predictor, 2/9 over 11/9
ERROR_SHARE = 2.0 / 11.0

# Newton stops when every update is below this share of its state's tolerance
NEWTON_SHARE = 0.02


def integrate(system, y0, start, end, tolerance, max_step, first_step, step_limit,
              breakpoints=(), min_step=1e-15):
    """Integrate from start to end and return the accepted times and states.

    system.mass is the constant mass matrix, system.evaluate(t, y) returns f and its
    Jacobian. Every breakpoint inside (start, end] is stepped onto exactly, so that an
    input's corners and the sample instants are never stepped over. tolerance is the
    local error allowed in each state, in that state's unit. step_limit bounds the
    number of steps tried, accepted or not.
    """
    mass = np.asarray(system.mass, dtype=float)
    tolerance = np.asarray(tolerance, dtype=float)
    stops = sorted({float(b) for b in breakpoints if start < b < end} | {float(end)})

    times = [float(start)]
    states = [np.array(y0, dtype=float)]
    t = float(start)
    h = float(first_step)
    tried = 0
    stop = 0

    while t < end:
        if tried >= step_limit:
            raise SolverError(f"step limit of {step_limit} reached at t = {t:.6e} s")
        tried += 1

        # land on the next breakpoint without leaving a sliver before it
        h = min(h, max_step)
        target = stops[stop]
        if t + h >= target - 1e-3 * h:
            h = target - t
        elif t + 2 * h > target:
            h = (target - t) / 2
        if h < min_step:
            raise SolverError(f"step {h:.3e} s below the least step at t = {t:.6e} s")

        y = states[-1]
        if len(states) < 2:
            # backward Euler to start the history
            a0 = 1.0 / h
            history = -y / h
            guess = y.copy()
            controlled = False
        else:
            h1 = t - times[-2]
            a0 = (2 * h + h1) / (h * (h + h1))
            a1 = -(h + h1) / (h * h1)
            a2 = h / (h1 * (h + h1))
            history = a1 * y + a2 * states[-2]
            if len(states) >= 3:
                guess = _extrapolate(times[-3:], states[-3:], t + h)
                controlled = True
            else:
                guess = y + (y - states[-2]) * (h / h1)
                controlled = False

        solved = _newton(system, mass, t + h, guess, a0, history, tolerance)
        if solved is None:
            h *= NEWTON_SHRINK
            continue

        if controlled:
            ratio = float(np.max(np.abs(solved - guess) * ERROR_SHARE / tolerance))
            factor = SAFETY * ratio ** (-1.0 / 3.0) if ratio > 0 else GROWTH_LIMIT
            if ratio > 1.0:
                h *= max(SHRINK_LIMIT, factor)
                continue
            next_h = h * min(GROWTH_LIMIT, max(SHRINK_LIMIT, factor))
        else:
            next_h = h

        t = t + h
        if t >= target - 1e-3 * h:
            t = target
            stop += 1
        times.append(t)
        states.append(solved)
        h = next_h

    return np.array(times), np.array(states)


def _extrapolate(times, states, t):
    """Quadratic through three past points, evaluated at t."""
    (t0, t1, t2), (y0, y1, y2) = times, states
    l0 = (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2))
    l1 = (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2))
    l2 = (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1))
    return l0 * y0 + l1 * y1 + l2 * y2


def _newton(system, mass, t, y, a0, history, tolerance):
    y = y.copy()
    for _ in range(NEWTON_LIMIT):
        f, jacobian = system.evaluate(t, y)
        residual = mass @ (a0 * y + history) - f
        try:
            update = np.linalg.solve(a0 * mass - jacobian, -residual)
        except np.linalg.LinAlgError:
            return None
        y += update
        if not np.all(np.isfinite(y)):
            return None
        if np.max(np.abs(update) / tolerance) < NEWTON_SHARE:
            return y
    return None

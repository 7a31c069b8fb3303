import math

import numpy as np

LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)
TAIL_START = -30.0          # below this the Gaussian tail comes from its asymptotic series
TINY_LOG = -30.0            # below this log(1 - (1 - p)^n) is taken as log(n p)
SCAN_POINTS = 1025
ZOOM_STEPS = 8
WINDOW_NATS = 70.0          # the integrand is dropped where it is this far below its peak

erfc = np.vectorize(math.erfc, otypes=[float])


# GAUSSIAN TAILS

def log_normal_cdf(x):
    """The natural log of the standard normal CDF, finite far below the double range."""
    x = np.asarray(x, dtype=float)
    result = np.empty(x.shape)
    upper = x > 5
    middle = (x >= TAIL_START) & ~upper
    lower = x < TAIL_START
    result[upper] = np.log1p(-0.5 * erfc(x[upper] / math.sqrt(2)))
    result[middle] = np.log(0.5 * erfc(-x[middle] / math.sqrt(2)))

    # Asymptotic series of the Mills ratio, 1 - 1/x^2 + 3/x^4 - ..., good to 1e-15 at -30
    tail = x[lower]
    inverse = 1 / tail**2
    series = np.ones(tail.shape)
    term = np.ones(tail.shape)
    for k in range(1, 8):
        term = -term * (2 * k - 1) * inverse
        series += term
    result[lower] = -tail**2 / 2 - np.log(-tail) - LOG_ROOT_TWO_PI + np.log(series)
    return result[()] if result.ndim == 0 else result


def log_any(log_probability, count):
    """log(1 - (1 - p)^count): at least one of count independent events of probability p."""
    log_probability = np.asarray(log_probability, dtype=float)
    if np.any(log_probability > 0):
        raise ValueError("a log probability must not be positive")
    probability = np.exp(log_probability)
    with np.errstate(divide="ignore", invalid="ignore"):
        direct = np.log(-np.expm1(count * np.log1p(-probability)))
        tiny = np.log(count) + log_probability + np.log1p(-(count - 1) * probability / 2)
    result = np.where(log_probability < TINY_LOG, tiny, direct)
    return result[()] if result.ndim == 0 else result


def log_weakest_below(level, mean, sigma, cells):
    """Log probability that at least one of cells Gaussian differentials falls below level, (4) and (5)."""
    return log_any(log_normal_cdf((np.asarray(level, dtype=float) - mean) / sigma), cells)


def log_offset_density(level, mean, sigma):
    return -((np.asarray(level, dtype=float) - mean) / sigma) ** 2 / 2 - math.log(sigma) - LOG_ROOT_TWO_PI


# INTEGRATION

def log_integral(log_integrand, low, high, points):
    """Log of the integral from low to high of exp(log_integrand), for a log-concave integrand.

    A coarse scan finds the peak, and the window is narrowed to where the integrand stays
    within WINDOW_NATS of it until it no longer shrinks, so a narrow peak in a wide range is
    resolved. The trapezoid rule on points samples then runs in log space.
    """
    if points < 16:
        raise ValueError("the integral needs at least 16 points")
    if not high > low:
        raise ValueError(f"empty integration range {low} to {high}")
    for _ in range(ZOOM_STEPS):
        grid = np.linspace(low, high, SCAN_POINTS)
        values = log_integrand(grid)
        peak = int(np.argmax(values))
        inside = np.nonzero(values >= values[peak] - WINDOW_NATS)[0]
        first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, grid.size - 1)
        low, high = grid[first], grid[last]
        if last - first > grid.size / 2:
            break
    grid = np.linspace(low, high, points)
    values = log_integrand(grid)
    if not np.all(np.isfinite(values)):
        raise ValueError("the failure integrand is not finite on its window")
    weights = np.full(points, 1.0)
    weights[[0, -1]] = 0.5
    peak = values.max()
    return float(peak + math.log(grid[1] - grid[0]) + math.log(np.sum(weights * np.exp(values - peak))))


# FAILURE PER COLUMN AND PER WORD
# Patel, Wright and Sachdev, Sense Amplifier Offset Characterisation and Test Implications for
# Low-Voltage SRAMs in 65 nm, section III, equations (2) to (6). The sense amplifier reads 1
# when V(BL) - V(BLB) exceeds its offset, so a positive offset works against a read of 1.

def log_data_failure(offset_mean, offset_sigma, differential_mean, differential_sigma, cells, supply,
                     paper_limits=False, points=801):
    """Log probability that the weakest of cells reads of 1 falls below the offset, equation (6).

    Voltages in V. The offset's density (2) is taken about offset_mean rather than zero. With
    paper_limits the offset runs from 0 to supply as in (6), else from -supply to supply, which
    also counts a cell whose differential is itself of the wrong sign.
    """
    check_inputs(offset_sigma, differential_sigma, cells, supply)
    low = 0.0 if paper_limits else -supply

    def integrand(level):
        return (log_offset_density(level, offset_mean, offset_sigma)
                + log_weakest_below(level, differential_mean, differential_sigma, cells))
    return log_integral(integrand, low, supply, points)


def log_column_failure(offset_mean, offset_sigma, one_mean, one_sigma, cells, supply, zero_mean=None,
                       zero_sigma=None, paper_limits=False, points=801):
    """Log probability that a column reads one of the two data values wrongly.

    one_mean and one_sigma (V) describe V(BL) - V(BLB) of a read of 1, zero_mean and zero_sigma
    that of a read of 0 (negative mean), mirrored from the read of 1 when not given. A read of 0
    fails when the strongest of cells differentials rises above the offset. With paper_limits
    each data value integrates over its own sign of offset and the two add, which is twice (6)
    for a zero mean offset. Else both run over -supply to supply and their overlap is taken off.
    """
    if zero_mean is None:
        zero_mean = -one_mean
    if zero_sigma is None:
        zero_sigma = one_sigma
    log_one = log_data_failure(offset_mean, offset_sigma, one_mean, one_sigma, cells, supply, paper_limits, points)
    log_zero = log_data_failure(-offset_mean, offset_sigma, -zero_mean, zero_sigma, cells, supply, paper_limits,
                                points)
    log_sum = float(np.logaddexp(log_one, log_zero))
    if paper_limits:
        return log_sum

    def both(level):
        return (log_offset_density(level, offset_mean, offset_sigma)
                + log_weakest_below(level, one_mean, one_sigma, cells)
                + log_weakest_below(-level, -zero_mean, zero_sigma, cells))
    log_overlap = log_integral(both, -supply, supply, points)
    return log_sum + math.log1p(-math.exp(min(log_overlap - log_sum, 0.0)))


def log_word_failure(log_column, columns=16):
    """Log probability that a word read of columns columns, each on its own bitline pair, fails."""
    if int(columns) != columns or columns < 1:
        raise ValueError(f"columns must be a whole number of at least 1, not {columns!r}")
    return float(log_any(log_column, columns))


def check_inputs(offset_sigma, differential_sigma, cells, supply):
    for name, value in (("offset_sigma", offset_sigma), ("differential_sigma", differential_sigma),
                        ("supply", supply)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    if int(cells) != cells or cells < 1:
        raise ValueError(f"cells per bitline must be a whole number of at least 1, not {cells!r}")

import math
from dataclasses import dataclass

import numpy as np

TABLE_MARGIN = 0.02         # V, wordline overshoot past a table's end is held at the end value
SERIES_LIMIT = 1e-3         # below this step/tau the exponential weights use their series


# PAPER MODEL, CONSTANT CURRENTS
# Patel, Wright and Sachdev, Sense Amplifier Offset Characterisation and Test Implications for
# Low-Voltage SRAMs in 65 nm, section III, equations (1) and (7) to (10).

def constant_current_drop(current, time, capacitance):
    """Equation (1): the drop in V of a node of capacitance F discharged by current A for time s."""
    check_positive("capacitance", capacitance)
    return current * time / capacitance


def leakage_drop(off_current, cells, capacitance_per_cell, time):
    """Equation (7): the drop in V of the far bitline from cells - 1 unselected cells, C_BL = cells * C_BL0."""
    check_cells(cells)
    return constant_current_drop((cells - 1) * off_current, time, cells * capacitance_per_cell)


def bitline_differential(on_current, off_current, cells, capacitance_per_cell, time):
    """Equation (8): the differential in V left by the read current after the far side's leakage."""
    check_cells(cells)
    return constant_current_drop(on_current - (cells - 1) * off_current, time, cells * capacitance_per_cell)


def differential_statistics(on_mean, on_sigma, off_mean, off_sigma, cells, capacitance_per_cell, time,
                            independent_leakage=False):
    """Equations (9) and (10): mean and sigma in V of the differential, from currents in A.

    Equation (10) scales the leakage sigma by cells - 1, as if the unselected cells drew one
    shared deviation. With independent_leakage the sum of independent cells is taken instead.
    """
    check_cells(cells)
    check_positive("capacitance_per_cell", capacitance_per_cell)
    capacitance = cells * capacitance_per_cell
    mean = time * (on_mean - (cells - 1) * off_mean) / capacitance
    sigma = time * math.hypot(on_sigma, leakage_scale(cells, independent_leakage) * off_sigma) / capacitance
    return mean, sigma


# CURRENT TABLES

@dataclass(frozen=True, eq=False)
class CurrentTable:
    """A current in A with its sigma in A, measured against the wordline voltage in V."""

    voltage: np.ndarray
    mean: np.ndarray
    sigma: np.ndarray

    def __post_init__(self):
        voltage, mean, sigma = (np.asarray(values, dtype=float) for values in (self.voltage, self.mean, self.sigma))
        if voltage.ndim != 1 or mean.shape != voltage.shape or sigma.shape != voltage.shape:
            raise ValueError("a current table needs voltage, mean and sigma of one equal length")
        if voltage.size < 2:
            raise ValueError("a measured current table needs at least two voltages")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(mean)) and np.all(np.isfinite(sigma))):
            raise ValueError("a current table holds a value that is not finite")
        if np.any(np.diff(voltage) <= 0):
            raise ValueError("the voltages of a current table must rise")
        if np.any(sigma < 0):
            raise ValueError("a current table holds a negative sigma")
        object.__setattr__(self, "voltage", voltage)
        object.__setattr__(self, "mean", mean)
        object.__setattr__(self, "sigma", sigma)
        object.__setattr__(self, "_constant", None)

    @classmethod
    def constant(cls, mean, sigma):
        """The same current at every wordline voltage."""
        if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma < 0:
            raise ValueError(f"a constant current needs a finite mean and sigma >= 0, not {mean}, {sigma}")
        table = object.__new__(cls)
        for name, value in (("voltage", np.empty(0)), ("mean", np.full(1, float(mean))),
                            ("sigma", np.full(1, float(sigma))), ("_constant", (float(mean), float(sigma)))):
            object.__setattr__(table, name, value)
        return table

    def at(self, wordline):
        """Mean and sigma in A at each wordline voltage in V."""
        wordline = np.asarray(wordline, dtype=float)
        if self._constant is not None:
            mean, sigma = self._constant
            return np.full(wordline.shape, mean), np.full(wordline.shape, sigma)
        low, high = self.voltage[0], self.voltage[-1]
        if np.any(wordline < low - TABLE_MARGIN) or np.any(wordline > high + TABLE_MARGIN):
            raise ValueError(f"wordline from {wordline.min():.4g} to {wordline.max():.4g} V leaves the "
                             f"table's {low:.4g} to {high:.4g} V")
        return np.interp(wordline, self.voltage, self.mean), np.interp(wordline, self.voltage, self.sigma)


# WAVEFORMS

def crossing_time(time, voltage, level):
    """The first time in s at which a rising voltage reaches level, interpolated between samples."""
    time, voltage = check_waveform(time, voltage)
    above = np.nonzero(voltage >= level)[0]
    if above.size == 0:
        raise ValueError(f"the waveform never reaches {level:.4g} V")
    index = above[0]
    if index == 0:
        raise ValueError(f"the waveform starts at or above {level:.4g} V")
    fraction = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def sense_window(time, wordline, sense_time, start_time=None, steps=400):
    """Times from start_time to sense_time (s) and the wordline in V at each.

    The grid is uniform with the recorded samples inside the window added, so a sharp edge in
    the record is never stepped over.
    """
    time, wordline = check_waveform(time, wordline)
    start = time[0] if start_time is None else float(start_time)
    if not time[0] <= start < sense_time <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {sense_time:.4g} s is not inside the record "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")
    if steps < 1:
        raise ValueError("steps must be at least 1")
    inside = time[(time > start) & (time < sense_time)]
    grid = np.union1d(np.linspace(start, sense_time, steps + 1), inside)
    return grid, np.interp(grid, time, wordline)


# TWO-NODE NETWORK
# Each bitline (C_BL) joins its sense node (C_SN) through R_ISO, and the current is drawn from
# the bitline node. The total charge and the lag between the nodes (tau = R_ISO C_BL C_SN over
# C_BL + C_SN) are solved exactly for a current that is linear between grid points.

def network_drops(time, current, bitline_capacitance, sense_capacitance=0.0, isolation_resistance=0.0):
    """Drops in V below the precharge level of the bitline node and its sense node at time[-1].

    current in A, drawn from the bitline node, is sampled at time in s. A sense capacitance or
    an isolation resistance of zero leaves one node, so both drops are then equal.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise ValueError("network_drops needs time and current of one equal length, two samples or more")
    check_positive("bitline_capacitance", bitline_capacitance)
    if sense_capacitance < 0 or isolation_resistance < 0:
        raise ValueError("sense capacitance and isolation resistance must not be negative")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time must not fall")

    charge = float(np.sum(step * (current[:-1] + current[1:]) / 2))
    total = bitline_capacitance + sense_capacitance
    tau = isolation_resistance * bitline_capacitance * sense_capacitance / total
    lag = 0.0
    if tau > 0:
        ratio = step / tau
        decay = -np.expm1(-ratio)
        small = ratio < SERIES_LIMIT
        ramp = np.where(small, ratio / 2 - ratio**2 / 6 + ratio**3 / 24,
                        1 - decay / np.where(small, 1.0, ratio))
        increments = tau / bitline_capacitance * (current[:-1] * decay + (current[1:] - current[:-1]) * ramp)
        remaining = np.exp(-(time[-1] - time[1:]) / tau)
        lag = float(np.sum(increments * remaining))

    sense = (charge - bitline_capacitance * lag) / total
    return sense + lag, sense


# READ DIFFERENTIAL

@dataclass(frozen=True)
class Differential:
    """Mean and sigma in V of V(BL) - V(BLB) and of V(SN) - V(SNB) at the sense instant."""

    bitline_mean: float
    bitline_sigma: float
    sense_mean: float
    sense_sigma: float


def pair_differential(time, bl_current, blb_current, bl_sigma, blb_sigma, bitline_capacitance,
                      sense_capacitance=0.0, isolation_resistance=0.0):
    """The differential of a bitline pair from the currents in A drawn from BL and from BLB.

    Each side's sigma is a current waveform for one standard deviation of that side, whole along
    the read (a weak cell is weak at every wordline voltage). The two sides vary independently.
    """
    bl_bitline, bl_sense = network_drops(time, bl_current, bitline_capacitance, sense_capacitance,
                                         isolation_resistance)
    blb_bitline, blb_sense = network_drops(time, blb_current, bitline_capacitance, sense_capacitance,
                                           isolation_resistance)
    bl_bitline_sigma, bl_sense_sigma = network_drops(time, bl_sigma, bitline_capacitance, sense_capacitance,
                                                     isolation_resistance)
    blb_bitline_sigma, blb_sense_sigma = network_drops(time, blb_sigma, bitline_capacitance, sense_capacitance,
                                                       isolation_resistance)
    return Differential(bitline_mean=blb_bitline - bl_bitline,
                        bitline_sigma=math.hypot(bl_bitline_sigma, blb_bitline_sigma),
                        sense_mean=blb_sense - bl_sense,
                        sense_sigma=math.hypot(bl_sense_sigma, blb_sense_sigma))


def column_differential(cell, leakage, cells, time, wordline, sense_time, bitline_capacitance,
                        sense_capacitance=0.0, isolation_resistance=0.0, data=1, start_time=None, steps=400,
                        independent_leakage=False):
    """The read differential of one column along a recorded wordline waveform.

    cell is the selected cell's CurrentTable and leakage that of one unselected cell (their
    wordlines stay at 0 V, so a table of it is still looked up at the selected wordline's
    voltage, the two being recorded together). time in s and wordline in V are the record,
    sense_time in s the sense instant, and the bitlines float from start_time (default the
    first sample). For data 1 the cell discharges BLB and the cells - 1 others leak from BL,
    so the differential is positive. For data 0 the sides swap and it is negative.
    """
    check_cells(cells)
    if data not in (0, 1):
        raise ValueError(f"data must be 0 or 1, not {data!r}")
    grid, voltage = sense_window(time, wordline, sense_time, start_time, steps)
    cell_mean, cell_sigma = cell.at(voltage)
    leakage_mean, leakage_sigma = leakage.at(voltage)
    far_mean = (cells - 1) * leakage_mean
    far_sigma = leakage_scale(cells, independent_leakage) * leakage_sigma

    if data == 1:
        bl_current, bl_sigma, blb_current, blb_sigma = far_mean, far_sigma, cell_mean, cell_sigma
    else:
        bl_current, bl_sigma, blb_current, blb_sigma = cell_mean, cell_sigma, far_mean, far_sigma
    return pair_differential(grid, bl_current, blb_current, bl_sigma, blb_sigma, bitline_capacitance,
                             sense_capacitance, isolation_resistance)


# CHECKS

def leakage_scale(cells, independent_leakage):
    return math.sqrt(cells - 1) if independent_leakage else cells - 1


def check_cells(cells):
    if int(cells) != cells or cells < 1:
        raise ValueError(f"cells per bitline must be a whole number of at least 1, not {cells!r}")


def check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")


def check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 2 or voltage.shape != time.shape:
        raise ValueError("a waveform needs time and voltage of one equal length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time of a waveform must not fall")
    return time, voltage

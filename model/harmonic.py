import math

import numpy as np


class WindowError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WindowError(f"{what} is {value!r}, not a number")
    return float(value)


def _weights(points, value):
    """Linear weights of sorted points at value, clamped to their ends, leaving out zero weights."""
    if value <= points[0]:
        return [(0, 1.0)]
    if value >= points[-1]:
        return [(len(points) - 1, 1.0)]
    upper = int(np.searchsorted(points, value))
    if points[upper] == value:
        return [(upper, 1.0)]
    share = (value - points[upper - 1]) / (points[upper] - points[upper - 1])
    return [(upper - 1, 1.0 - share), (upper, share)]


class Window:
    """Delays at which the harmonic cell reads one period, as the blocks bench measured them.

    Each measured case gives the window low < D <= high as fractions of its period. A query takes
    them linearly in duty between the measured duties and then linearly in period between the
    measured periods, clamped at both ends. A case the cell never read 1 in is empty, and so is
    any query that draws on it. With no measurement the window is the ideal cell's, low = duty * T
    and high = T + duty * T.
    """

    def __init__(self, measured=None):
        self.periods = None
        if measured is None:
            return
        if not isinstance(measured, dict) or not isinstance(measured.get("cases"), list) or not measured["cases"]:
            raise WindowError("the harmonic window needs a non-empty list of cases")
        grid = {}
        for case in measured["cases"]:
            if not isinstance(case, dict) or not {"period_ps", "duty", "low_ps", "high_ps"} <= set(case):
                raise WindowError(f"harmonic case {case!r} needs period_ps, duty, low_ps and high_ps")
            period = _number(case["period_ps"], "period_ps")
            duty = _number(case["duty"], "duty")
            if period <= 0 or not 0 < duty < 1:
                raise WindowError(f"harmonic case at {period} ps and duty {duty} is not a clock")
            if case["low_ps"] is None and case["high_ps"] is None:
                fractions = None
            elif case["low_ps"] is None or case["high_ps"] is None:
                raise WindowError(f"harmonic case at {period:g} ps duty {duty:g} has one edge of its window")
            else:
                low, high = _number(case["low_ps"], "low_ps"), _number(case["high_ps"], "high_ps")
                if not 0 <= low < high:
                    raise WindowError(f"harmonic case at {period:g} ps duty {duty:g}: window {low} to {high} ps")
                fractions = (low / period, high / period)
            if duty in grid.setdefault(period, {}):
                raise WindowError(f"harmonic case at {period:g} ps duty {duty:g} appears twice")
            grid[period][duty] = fractions
        self.periods = sorted(grid)
        self.duties = {period: sorted(grid[period]) for period in grid}
        self.fractions = {period: [grid[period][duty] for duty in self.duties[period]] for period in grid}

    def bounds(self, period_ps, duty):
        """(low_ps, high_ps) at this period and duty, or None for an empty window."""
        if self.periods is None:
            return duty * period_ps, (1 + duty) * period_ps
        low = high = 0.0
        for index, period_weight in _weights(self.periods, period_ps):
            period = self.periods[index]
            for slot, duty_weight in _weights(self.duties[period], duty):
                fractions = self.fractions[period][slot]
                if fractions is None:
                    return None
                low += period_weight * duty_weight * fractions[0]
                high += period_weight * duty_weight * fractions[1]
        return low * period_ps, high * period_ps

    def reads(self, delay_ps, period_ps, duty):
        """one_period for a line delay: the parity of the tap0 rising edges in flight, odd for
        low < D <= high, even up to high + (high - low), and so on."""
        bounds = self.bounds(period_ps, duty)
        if bounds is None:
            return 0
        low, high = bounds
        if delay_ps <= low:
            return 0
        return int(math.ceil((delay_ps - low) / (high - low))) % 2

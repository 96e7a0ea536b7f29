import bisect


class InputClock:
    """Rising edges of the forwarded clock, generated one at a time, with period and phase steps."""

    def __init__(self, period_ps, duty=0.5, start_ps=0.0):
        self.period_ps = float(period_ps)
        self.duty = float(duty)
        self.next_ps = float(start_ps)
        self.pending_step_ps = 0.0
        self.rises, self.highs = [], []
        self.trimmed = False

    def step_phase(self, step_ps):
        """Delay every edge from the next one on by step_ps."""
        self.pending_step_ps += step_ps

    def restart(self, start_ps):
        """Next edge at start_ps, for a clock that stopped reaching the line (standby)."""
        self.next_ps = max(start_ps, self.next_ps)

    def edge(self):
        time = self.next_ps + self.pending_step_ps
        self.pending_step_ps = 0.0
        self.rises.append(time)
        self.highs.append(self.duty * self.period_ps)
        self.next_ps = time + self.period_ps
        if len(self.rises) > 256:
            del self.rises[:128], self.highs[:128]
            self.trimmed = True
        return time

    def edges(self, count):
        return [self.edge() for _ in range(count)]

    def level(self, time_ps):
        """Input level at a time, 1 during the high phase after a rising edge."""
        index = bisect.bisect_right(self.rises, time_ps) - 1
        if index < 0:
            if not self.trimmed:
                return 0
            raise ValueError(f"{time_ps:.1f} ps lies before the kept edges")
        return int(time_ps - self.rises[index] < self.highs[index])

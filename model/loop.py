import bisect
import dataclasses
import json
import math
from pathlib import Path

from model import detector, quad
from model.clock import InputClock
from model.harmonic import Window
from model.line import REFERENCE_CELSIUS, LineTable

# LOOP TIMING, IN INPUT PERIODS FROM THE CLK_DIV RISING EDGE (COUNT 0)
DIVIDE = 8
FALL_COUNT = 4          # clk_div falls
DECIDE_COUNT = 4        # tap0 edge whose detector decision the register loads
LOAD_COUNT = 5          # decision register loads
CODE_COUNT = 1          # first tap0 edge launched with the new code
RECORD_COUNT = 4        # the transistor bench samples the code here
SETTLED_COUNTS = range(3, DIVIDE)   # tap0 edges that see the cycle's code once settled, as the loop bench reads them

# The first clk_div edge, so that the line has run a few periods before the first decision.
START_PS = 10000.0

# Wake request to the first pulse through the gate, in receiver cycles. The gate's sequencer passes
# its first pulse at the fifth edge counted from the first one at which q1 samples standby low, and
# div_rst falls just after the second. The receiver's own start before that first edge is untimed
# until the wake bench.
WAKE_RECEIVER_CYCLES = 5


def wake_ps(period_ps, reference_settle_ps=None):
    """Wake request to the first pulse that the loop uses.

    The standby pin's fall raises rx_en and the detector's en together, so the reference settles while
    the gate counts its receiver cycles. The reference's settling counts in whole divided cycles, and
    the longer of the two is the wake. None leaves the gate's cycles alone (no detector figure)."""
    gate = WAKE_RECEIVER_CYCLES * period_ps
    if reference_settle_ps is None:
        return gate
    if not math.isfinite(reference_settle_ps) or reference_settle_ps < 0:
        raise ValueError(f"reference settling {reference_settle_ps} ps is not a time")
    divided = DIVIDE * period_ps
    return max(gate, math.ceil(reference_settle_ps / divided) * divided)

# GATE SEQUENCE ON A RESTART REQUEST (doc/notes/clock_gate-sequence.md)
# Input edges counted from the clk_div edge that raises restart, so edge 1 is the first one at which
# the gate's q1 samples it high. Pulses 3 to 15 never enter the line.
GATE_LAST_PULSE = 2
GATE_RESET_RISE = 11    # div_rst rises just after this edge
GATE_RESET_FALL = 13    # and falls just after this one
GATE_FIRST_PULSE = 16   # the divider's first count after reset, so clk_div rises here

# Register addresses used by the benches (doc/registers.md)
REG_CTRL, REG_BAND, REG_FINE = 0, 1, 2
REG_TABLE_INDEX, REG_TABLE_DATA = 10, 11


@dataclasses.dataclass
class Scenario:
    """One model run, as the cocotb test reads it from a JSON file."""

    name: str
    rows: list                          # line table rows (band, code, delay_ns)
    period_ps: float
    duty: float = 0.5
    offset_ps: float = 0.0
    celsius: float = None               # at the start of the run, the table's by default
    table_celsius: float = REFERENCE_CELSIUS
    coefficients: dict = None           # band: relative delay change per degree
    reset_cycles: int = 3
    cycles: int = 200
    stop_after_locked: int = 0          # end once locked has held this many cycles, 0 to run on
    stop_after_cal_done: int = 0        # end once cal_done has held this many cycles, 0 to run on
    writes: list = dataclasses.field(default_factory=list)      # (edge, address, data)
    events: list = dataclasses.field(default_factory=list)
    quad: dict = dataclasses.field(default_factory=lambda: {"mode": "spacing"})
    partial_table: bool = False         # rows of some bands only; codes in the others decide "decrease"
    harmonic: dict = None               # harmonic cell window from the blocks bench, None for the ideal cell
    # Rows swept at another input period, [period_ps, rows]; the line's delay moves with the period
    # (about 1 ps from 800 to 775 MHz at ff), so a period event switches to the rows of its period.
    period_rows: list = dataclasses.field(default_factory=list)
    reference_settle_ps: float = None   # detector reference from en to within 10 mV, the corner's measure

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def table(self, rows=None):
        table = LineTable.from_rows(self.rows if rows is None else rows, partial=self.partial_table,
                                    table_celsius=self.table_celsius)
        return table if self.coefficients is None else table.with_coefficients(self.coefficients)

    def tables(self):
        """The table of each swept period, by the period in ps."""
        return {round(float(period), 3): self.table(rows) for period, rows in self.period_rows}


def table_writes(codes, first):
    """Register writes that load the restart table from entry 0."""
    return [(first, REG_TABLE_INDEX, 0)] + [(first + 1 + k, REG_TABLE_DATA, code) for k, code in enumerate(codes)]


def preset_writes(band, fine, first=8):
    """Register writes that force a band and fine code and release the loop from it (loop bench order).

    Returns the writes and the edge at which the override is cleared, the release.
    """
    writes = [(REG_BAND, band), (REG_FINE, fine), (REG_CTRL, 1), (REG_CTRL, 0)]
    return [(first + k, address, data) for k, (address, data) in enumerate(writes)], first + len(writes) - 1


@dataclasses.dataclass
class Plan:
    """Times of one divided cycle, in ps, and what the bench drives in it."""

    rise_ps: float
    fall_ps: float
    load_ps: float
    between_ps: float               # mid-cycle, where an asynchronous reset is asserted
    standby: bool = False
    reset: bool = False
    write: tuple = None             # held from this cycle's fall to the next one's
    restart: tuple = None           # div_rst rise and fall of the gate's drain before this cycle, ps


def _blank(clock, times):
    """Take the pulses that rise at these times out of the clock's waveform, as pulses that never
    entered the line, so that the detector reads the line's input low in their place."""
    for time in times:
        index = bisect.bisect_left(clock.rises, time)
        if index == len(clock.rises) or clock.rises[index] != time:
            raise ValueError(f"no pulse at {time:.1f} ps to take out")
        del clock.rises[index], clock.highs[index]


class Loop:
    """The analog part of the loop, one divided cycle at a time, around the logic's codes."""

    def __init__(self, scenario):
        self.scenario = scenario
        self.base_table = self.table = scenario.table()
        self.period_tables = scenario.tables()
        self.celsius = scenario.table_celsius if scenario.celsius is None else scenario.celsius
        self.clock = InputClock(scenario.period_ps, scenario.duty, START_PS)
        self.quad = quad.Sensor(scenario.quad)
        self.window = Window(scenario.harmonic)
        self.refill = False             # first cycle after a wake
        self.one_period = 1             # harmonic cell output, as the logic samples it at the next edge
        self.writes = {edge: (address, data) for edge, address, data in scenario.writes}
        self.events = [dict(event) for event in scenario.events]
        self.cycle = -1
        self.edges = []
        self.previous = None            # (code, edges, errors) of the last cycle
        self.locked_at = None            # first lock of the run
        self.locked_since = None         # start of the present lock
        self.cal_done_since = None
        self.wake_ps = 0.0
        self.reset_until = scenario.reset_cycles - 1
        self.pin = 0                    # decision register, as the logic samples it at the next edge
        self.done = False
        self.record = {name: [] for name in (
            "cycle", "time_ps", "period_ps", "celsius", "band", "fine", "delay_ps", "error_ps",
            "cycle_error_ps", "settled_error_ps", "decision_in", "decision_made", "one_period", "locked",
            "cal_done", "cal_fail", "qen", "trims", "unknown", "wake_ps", "restart")}
        self.fired = []
        self.unknown_bits = set()
        self.parity = 0                 # harmonic cell toggles off by one lost pulse, until div_rst
        self.draining = False           # restart seen, the gate drains the line before the next cycle

    # EVENTS
    def _due(self, when, decision_in):
        if self.cycle < when.get("cycle", 0):
            return False
        if "locked_for" in when and (self.locked_since is None or self.cycle - self.locked_since < when["locked_for"]):
            return False
        if when.get("decrease") and decision_in != 0:
            return False
        return True

    def _fire(self, event):
        kind = event.get("kind")
        if kind == "period":
            self.clock.period_ps = float(event["period_ps"])
            self.table = self.period_tables.get(round(self.clock.period_ps, 3), self.base_table)
        elif kind == "phase":
            self.clock.step_phase(float(event["step_ps"]))
        elif kind == "celsius":
            self.celsius = float(event["celsius"])
        elif kind == "duty":
            self.clock.duty = float(event["duty"])
        elif kind == "quad":
            self.quad = quad.Sensor(event["quad"])
        elif kind == "writes":
            for k, (address, data) in enumerate(event["writes"]):
                self.writes[self.cycle + 1 + k] = (address, data)
        elif kind == "reset":
            self.reset_until = self.cycle + int(event.get("cycles", 2))
            self.parity = 0
        elif kind == "lost_pulse":
            self._lost_pulse(event)
        elif kind != "standby":
            raise ValueError(f"unknown event kind {kind}")
        self.fired.append((self.cycle, kind))

    def _standby(self, event):
        """Clock stopped for the standby time, then the wake wait at the new rate and temperature."""
        self.celsius = float(event.get("celsius", self.celsius))
        self.clock.period_ps = float(event.get("period_ps", self.clock.period_ps))
        self.wake_ps = wake_ps(self.clock.period_ps, self.scenario.reference_settle_ps)
        self.clock.restart(self.edges[-1] + 1e3 * event.get("duration_ns", 100.0) + self.wake_ps)
        self.previous = None
        self.refill = True
        self.parity = 0
        self.fired.append((self.cycle, "standby"))

    # RESTART AND LOST PULSES
    def _drain(self):
        """The gate's sequence after a restart request: the clock's pulses 3 to 15 are taken out of the
        line, div_rst clears the decision register and the harmonic cell, and the next cycle starts at
        pulse 16. Returns the div_rst rise and fall times."""
        gap = self.clock.edges(GATE_FIRST_PULSE - DIVIDE)
        times = self.edges + gap
        _blank(self.clock, times[GATE_LAST_PULSE + 1:])
        self.draining = False
        self.pin = 0
        self.parity = 0
        self.refill = True
        self.previous = None
        self.fired.append((self.cycle, "restart"))
        return times[GATE_RESET_RISE], times[GATE_RESET_FALL]

    def _lost_pulse(self, event):
        """A pulse that reaches tap0 but dies before tap360. The divider counts it at tap0, so the
        cycle keeps its length, and the harmonic cell's parity flips until div_rst. A pulse missing
        at the input is missing at both taps and leaves the cell's reading alone (run restart2)."""
        if set(event) - {"kind", "when"}:
            raise ValueError(f"lost_pulse takes no settings: {event!r}")
        self.parity ^= 1

    # ONE DIVIDED CYCLE
    def plan(self):
        """Start the next cycle: run its events and place its edges."""
        self.cycle += 1
        standby = False
        restart = None
        # Events wait while the gate drains the line.
        if self.draining:
            restart = self._drain()
        for event in [] if restart else list(self.events):
            if self._due(event.get("when", {}), self.pin):
                self.events.remove(event)
                if event.get("kind") == "standby":
                    self._standby(event)
                    standby = True
                else:
                    self._fire(event)
        if standby:
            self.pin = 0            # the sequencer resets the decision register
        self.decision_in = self.pin
        self.edges = self.clock.edges(DIVIDE)
        return Plan(rise_ps=self.edges[0], fall_ps=self.edges[FALL_COUNT], load_ps=self.edges[LOAD_COUNT],
                    between_ps=self.edges[FALL_COUNT // 2], standby=standby, reset=self.cycle < self.reset_until,
                    write=self.writes.get(self.cycle + 1), restart=restart)

    def observe(self, outputs):
        """Outputs of the logic just after the rising edge; returns the decision to load at count 5."""
        band, fine = outputs["band"], outputs["fine"]
        self.unknown_bits |= set(outputs["unknown"])
        if not outputs["locked"]:
            self.locked_since = None
        elif self.locked_since is None:
            self.locked_since = self.cycle
        if outputs["locked"] and self.locked_at is None:
            self.locked_at = self.cycle
        code = None if band is None or fine is None else (band, fine)
        # The pulses stop after edge 2 of a restart cycle, so it makes no decision and the register holds.
        self.draining = bool(outputs.get("restart"))

        # Detector decision on this cycle's code
        delay = None if code is None else self.table.delay_ps(band, fine, self.celsius)
        if delay is None:
            made, delay = 0, math.nan
        elif self.draining:
            made = -1
        else:
            made = detector.sampled(self.clock, self.edges[DECIDE_COUNT], delay, self.scenario.offset_ps)
        if not self.draining:
            self.pin = made
        loaded = self.pin

        # Harmonic cell on this cycle's code. It holds one period while the line refills after a
        # wake or a restart, and a code missing from the table reads one period, so that the check
        # never acts on a delay the model does not know. A lost pulse inverts the reading until
        # div_rst clears the toggles.
        if self.refill or self.draining or math.isnan(delay):
            self.one_period = 1
        else:
            self.one_period = self.window.reads(delay, self.clock.period_ps, self.clock.duty) ^ self.parity
        self.refill = False

        # Phase error of each tap0 edge, tap360 against the next tap0 edge
        times = self.edges + [self.clock.next_ps]
        errors = []
        for count in range(DIVIDE):
            launch = code if count >= CODE_COUNT or self.previous is None else self.previous[0]
            launched = None if launch is None else self.table.delay_ps(*launch, self.celsius)
            drained = self.draining and count >= GATE_LAST_PULSE
            errors.append(math.nan if launched is None or drained else launched - (times[count + 1] - times[count]))
        window = errors[:RECORD_COUNT] + ([] if self.previous is None else self.previous[2][RECORD_COUNT:])

        self.quad.observe(outputs, delay, self.clock.period_ps)
        record = self.record
        record["cycle"].append(self.cycle)
        record["time_ps"].append(self.edges[0])
        record["period_ps"].append(self.clock.period_ps)
        record["celsius"].append(self.celsius)
        record["band"].append(band if band is not None else -1)
        record["fine"].append(fine if fine is not None else -1)
        record["delay_ps"].append(delay)
        record["error_ps"].append(sum(window) / len(window))
        record["cycle_error_ps"].append(sum(errors) / DIVIDE)
        record["settled_error_ps"].append(sum(errors[count] for count in SETTLED_COUNTS) / len(SETTLED_COUNTS))
        record["decision_in"].append(self.decision_in)
        record["decision_made"].append(made)
        record["one_period"].append(self.one_period)
        record["locked"].append(int(outputs["locked"]))
        record["cal_done"].append(int(outputs["cal_done"]))
        record["cal_fail"].append(int(outputs["cal_fail"]))
        record["qen"].append(int(outputs["qen"]))
        record["trims"].append(list(outputs["trims"]))
        record["unknown"].append(len(outputs["unknown"]))
        record["wake_ps"].append(self.wake_ps)
        record["restart"].append(int(self.draining))
        self.wake_ps = 0.0
        self.previous = (code, self.edges, errors)

        if not outputs["cal_done"]:
            self.cal_done_since = None
        elif self.cal_done_since is None:
            self.cal_done_since = self.cycle
        stop = self.scenario.stop_after_locked
        stop_done = self.scenario.stop_after_cal_done
        if self.cycle + 1 >= self.scenario.cycles or (
                stop and self.locked_since is not None and self.cycle - self.locked_since >= stop) or (
                stop_done and self.cal_done_since is not None and self.cycle - self.cal_done_since >= stop_done):
            self.done = True
        return loaded

    def qcmp(self):
        return self.quad.output()

    def result(self):
        return {"name": self.scenario.name, "record": self.record, "events": self.fired,
                "unknown_outputs": sorted(self.unknown_bits), "locked_at": self.locked_at}

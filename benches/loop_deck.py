import dataclasses
import json
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LEVELS_ABOVE = [ROOT / "analog" / "line.spice", ROOT / "analog" / "core.spice"]

BLOCK_SUPPLIES = ("rx", "gate", "line", "det", "div", "quad")
DITHER_WINDOW = 8
DIVIDE = 8

# register map of renquad_ctrl
REG_CTRL, REG_BAND, REG_FINE = 0, 1, 2


def bus(name, width):
    return [f"{name}_{index}" for index in range(width)]


CODE_NETS = bus("band", 9) + bus("fine", 63) + bus("trim0", 5) + bus("trim1", 5) + bus("trim2", 5) + bus("trim3", 5)
QUAD_NETS = ["qsel_0", "qsel_1", "qswap", "qen"]
LOGIC_INPUTS = ["clk_div", "rst_n", "decision", "qcmp", "reg_we"] + bus("reg_addr", 4) + bus("reg_wdata", 8) + ["div_rst", "one_period"]
LOGIC_OUTPUTS = (bus("fine", 63) + bus("band", 9) + bus("trim0", 5) + bus("trim1", 5) + bus("trim2", 5)
                 + bus("trim3", 5) + ["qsel_0", "qsel_1", "qswap", "qen", "locked", "cal_done", "cal_fail"]
                 + bus("reg_rdata", 8) + ["restart"])
BRIDGED_OUTPUTS = set(CODE_NETS + QUAD_NETS + ["restart"])


def wrap(words, width=100):
    lines, line = [], []
    for word in words:
        if line and len(" ".join(line + [word])) > width:
            lines.append(" ".join(line))
            line = []
        line.append(word)
    lines.append(" ".join(line))
    return "\n+ ".join(lines)


@dataclasses.dataclass
class Deck:
    header: str
    netlist: str
    vdd: float
    period: float
    band: int
    fine: int
    input_common: float = 0.9
    input_swing: float = 0.2       # each side, so 0.4 V peak differential
    source_ohms: float = 50.0
    edge: float = 50e-12
    sampler_farads: float = 25e-15
    steps_per_cycle: int = 200
    slew_limit: int = 24            # divided cycles allowed from the release or the step to the first reversal
    after_reversal: int = 9         # whole divided cycles run after the first reversal
    fine_throughout: bool = False   # the reference of the step comparison
    step_period: float = 0.0        # input period after the period step; 0 for none
    step_tries: int = 6             # clk_div edges after the release searched for a "decrease"
    bypass: bool = False
    reset_release: float = 6e-9
    # The first clk_div edge comes about four input periods after the reset release, so the logic
    # leaves reset on the second one. Each write holds for one divided period with its ends halfway
    # between clk_div edges, which leaves half a divided period either way for the divider's
    # start-up to move with the corner. None times the first write from the input period.
    first_write: float = None
    levels: tuple = tuple(LEVELS_ABOVE)

    # REGISTER WRITES
    def writes(self):
        return [(REG_BAND, self.band), (REG_FINE, self.fine), (REG_CTRL, 1), (REG_CTRL, 0)]

    @property
    def write_slot(self):
        return DIVIDE * self.period

    @property
    def write_start(self):
        if self.first_write is not None:
            return self.first_write
        return self.reset_release + 2 * DIVIDE * self.period

    @property
    def release_after(self):
        """The override is cleared at the first clk_div edge after this time."""
        return self.write_start + (len(self.writes()) - 1) * self.write_slot

    @property
    def fine_from(self):
        """Start of the steps_per_cycle region, before the clk_div edge of the release."""
        return 0.0 if self.fine_throughout else self.release_after

    @property
    def stop(self):
        """End of the .tran line, past the longest run the cycle counts allow. The control lines
        end the run earlier, after_reversal cycles after the first reversal."""
        cycles = self.slew_limit + self.after_reversal + 2
        if self.step_period:
            return self.release_after + (self.step_tries + 2 + cycles * self.step_period / self.period) * self.write_slot
        return self.release_after + cycles * self.write_slot

    def register_sources(self):
        slots = [(self.write_start + index * self.write_slot, addr, data) for index, (addr, data) in enumerate(self.writes())]
        end = self.write_start + len(slots) * self.write_slot
        lines = [self._pwl("reg_we", [(self.write_start, 1), (end, 0)])]
        for name, width in (("reg_addr", 4), ("reg_wdata", 8)):
            for bit in range(width):
                steps = [(start, ((addr if name == "reg_addr" else data) >> bit) & 1) for start, addr, data in slots]
                steps.append((end, 0))
                lines.append(self._pwl(f"{name}_{bit}", steps))
        lines.append(self._pwl("rst_n", [(self.reset_release, 1)]))
        return lines

    def _pwl(self, node, steps):
        points, level = ["0", "0"], 0
        for time, value in steps:
            if value != level:
                points += [f"{time:.6g}", f"{level * self.vdd:.4g}", f"{time + 50e-12:.6g}", f"{value * self.vdd:.4g}"]
                level = value
        return f"v{node} a{node} 0 pwl({' '.join(points)})"

    # DECK
    def text(self, vvp):
        half = self.period / 2 - self.edge
        analysis, commands = self.transient()
        low, high = self.input_common - self.input_swing, self.input_common + self.input_swing
        lines = [
            "* renquad closed loop",
            f".include {self.header}",
            f".include {self.netlist}",
            *[f".include {path}" for path in self.levels],
            ".option method=trap klu bypass=%d" % (1 if self.bypass else 0),
            "* A 1 Tohm shunt on every node lets the operating point settle the detector's latch.",
            ".option rshunt=1e12",
            "",
            "* SUPPLIES",
            *[f"vdd_{block} vdd_{block} 0 {{vdd}}" for block in BLOCK_SUPPLIES],
            "",
            "* FORWARDED CLOCK",
            f"vsrcp srcp 0 pulse({low} {high} {self.period / 4:.6g} {self.edge:.6g} {self.edge:.6g} {half:.6g} {self.period:.6g})",
            f"vsrcn srcn 0 pulse({high} {low} {self.period / 4:.6g} {self.edge:.6g} {self.edge:.6g} {half:.6g} {self.period:.6g})",
            f"rsrcp srcp ckp {self.source_ohms}",
            f"rsrcn srcn ckn {self.source_ohms}",
            "vstandby standby 0 0",
            "",
            "* CORE",
            "xcore ckp ckn standby arst_n restart\n+ " + wrap(CODE_NETS + QUAD_NETS + ["clk0", "clk90", "clk180", "clk270", "clk_div", "decision", "qcmp",
                                                                                     "div_rst", "one_period"]
                                                    + [f"vdd_{block}" for block in BLOCK_SUPPLIES] + ["0"]) + " renquad_core",
            "",
            "* SAMPLERS",
            *[f"csampler{phase} clk{phase} 0 {self.sampler_farads:.4g}" for phase in (0, 90, 180, 270)],
            "",
            "* LOGIC",
            *self.register_sources(),
            "abridge_in [" + " ".join(["clk_div", "arst_n", "decision", "qcmp", "areg_we"] + [f"a{name}" for name in bus("reg_addr", 4) + bus("reg_wdata", 8)] + ["div_rst", "one_period"])
            + "] [" + " ".join(f"d{name}" for name in LOGIC_INPUTS) + "] to_logic",
            f".model to_logic adc_bridge(in_low={0.3 * self.vdd:.4g} in_high={0.7 * self.vdd:.4g} rise_delay=10p fall_delay=10p)",
            "actrl [" + " ".join(f"d{name}" for name in LOGIC_INPUTS) + "]\n+ [" + wrap([f"d{name}" for name in LOGIC_OUTPUTS]) + "] ctrl",
            f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=200p',
            "abridge_out [" + wrap([f"d{name}" for name in LOGIC_OUTPUTS if name in BRIDGED_OUTPUTS]) + "]\n+ ["
            + wrap([name for name in LOGIC_OUTPUTS if name in BRIDGED_OUTPUTS]) + "] to_code",
            f".model to_code dac_bridge(out_low=0 out_high={self.vdd:.4g} out_undef={self.vdd / 2:.4g} t_rise=100p t_fall=100p)",
            "",
            "* RUN",
            *analysis,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            # the code nets are saved for the reversal search alone
            "save " + " ".join(self.analog_vectors() + [f"v({name})" for name in bus("band", 9) + bus("fine", 63)]),
            *commands,
            "rusage all",
            "wrdata loop.txt " + " ".join(self.analog_vectors()),
            "eprvcd " + " ".join(["dclk_div", "ddecision"] + [f"d{name}" for name in bus("fine", 63) + bus("band", 9)]) + " > codes.vcd",
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def transient(self):
        """The .tran line and the control lines that run it."""
        step = self.period / self.steps_per_cycle
        tran = [f".tran {step:.6g} {self.stop:.6g}" + (f" 0 {step:.6g}" if self.fine_throughout else "")]
        if self.fine_throughout:
            # the same pause as the bench's deck, so the step search and the reversal count from the release
            preset = [f"stop when time > {self.release_after:.6g}", "run", "delete all"]
        else:
            # The preset runs on the truncation-error step alone. With no tmax given, ngspice caps the
            # step at tstep unless nostepsizelimit is set, and it reads that variable again on resume,
            # so unsetting it at the pause gives steps_per_cycle from there on. The pause must be
            # deleted before resume, or the run ends one point later with no error.
            preset = ["set nostepsizelimit",
                      f"stop when time > {self.fine_from:.6g}",
                      "run",
                      "unset nostepsizelimit",
                      "delete all"]
        if not self.step_period:
            return tran, preset + reversal_lines(self.vdd / 2, self.slew_limit, self.after_reversal,
                                                 DIVIDE * self.period, "reversal.txt")
        return tran, preset + self.period_step()

    def period_step(self):
        """Control lines that launch the input period step on the first clk_div edge after the release
        at which the logic acts on a "decrease", then run on to after_reversal cycles after the
        code's first reversal.

        The run pauses at each clk_div edge and reads the decision register. The sources are altered
        in the low phase before the next source rising edge, which starts the new period, so the
        input stays continuous. step.txt records the launch, or that no "decrease" came.
        """
        half, period, new = self.vdd / 2, self.period, self.step_period
        first_rise = period / 4
        high = new / 2 - self.edge
        low, top = self.input_common - self.input_swing, self.input_common + self.input_swing
        edge_pair = [f"stop when v(clk_div) < {half:.4g}", "resume", "delete all",
                     f"stop when v(clk_div) > {half:.4g}", "resume", "delete all"]
        return [
            # the release edge, on which no decision is acted
            *edge_pair,
            "let launch = 0",
            "let tries = 0",
            f"while tries < {self.step_tries}",
            *edge_pair,
            "let tries = tries + 1",
            "let last = length(time) - 1",
            "let now = time[last]",
            "let verdict = v(decision)[last]",
            f"if verdict < {half:.4g}",
            "let launch = now",
            "break",
            "end",
            "end",
            "if launch = 0",
            f"echo no decrease in {self.step_tries} divided cycles after the release > step.txt",
            "quit",
            "end",
            f"let rise = {first_rise:.6g} + ceil((launch - {first_rise:.6g}) / {period:.6g}) * {period:.6g}",
            f"let pause = rise - {period / 4:.6g}",
            "if pause < launch",
            f"let rise = rise + {period:.6g}",
            f"let pause = pause + {period:.6g}",
            "end",
            "stop when time > $&pause",
            "resume",
            "delete all",
            f"alter @vsrcp[pulse] = [ {low:.4g} {top:.4g} $&rise {self.edge:.6g} {self.edge:.6g} {high:.6g} {new:.6g} ]",
            f"alter @vsrcn[pulse] = [ {top:.4g} {low:.4g} $&rise {self.edge:.6g} {self.edge:.6g} {high:.6g} {new:.6g} ]",
            "set numdgt=12",
            "print launch rise > step.txt",
            *reversal_lines(half, self.slew_limit, self.after_reversal, DIVIDE * new, "reversal.txt"),
        ]

    def analog_vectors(self):
        return (["v(srcp)", "v(srcn)", "v(xcore.xline.tap0)", "v(xcore.xline.tap360)", "v(clk270)", "v(clk_div)"]
                + (["v(decision)"] if self.step_period else [])
                + [f"i(vdd_{block})" for block in BLOCK_SUPPLIES])

    def run(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        vvp = folder / "ctrl.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "renquad_ctrl_cosim", "-o", str(vvp), *map(str, RTL)], check=True, capture_output=True, text=True)
        (folder / "loop.sp").write_text(self.text(vvp.name))
        settings = dataclasses.asdict(self) | {"levels": [str(path) for path in self.levels]}
        (folder / "deck.json").write_text(json.dumps(settings, indent=1) + "\n")
        with open(folder / "loop.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "loop.log").read_text(errors="replace")
        if done.returncode != 0 or "rror" in text and "no error" not in text.lower():
            bad = [line for line in text.splitlines() if "rror" in line][:3]
            raise RuntimeError(f"ngspice loop run failed (exit {done.returncode}): {bad}; see {folder / 'loop.log'}")
        return self.result(folder)

    def result(self, folder):
        folder = Path(folder)
        out = {"folder": folder, "release_after": self.release_after, "fine_from": self.fine_from,
               "start": (self.band, self.fine), "vdd": self.vdd, "period": self.period}
        if self.step_period:
            out |= read_marks(folder / "step.txt", ("launch", "rise"), "the period step")
        reversal = read_marks(folder / "reversal.txt", ("turn", "finish", "cycles"), "the first reversal")
        begin = out.get("rise", self.fine_from)
        if not begin < reversal["turn"] < reversal["finish"] or reversal["cycles"] != int(reversal["cycles"]):
            raise ValueError(f"reversal.txt is out of order: {reversal}")
        out |= {"reversal": reversal["turn"], "stop": reversal["finish"]}
        return out


def read_marks(path, names, what):
    """Values that the deck's control lines printed as "name = value", one a line, checked for every name.

    A file whose first word is "no" says why the run stopped short of what.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {path.name}: the run ended before {what}")
    text = path.read_text()
    if text.split()[:1] == ["no"]:
        raise ValueError(f"{what} not reached: {text.strip()}")
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path.name} is garbled: {line[:80]}") from None
        if not equals:
            raise ValueError(f"{path.name} is garbled: {line[:80]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing)}")
    if any(values[name] <= 0 for name in names):
        raise ValueError(f"{path.name} holds a time or count that is not positive: {values}")
    if "launch" in values and "rise" in values and values["rise"] < values["launch"]:
        raise ValueError(f"{path.name} times out of order: {values}")
    return {name: values[name] for name in names}


# FIRST REVERSAL
def reversal_lines(half, limit, after, slot, path):
    """Control lines that follow the code once a divided cycle and end the run after the code's first
    reversal.

    The code (band times 64 plus fine, from the bridged code nets) is read in the low phase of
    clk_div, where it has settled. The first read is the cycle under way, and each later one follows a
    clk_div rising edge, whose time is kept. The reversal is the first cycle whose code is lower than
    the one before after at least one rise, since both the acquisition and the 800 to 775 MHz step
    slew upwards. The run stops a sixteenth of slot after the rising edge that ends the after-th whole
    cycle past the reversal. path records the reversal, or that none came within limit cycles.
    """
    fine = " ".join(str(bit) for bit in range(63))
    band = " ".join(str(bit) for bit in range(9))
    read = ["let last = length(time) - 1",
            "let code = 0",
            f"foreach bit {fine}",
            f"let code = code + (v(fine_$bit)[last] gt {half:.4g})",
            "end",
            f"foreach bit {band}",
            f"let code = code + 64 * (v(band_$bit)[last] gt {half:.4g})",
            "end"]
    low = [f"stop when v(clk_div) lt {half:.4g}", "resume", "delete all"]
    high = [f"stop when v(clk_div) gt {half:.4g}", "resume", "delete all"]
    return [
        "set numdgt=12",
        *low,
        *read,
        "let previous = code",
        "let moved = 0",
        "let turn = 0",
        "let cycles = 0",
        f"while cycles lt {limit}",
        *high,
        "let rise = time[length(time) - 1]",
        *low,
        *read,
        "let cycles = cycles + 1",
        "if code gt previous",
        "let moved = 1",
        "end",
        "if code lt previous",
        "if moved gt 0",
        "let turn = rise",
        "break",
        "end",
        "end",
        "let previous = code",
        "end",
        "if turn eq 0",
        f"echo no reversal in {limit} divided cycles > {path}",
        "quit",
        "end",
        f"let finish = turn + {(after + 1) * slot + slot / 16:.6g}",
        "stop when time > $&finish",
        "resume",
        "delete all",
        f"print turn finish cycles > {path}",
    ]


# FIGURES
def read_vcd(path, names):
    """Value changes of single-bit wires: {name: (times_s, values)} with x read as nan."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no VCD file {path}")
    ids, scale, changes, time = {}, None, {}, 0.0
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}
            number = "".join(ch for ch in words[1] if ch.isdigit()) or "1"
            unit = words[1][len(number):] if words[1][len(number):] else words[2]
            scale = int(number) * units[unit]
        elif words[0] == "$var":
            ids[words[3]] = words[4]
        elif words[0].startswith("#"):
            if scale is None:
                raise ValueError(f"{path}: no timescale before the first time")
            time = int(words[0][1:]) * scale
        elif words[0][0] in "01xXzZ" and len(words) == 1 and words[0][1:] in ids:
            value = {"0": 0.0, "1": 1.0}.get(words[0][0], float("nan"))
            changes.setdefault(ids[words[0][1:]], []).append((time, value))
    missing = [name for name in names if name not in changes]
    if missing:
        raise ValueError(f"{path}: no changes for {', '.join(missing[:4])}")
    return {name: (np.array([t for t, _ in changes[name]]), np.array([v for _, v in changes[name]])) for name in names}


def value_at(changes, when):
    times, values = changes
    index = np.searchsorted(times, when, side="right") - 1
    if np.any(index < 0):
        raise ValueError("sampled before the first value change")
    return values[index]


def thermometer(vcd, name, width, when):
    bits = np.array([value_at(vcd[f"d{name}_{bit}"], when) for bit in range(width)])
    if np.isnan(bits).any():
        raise ValueError(f"{name} is unknown at a sample")
    codes = bits.sum(axis=0).astype(int)
    for column, code in enumerate(codes):
        if np.any(bits[:code, column] != 1):
            raise ValueError(f"{name} is not a thermometer code at sample {column}")
    return codes


def lock_point(bands, codes, delays_ns, target_ns):
    """The band and whole fine code whose line delay is nearest the target, preferring the band where it sits mid-range."""
    bands, codes, delays = map(np.asarray, (bands, codes, delays_ns))
    best = None
    for band in sorted(set(bands.tolist())):
        rows = bands == band
        order = np.argsort(codes[rows])
        code, delay = codes[rows][order], delays[rows][order]
        if np.any(np.diff(delay) <= 0) or not delay[0] <= target_ns <= delay[-1]:
            continue
        fractional = float(np.interp(target_ns, delay, code))
        margin = min(fractional, 63 - fractional)
        if best is None or margin > best[0]:
            best = (margin, int(band), int(round(fractional)))
    if best is None:
        raise ValueError(f"no band of the line reaches {target_ns} ns")
    return best[1], best[2]


def dither_window(codes, divided, fine_from, period, window=DITHER_WINDOW):
    """Lock cycle, codes visited and the time span of the window of cycles after lock.

    The window must lie where the run took steps_per_cycle, with one period to spare after the
    change of step.
    """
    lock = measure.lock_cycles(codes, window + 1)
    dither = measure.dither_codes(codes, lock + 1, window)
    if lock + 1 + window >= len(divided):
        raise ValueError(f"the run ends before the dither window after lock at cycle {lock} closes")
    start, stop = divided[lock + 1], divided[lock + 1 + window]
    if start - period < fine_from:
        raise ValueError(f"lock at cycle {lock} puts the dither window at {start * 1e9:.2f} ns, before the "
                         f"{fine_from * 1e9:.2f} ns start of the fine steps")
    return lock, dither, start, stop


def rising_edges(result, vdd, names, others=()):
    """Rising edges at half the supply of the named vectors of a whole run, and the waveforms of those
    and the others.

    A pause that is not cleared before resume ends the run early without an error, so a run that ends
    before its stop fails here.
    """
    wave = measure.read_wrdata(result["folder"] / "loop.txt", list(names) + list(others))
    time = wave["time"]
    if time[-1] < result["stop"] * (1 - 1e-6):
        raise ValueError(f"the run ended at {time[-1] * 1e9:.2f} ns, before its stop at {result['stop'] * 1e9:.2f} ns")
    return {name: measure.crossings(time, wave[name], vdd / 2, "rise") for name in names}, wave


def figures(result, period, vdd, supplies=BLOCK_SUPPLIES):
    folder = result["folder"]
    edges, wave = rising_edges(result, vdd, ["v(xcore.xline.tap0)", "v(xcore.xline.tap360)", "v(clk270)", "v(clk_div)"],
                               ["v(srcp)", "v(srcn)"] + [f"i(vdd_{block})" for block in BLOCK_SUPPLIES])
    time = wave["time"]
    tap0, tap360 = edges["v(xcore.xline.tap0)"], edges["v(xcore.xline.tap360)"]
    clk270, divided = edges["v(clk270)"], edges["v(clk_div)"]
    source = measure.crossings(time, wave["v(srcp)"] - wave["v(srcn)"], 0.0, "rise")

    # codes once a divided cycle, after the release
    divided = divided[divided > result["release_after"]]
    vcd = read_vcd(folder / "codes.vcd", [f"dfine_{bit}" for bit in range(63)] + [f"dband_{bit}" for bit in range(9)])
    samples = divided + DIVIDE * period / 2
    samples = samples[samples < time[-1]]
    fine = thermometer(vcd, "fine", 63, samples)
    band = thermometer(vcd, "band", 9, samples)
    if (int(band[0]), int(fine[0])) != tuple(result["start"]):
        raise ValueError(f"the preset did not reach the logic: band {band[0]} fine {fine[0]} at the release, "
                         f"band {result['start'][0]} fine {result['start'][1]} written")
    codes = band * 64 + fine
    np.savetxt(folder / "codes.txt", np.column_stack([samples, band, fine]), header="time_s band fine", fmt="%.6e %d %d")

    lock, dither, start, stop = dither_window(codes, divided, result["fine_from"], period)
    pairs = np.nonzero((tap0 >= start) & (tap0 < stop))[0]
    spe = measure.static_phase_error_ps(tap0, tap360, period, int(pairs[0]), len(pairs))
    outs = np.nonzero((clk270 >= start) & (clk270 < stop))[0]
    jitter = measure.dj_pp_ps(clk270, source, period, int(outs[0]), len(outs))
    power = {block: measure.average_power_mw(time, -wave[f"i(vdd_{block})"], vdd, start, stop) for block in supplies}

    out = {"lock_cycles": lock, "dither_codes": dither, "static_phase_error_ps": spe, "dj_270_pp_ps": jitter}
    if power:
        out["power_mw"] = sum(power.values())
    out |= {f"power_{block}_mw": value for block, value in power.items()}
    out |= {"final_fine_code": int(fine[-1]), "final_band": int(band[-1])}
    return out


def settled_windows(divided, period):
    """Tap0 edges of counts 3 to 7 of each divided cycle, which see the code of that cycle once it has
    settled; the decision of count 4 is among them."""
    divided = np.asarray(divided, dtype=float)
    return np.column_stack([divided + 2.5 * period, divided + 7.5 * period])


def settled_record(result, period, vdd):
    """Codes and settled detector error of each divided cycle from the release on.

    Returns (band, fine, errors_ps, launch_cycle). For a period-step run launch_cycle indexes the cycle
    that begins at the clk_div edge on which the step was launched; otherwise it is None.
    """
    folder = result["folder"]
    edges, _ = rising_edges(result, vdd, ["v(xcore.xline.tap0)", "v(xcore.xline.tap360)", "v(clk_div)"])
    tap0, tap360, divided = edges["v(xcore.xline.tap0)"], edges["v(xcore.xline.tap360)"], edges["v(clk_div)"]
    divided = divided[divided > result["release_after"]]
    launch = None
    if "launch" in result:
        launched = np.flatnonzero((divided <= result["launch"]) & (divided > result["launch"] - DIVIDE * period / 2))
        if launched.size != 1:
            raise ValueError(f"no clk_div edge just before the launch at {result['launch'] * 1e9:.3f} ns")
        launch = int(launched[0])

    vcd = read_vcd(folder / "codes.vcd", [f"dfine_{bit}" for bit in range(63)] + [f"dband_{bit}" for bit in range(9)])
    samples = divided[:-1] + np.diff(divided) / 2
    fine = thermometer(vcd, "fine", 63, samples)
    band = thermometer(vcd, "band", 9, samples)
    if (int(band[0]), int(fine[0])) != tuple(result["start"]):
        raise ValueError(f"the preset did not reach the logic: band {band[0]} fine {fine[0]} at the release")
    errors = measure.cycle_detector_error_ps(tap0, tap360, settled_windows(divided[:-1], period))
    np.savetxt(folder / "settled.txt", np.column_stack([samples, band, fine, errors]),
               header=f"time_s band fine detector_error_ps; launch cycle {launch}", fmt="%.6e %d %d %.3f")
    return band, fine, errors, launch


def reversal_cycle(result, vdd):
    """Index, in the cycles of settled_record, of the clk_div edge on which the deck saw the first reversal."""
    edges, _ = rising_edges(result, vdd, ["v(clk_div)"])
    divided = edges["v(clk_div)"]
    divided = divided[divided > result["release_after"]]
    nearest = int(np.argmin(np.abs(divided - result["reversal"])))
    if abs(divided[nearest] - result["reversal"]) > result["period"]:
        raise ValueError(f"no clk_div edge at the reversal at {result['reversal'] * 1e9:.3f} ns")
    return nearest


def cycle_record(folder, period, vdd):
    """Sample time, band and fine code of each divided cycle from codes.txt, and its mean phase error in ps.

    Each phase error is taken over the tap0 edges of the cycle that ends at the code sample.
    """
    folder = Path(folder)
    codes = np.loadtxt(folder / "codes.txt", ndmin=2)
    wave = measure.read_wrdata(folder / "loop.txt", ["v(xcore.xline.tap0)", "v(xcore.xline.tap360)"])
    tap0 = measure.crossings(wave["time"], wave["v(xcore.xline.tap0)"], vdd / 2, "rise")
    tap360 = measure.crossings(wave["time"], wave["v(xcore.xline.tap360)"], vdd / 2, "rise")
    samples = codes[:, 0]
    bounds = np.concatenate(([samples[0] - DIVIDE * period], samples))
    return codes, measure.cycle_phase_error_ps(tap0, tap360, period, bounds)

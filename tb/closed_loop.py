import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.loop import Loop, Scenario

OUTPUTS = ("reg_rdata", "fine_therm", "band_therm", "trim0", "trim1", "trim2", "trim3",
           "qsel", "qswap", "qen", "locked", "cal_done", "cal_fail", "restart")

# The logic's outputs are read this long after the rising edge, well inside the 2 ns the flow allows.
READ_PS = 100


def thermometer(text):
    """Code of a thermometer bus given MSB first, or None when a bit is unknown or out of order."""
    bits = text[::-1]
    if set(bits) - set("01"):
        return None
    code = bits.count("1")
    return code if bits[:code] == "1" * code else None


def number(text):
    return int(text, 2) if set(text) <= set("01") else None


def read(dut):
    texts = {name: str(getattr(dut, name).value) for name in OUTPUTS}
    unknown = [f"{name}[{bit}]" for name, text in texts.items()
               for bit, level in enumerate(reversed(text)) if level not in "01"]
    return {
        "band": thermometer(texts["band_therm"]),
        "fine": thermometer(texts["fine_therm"]),
        "trims": [number(texts[f"trim{k}"]) for k in range(4)],
        "qsel": number(texts["qsel"]) or 0,
        "qswap": texts["qswap"] == "1",
        "qen": texts["qen"] == "1",
        "locked": texts["locked"] == "1",
        "cal_done": texts["cal_done"] == "1",
        "cal_fail": texts["cal_fail"] == "1",
        "restart": texts["restart"] == "1",
        "unknown": unknown,
    }


def port(dut, name):
    """A port that some versions of the logic have, or None."""
    try:
        return getattr(dut, name)
    except AttributeError:
        return None


async def until(time_ps):
    now = get_sim_time("ps")
    target = round(time_ps)
    if target > now:
        await Timer(target - now, unit="ps")


@cocotb.test()
async def closed_loop(dut):
    scenario = Scenario.load(os.environ["RENQUAD_SCENARIO"])
    loop = Loop(scenario)

    # RESET
    dut.clk_div.value = 0
    dut.rst_n.value = 0
    dut.decision.value = 0
    dut.qcmp.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    divider_reset = port(dut, "div_rst")
    if divider_reset is not None:
        divider_reset.value = 1
    harmonic = port(dut, "one_period")
    if harmonic is not None:
        harmonic.value = 1
    await Timer(1, unit="ns")
    loop.unknown_bits |= set(read(dut)["unknown"])

    # DIVIDED CYCLES
    while not loop.done:
        plan = loop.plan()
        if plan.standby:
            # The sequencer resets the decision register and holds the divider before it collapses
            # the receiver, and releases the divider three receiver cycles before the gate opens.
            dut.decision.value = loop.pin
            if divider_reset is not None:
                divider_reset.value = 1
            if harmonic is not None:
                harmonic.value = 1
        if plan.restart and divider_reset is not None:
            # The gate's drain after a restart request: div_rst resets the decision register and
            # clears the harmonic cell, which holds one_period high meanwhile.
            await until(plan.restart[0])
            divider_reset.value = 1
            dut.decision.value = loop.pin
            if harmonic is not None:
                harmonic.value = 1
            await until(plan.restart[1])
            divider_reset.value = 0
        if divider_reset is not None and divider_reset.value == 1 and dut.rst_n.value == 1:
            await until(plan.rise_ps - 3 * loop.clock.period_ps)
            divider_reset.value = 0
        await until(plan.rise_ps)
        dut.clk_div.value = 1
        await Timer(READ_PS, unit="ps")
        decision = loop.observe(read(dut))
        dut.qcmp.value = loop.qcmp()
        if plan.reset and dut.rst_n.value == 1:
            await until(plan.between_ps)
            dut.rst_n.value = 0
            if divider_reset is not None:
                divider_reset.value = 1

        await until(plan.fall_ps)
        dut.clk_div.value = 0
        if not plan.reset:
            dut.rst_n.value = 1
        if plan.write:
            dut.reg_we.value = 1
            dut.reg_addr.value, dut.reg_wdata.value = plan.write
        else:
            dut.reg_we.value = 0

        await until(plan.load_ps)
        dut.decision.value = decision
        if harmonic is not None:
            # The cell holds one_period high while div_rst is.
            held = divider_reset is not None and divider_reset.value == 1
            harmonic.value = 1 if held else loop.one_period

    with open(os.environ["RENQUAD_RECORD"], "w") as handle:
        json.dump(loop.result(), handle)

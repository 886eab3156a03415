# ============================================================================
# reset_state.py  Outputs known after reset with tap and feedback stopped
# ============================================================================

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import INPUTS_AT_REST, OUTPUTS, number, reference_clocks

RESET_CYCLES = 5
RUN_CYCLES = 1300        # through bias, start, trim and a search on a dead tap


@cocotb.test()
async def reset_state(dut):
    """Every output and every register read, each cycle, with the oscillator off."""
    unknown = {}
    instants = 0

    def look(moment):
        nonlocal instants
        instants += 1
        for name in OUTPUTS:
            if number(getattr(dut, name)) is None and name not in unknown:
                unknown[name] = moment

    try:
        # Inputs at rest; tap and feedback never toggle
        for name, value in INPUTS_AT_REST:
            getattr(dut, name).value = value
        reference_clocks(dut)

        # In reset
        await Timer(1, unit="ns")
        look("1 ns into reset")
        for _ in range(RESET_CYCLES):
            await FallingEdge(dut.reference)
            look(f"{get_sim_time(unit='ns'):.0f} ns, in reset")
        dut.reset_n.value = 1

        # Released, each cycle
        for _ in range(RUN_CYCLES):
            await FallingEdge(dut.reference)
            look(f"{get_sim_time(unit='ns'):.0f} ns")

        # Every register
        for address in range(16):
            await FallingEdge(dut.reference)
            dut.addr.value = address
            await RisingEdge(dut.reference)
            await FallingEdge(dut.reference)
            if number(dut.rdata) is None:
                unknown.setdefault(f"rdata of register {address}", f"{get_sim_time(unit='ns'):.0f} ns")
            instants += 1
    finally:
        with open(os.environ["RESET_RESULTS"], "w") as handle:
            json.dump({"unknown": unknown, "instants": instants}, handle)

# ============================================================================
# startup.py  Cold start of the logic around fitted loop parameters
# ============================================================================

import json
import os

import cocotb

from artoq import model
from harness import DITHER, DOUBLER, FRACTIONAL, Loop, word

LIMIT = 4000             # cycles, 40 us


@cocotb.test()
async def cold_start(dut):
    """Reset to lock on one corner's fitted parameters; the time in microseconds.

    With a channel given, its word is written with the doubler and dither on before
    the sequence starts again from the MODE write; the time still runs from reset.
    """
    result = {"lock_time_us": None}
    try:
        loop = Loop(dut, model.Parameters.load(os.environ["LOOP_PARAMETERS"]))
        await loop.start()
        channel = os.environ.get("LOOP_CHANNEL")
        if channel:
            integer, fraction = word(float(channel))
            await loop.program(integer, fraction, FRACTIONAL | DOUBLER | DITHER)
        record = await loop.until(lambda record: record["locked"] == 1, LIMIT)
        if record is not None:
            result["lock_time_us"] = loop.microseconds(record)
        result["band"] = loop.records[-1]["band"]
        result["trim"] = loop.records[-1]["trim"]
        result["status"] = loop.status
        result["fractional"] = loop.records[-1]["fractional"]
    finally:
        with open(os.environ["STARTUP_RESULTS"], "w") as handle:
            json.dump(result, handle)

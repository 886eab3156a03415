# ============================================================================
# harness.py  Loop model closed around the logic in cocotb
# ============================================================================

import dataclasses
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from artoq import model

PERIOD_NS = 10
DETECTOR_CYCLES = 20          # peak detector settles in 200 ns
OUTSIDE_DELAY_PS = 1000       # PFD window flop, about 1 ns after the edge

# Registers
CONTROL, BAND, TRIM, AMPLITUDE, PUMP, STATUS, COUNT, IDENTITY = range(8)
START, RELOCK, BAND_OVERRIDE, TRIM_OVERRIDE = 1, 2, 4, 8

# Steps in STATUS[7:5]
BIAS, STARTUP, TRIMMING, SEARCH, RELEASE, LOCKED, LOST, PARKED = range(8)
STEP_NAMES = ("bias", "start", "trim", "search", "release", "locked", "lost", "parked")

OUTPUTS = ("bias_enable", "oscillator_enable", "band", "trim", "amplitude", "pump",
           "hold", "locked", "search_fail", "lock_fail", "lock_lost", "rdata")


def number(handle):
    """Integer value of a port, or None when any bit is x or z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def signed8(value):
    return value - 256 if value >= 128 else value


# ---------------------------------------------------------------- checks

class Checks:
    """Named checks of one case; a check never reached counts as a miss."""

    def __init__(self, case, names):
        self.case = case
        self.names = list(names)
        self.results = {}

    def check(self, name, passed, detail=""):
        if name not in self.names:
            raise KeyError(f"{self.case}: check {name} is not declared")
        self.results[name] = (bool(passed), str(detail))
        return bool(passed)

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        with open(path, "a") as handle:
            for name in self.names:
                passed, detail = self.results.get(name, (False, "not reached"))
                handle.write(json.dumps({"case": self.case, "check": name,
                                         "passed": passed, "detail": detail}) + "\n")


# ---------------------------------------------------------------- loop

class Loop:
    """Reference clock, the Plant and the logic's ports, a reference cycle at a time.

    At each rising reference edge the logic's outputs set the Plant, which is advanced one
    cycle; its feedback and tap edges are then driven at their own times (1 ps), the PFD's
    window flag 1 ns after the edge and the peak detector's flag 200 ns late.
    """

    def __init__(self, dut, parameters, tap_phase=0.0, tap_rate=1.0):
        self.dut = dut
        self.parameters = parameters
        self.plant = model.Plant(parameters)
        self.plant.tap_phase = tap_phase
        self.plant.tap_rate = tap_rate
        self.records = []
        self.high_queue = [False] * DETECTOR_CYCLES
        self.swallowed = set()          # cycles whose feedback pulse is dropped
        self.outside_forced = None      # cycle index -> bool, ORed with the PFD
        self.high_forced = None         # (cycle index, detector flag) -> flag driven
        self.release_cycle = None
        self.tick = Event()
        self.unknown = set()
        self.watched = STATUS           # address held between bus accesses
        self.status = 0
        self.count = None

    # ------------------------------------------------ start and reset

    async def start(self):
        dut = self.dut
        for name, value in (("reset_n", 0), ("tap", 0), ("feedback", 0), ("high", 0),
                            ("outside", 0), ("addr", STATUS), ("wdata", 0), ("write", 0),
                            ("reference_delayed", 0), ("window_high", 0), ("window_low", 0)):
            getattr(dut, name).value = value
        Clock(dut.reference, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self._delayed_reference())
        cocotb.start_soon(self._drive())
        await self.reset()

    async def _delayed_reference(self):
        """The doubler's delay line: the reference a quarter period late."""
        await Timer(PERIOD_NS * 250, unit="ps")
        Clock(self.dut.reference_delayed, PERIOD_NS, unit="ns").start()

    async def reset(self, cycles=5):
        """Reset held for some cycles, released on a falling edge.

        The bus ignores writes until the reference domain's reset synchroniser has
        released, two cycles after reset_n rises, so this returns three cycles later.
        """
        await FallingEdge(self.dut.reference)
        self.dut.reset_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.reference)
        self.dut.reset_n.value = 1
        self.release_cycle = len(self.records)
        for _ in range(3):
            await FallingEdge(self.dut.reference)

    # ------------------------------------------------ driver

    async def _drive(self):
        dut = self.dut
        plant = self.plant
        while True:
            await RisingEdge(dut.reference)
            await ReadOnly()
            now = int(get_sim_time(unit="ps"))
            values = {name: number(getattr(dut, name)) for name in OUTPUTS}
            for name, value in values.items():
                if value is None:
                    self.unknown.add(name)
            address = number(dut.addr)
            if address == STATUS and values["rdata"] is not None:
                self.status = values["rdata"]
            elif address == COUNT and values["rdata"] is not None:
                self.count = signed8(values["rdata"])

            # Plant follows the logic
            known = {name: (0 if value is None else value) for name, value in values.items()}
            plant.band = known["band"]
            plant.trim = known["trim"]
            plant.hold = bool(known["hold"]) or values["hold"] is None
            plant.pump_code = known["pump"]
            plant.enabled = bool(known["oscillator_enable"] and known["bias_enable"])
            cycle = plant.cycle(now * 1e-12)

            index = len(self.records)
            self.high_queue.append(cycle.high)
            high = self.high_queue.pop(0)
            if self.high_forced is not None:
                high = bool(self.high_forced(index, high))
            outside = cycle.outside
            if self.outside_forced is not None:
                outside = outside or bool(self.outside_forced(index))

            record = dict(values)
            record.update(index=index, time=now * 1e-12, status=self.status,
                          step=self.status >> 5, count=self.count, vctrl=cycle.vctrl,
                          frequency=cycle.frequency, error=cycle.error,
                          outside=outside, high=high, feedback_edges=len(cycle.feedback_edges))
            self.records.append(record)

            # Edges and flags of this cycle
            events = [(now + OUTSIDE_DELAY_PS, dut.outside, int(outside)),
                      (now + OUTSIDE_DELAY_PS, dut.high, int(high))]
            if index not in self.swallowed:
                events += [(round(at * 1e12), dut.feedback, level) for at, level in cycle.feedback_edges]
            events += [(round(at * 1e12), dut.tap, level) for at, level in cycle.tap_edges]
            events.sort(key=lambda event: event[0])
            cocotb.start_soon(self._play(now, events))

            tick, self.tick = self.tick, Event()
            tick.set()

    @staticmethod
    async def _play(now, events):
        for at, handle, level in events:
            delay = max(at, now + 1) - int(get_sim_time(unit="ps"))
            if delay > 0:
                await Timer(delay, unit="ps")
            handle.value = level

    # ------------------------------------------------ waiting

    async def next_cycle(self):
        await self.tick.wait()
        return self.records[-1]

    async def cycles(self, count):
        for _ in range(count):
            await self.next_cycle()
        return self.records[-1]

    async def until(self, predicate, limit):
        """The first record within limit cycles for which predicate holds, or None."""
        for _ in range(limit):
            record = await self.next_cycle()
            if predicate(record):
                return record
        return None

    # ------------------------------------------------ bus

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.reference)
        dut.addr.value = address
        dut.wdata.value = value
        dut.write.value = 1
        await FallingEdge(dut.reference)
        dut.write.value = 0
        dut.addr.value = self.watched

    async def read(self, address):
        """Register value, or None when unknown."""
        dut = self.dut
        await FallingEdge(dut.reference)
        dut.addr.value = address
        await RisingEdge(dut.reference)
        await FallingEdge(dut.reference)
        value = number(dut.rdata)
        dut.addr.value = self.watched
        return value

    async def watch(self, address):
        """Hold the bus on one register, recorded every cycle (STATUS or COUNT)."""
        await FallingEdge(self.dut.reference)
        self.watched = address
        self.dut.addr.value = address

    # ------------------------------------------------ record queries

    def since_release(self):
        return self.records[self.release_cycle:]

    def microseconds(self, record):
        return (record["index"] - self.release_cycle) * PERIOD_NS * 1e-3

    def steps(self):
        """(step, first cycle after release, cycles) for each run of one step."""
        runs = []
        for record in self.since_release():
            if runs and runs[-1][0] == record["step"]:
                runs[-1][2] += 1
            else:
                runs.append([record["step"], record["index"] - self.release_cycle, 1])
        return [tuple(run) for run in runs]


# ---------------------------------------------------------------- parameters

def shifted(parameters, hertz):
    """Every band moved by the same frequency."""
    return dataclasses.replace(parameters, bands=parameters.bands + hertz)


def closest_band(parameters, target=model.TARGET):
    errors = [abs(model.frequency(parameters, band, parameters.vmid) - target)
              for band in range(parameters.bands.shape[0])]
    return min(range(len(errors)), key=errors.__getitem__)


def calibrated_trim(parameters):
    """Highest trim code whose amplitude is at or below the set point, or 0."""
    short = [code for code, amplitude in enumerate(parameters.amplitude) if amplitude <= parameters.setpoint]
    return max(short, default=0)

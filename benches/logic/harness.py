# ============================================================================
# harness.py  Loop model closed around the logic in cocotb
# ============================================================================

import collections
import dataclasses
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from artoq import model, modulator

PERIOD_NS = 10
PERIOD_PS = PERIOD_NS * 1000
DETECTOR_CYCLES = 20          # peak detector settles in 200 ns
OUTSIDE_DELAY_PS = 1000       # PFD window flop, about 1 ns after the edge
DOUBLER_DELAY_PS = 2500       # doubler's delay line, a quarter period
LINE_ENDS_PS = (1850, 4100)   # the same line over the corners, 0.74 to 1.63 times
CROSSING_SETTLE_PS = 2000     # a routed flop and compare at slow, 1.65 ns, and setup
COMPARATOR_DELAY_PS = 3000    # window comparators on vctrl
WINDOW_SPAN = 0.3             # comparator thresholds from vmid, V
INTEGER_MODULUS = 32
STREAM_CYCLES = 1 << 16       # mirror's stream kept for late modulus loads

# Registers
CONTROL, BAND, TRIM, AMPLITUDE, PUMP, STATUS, COUNT, IDENTITY = range(8)
INTEGER, FRACTION0, FRACTION1, FRACTION2, MODE, WINDOW = range(8, 14)
START, RELOCK, BAND_OVERRIDE, TRIM_OVERRIDE = 1, 2, 4, 8

# MODE bits
FRACTIONAL, DOUBLER, SPREAD, DITHER = 1, 2, 4, 8

# Steps in STATUS[7:5]
BIAS, STARTUP, TRIMMING, SEARCH, RELEASE, LOCKED, LOST, PARKED = range(8)
STEP_NAMES = ("bias", "start", "trim", "search", "release", "locked", "lost", "parked")

OUTPUTS = ("bias_enable", "oscillator_enable", "band", "trim", "amplitude", "pump",
           "hold", "locked", "search_fail", "lock_fail", "lock_lost", "rdata",
           "modulus", "fractional", "doubler")
INPUTS_AT_REST = (("reset_n", 0), ("tap", 0), ("feedback", 0), ("high", 0), ("outside", 0),
                  ("window_high", 0), ("window_low", 0), ("reference_delayed", 0),
                  ("addr", STATUS), ("wdata", 0), ("write", 0))


def number(handle):
    """Integer value of a port, or None when any bit is x or z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def signed8(value):
    return value - 256 if value >= 128 else value


def reference_clocks(dut, duty=0.5, delay_ps=DOUBLER_DELAY_PS):
    """The reference and its copy through the doubler's delay line, with one duty."""
    high = {} if duty == 0.5 else {"period_high": duty * PERIOD_NS}
    reference = Clock(dut.reference, PERIOD_NS, unit="ns", **high)
    delayed = Clock(dut.reference_delayed, PERIOD_NS, unit="ns", **high)
    reference.start()

    async def late():
        await Timer(delay_ps, unit="ps")
        delayed.start()

    cocotb.start_soon(late())
    return [reference, delayed]


def word(hertz, doubler=True):
    """(INT, FRAC) of the channel nearest hertz, against 200 MHz with the doubler."""
    reference = 1e9 / PERIOD_NS
    compared = 2 * reference if doubler else reference
    value = round(hertz / compared * 2 ** 24)
    return value >> 24, value & 0xFFFFFF


async def write(dut, address, value, watched=STATUS):
    """One register write, the bus then left on the watched address."""
    await FallingEdge(dut.reference)
    dut.addr.value = address
    dut.wdata.value = value
    dut.write.value = 1
    await FallingEdge(dut.reference)
    dut.write.value = 0
    dut.addr.value = watched


async def program(dut, integer, fraction, mode, watched=STATUS):
    """INT, FRAC and then MODE, which takes the word and restarts the sequence."""
    await write(dut, INTEGER, integer, watched)
    for byte, address in enumerate((FRACTION0, FRACTION1, FRACTION2)):
        await write(dut, address, (fraction >> (8 * byte)) & 0xFF, watched)
    await write(dut, MODE, mode, watched)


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


# ---------------------------------------------------------------- crossings

class Crossings:
    """Settling of each signal that crosses from the delayed reference's domain
    into the reference's, before the reference edge that reads it.

    The simulation has no gate delays, so a crossing's path at the slow corner
    is judged by the time from each change of its source flop to the next
    reading edge, against CROSSING_SETTLE_PS. The sources come from Yosys's
    netlist of the same logic (domains.py), listed by the runner.
    """

    def __init__(self, dut):
        self.dut = dut
        path = os.environ.get("LOGIC_CROSSINGS")
        if not path:
            raise RuntimeError("LOGIC_CROSSINGS is not set")
        with open(path) as handle:
            self.sources = [tuple(entry) for entry in json.load(handle)]
        self.changed = {}
        self.least = {}             # (signal, edge) -> least time from a change to its edge, ps

    def start(self):
        for name, edge in self.sources:
            handle = self.dut
            for part in name.split("."):
                handle = getattr(handle, part)
            cocotb.start_soon(self._changes(name, handle))
            cocotb.start_soon(self._edges(name, edge))

    async def _changes(self, name, handle):
        while True:
            await handle.value_change
            self.changed[name] = int(get_sim_time(unit="ps"))

    async def _edges(self, name, edge):
        reference = self.dut.reference
        last = None
        while True:
            await (RisingEdge(reference) if edge == "rising" else FallingEdge(reference))
            now = int(get_sim_time(unit="ps"))
            changed = self.changed.get(name)
            if changed is not None and (last is None or changed > last):
                key = (name, edge)
                self.least[key] = min(self.least.get(key, now - changed), now - changed)
            last = now

    def check(self, checks):
        """The crossing_settled check: every source seen to change, each settled in time."""
        settled = bool(self.sources) and len(self.least) == len(self.sources) \
            and all(margin >= CROSSING_SETTLE_PS for margin in self.least.values())
        parts = [f"{name} {self.least[(name, edge)] / 1e3:.2f} ns before the {edge} edge"
                 if (name, edge) in self.least else f"{name} never changed"
                 for name, edge in self.sources]
        checks.check("crossing_settled", settled,
                     (", ".join(parts) if parts else "no crossing found")
                     + f", {CROSSING_SETTLE_PS / 1e3:.1f} ns needed")


# ---------------------------------------------------------------- modulus

class ModulusFeed:
    """The logic's modulus, read just after each feedback rising edge, as the plant's source.

    The value read after edge k sets cycle k+1, so the plant pops one value as each cycle
    starts. A pulse dropped on the logic's input is still read, since the divider loads
    what the logic holds. The plant runs a whole comparison period ahead, so when two
    rising edges fall in one period the second needs a value the logic has not yet made.
    That load is counted as late and takes the mirror's value at the logic's place in its
    stream (or the value held, before the stream starts or with no word programmed); the
    logic's own value, read later, is checked against it and then dropped.
    """

    def __init__(self):
        self.queue = collections.deque()
        self.guesses = collections.deque()
        self.held = INTEGER_MODULUS
        self.expected = None
        self.late = []              # record index of each late load
        self.wrong = []             # record index of each late load that the logic contradicted
        self.index = 0
        self.restart()

    def expect(self, w0, mode):
        """The word and mode just programmed, for late loads."""
        self.expected = modulator.stream(w0, mode, STREAM_CYCLES)

    def restart(self):
        """Fed from here on: the next cycle takes the value the logic holds now."""
        self.queue = collections.deque([self.held])
        self.guesses = collections.deque()
        self.produced = 0
        self.started = self.held != INTEGER_MODULUS

    def _guess(self):
        place = self.produced + len(self.guesses)
        if self.expected is None or not self.started or place >= len(self.expected):
            return self.held
        return int(self.expected[place])

    def __call__(self):
        if self.queue:
            return self.queue.popleft()
        value = self._guess()
        self.guesses.append((value, self.index))
        self.late.append(self.index)
        return value

    def read(self, value, played=True):
        if value is None:
            value = self.held
        self.held = value
        if played:
            self.started = self.started or value != INTEGER_MODULUS
            self.produced += self.started
        if self.guesses:
            guess, index = self.guesses.popleft()
            if guess != value:
                self.wrong.append(index)
        else:
            self.queue.append(value)


# ---------------------------------------------------------------- loop

class Loop:
    """Reference clock, the Plant and the logic's ports, a reference cycle at a time.

    At each rising reference edge the logic's outputs set the Plant, which is advanced one
    cycle; its feedback and tap edges are then driven at their own times (1 ps), the PFD's
    window flag 1 ns after the edge and the peak detector's flag 200 ns late. With the
    logic's doubler on, the Plant is advanced to the falling reference edge and again,
    at that edge, to the next rising one, so each call holds one PFD comparison. The
    window comparators follow the Plant's vctrl at the end of each call, 3 ns late.
    """

    def __init__(self, dut, parameters, tap_phase=0.0, tap_rate=1.0, duty=None, delay_ps=DOUBLER_DELAY_PS):
        self.dut = dut
        self.parameters = parameters
        self.duty = parameters.reference_duty if duty is None else duty
        self.delay_ps = delay_ps
        self.high_ps = round(self.duty * PERIOD_PS)
        self.plant = model.Plant(parameters)
        self.plant.tap_phase = tap_phase
        self.plant.tap_rate = tap_rate
        self.feed = ModulusFeed()
        self.records = []
        self.high_queue = [False] * DETECTOR_CYCLES
        self.swallowed = set()          # cycles whose feedback pulse is dropped
        self.dropped = {}               # cycle -> pulses dropped from its first, doubler on
        self.outside_forced = None      # cycle index -> bool, ORed with the PFD
        self.high_forced = None         # (cycle index, detector flag) -> flag driven
        self.drifted = None             # Parameters the Plant takes when hold first falls
        self.release_cycle = None
        self.tick = Event()
        self.unknown = set()
        self.watched = STATUS           # address held between bus accesses
        self.status = 0
        self.count = None
        self.clocks = []
        self._pulses = 0
        self._inside = False

    # ------------------------------------------------ start and reset

    async def start(self):
        dut = self.dut
        for name, value in INPUTS_AT_REST:
            getattr(dut, name).value = value
        self.clocks = reference_clocks(dut, self.duty, self.delay_ps)
        cocotb.start_soon(self._drive())
        await self.reset()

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
            if self.drifted is not None and not plant.hold:
                plant.parameters, self.drifted = self.drifted, None
            fractional = bool(known["fractional"])
            if fractional and plant.modulus is None:
                self.feed.restart()
            plant.modulus = self.feed if fractional else None
            plant.fractional = fractional
            plant.doubler = bool(known["doubler"])

            index = len(self.records)
            self.feed.index = index
            if plant.doubler:
                self._pulses += self.dropped.get(index, 0) + (index in self.swallowed)
                falling = now + self.high_ps
                first = plant.cycle(now * 1e-12, end=falling * 1e-12)
                self._schedule(now, falling, first, index, first=True)
                await FallingEdge(dut.reference)
                second = plant.cycle(falling * 1e-12, end=(now + PERIOD_PS) * 1e-12)
                self._schedule(falling, now + PERIOD_PS, second, index, first=False)
                halves = [first, second]
            else:
                cycle = plant.cycle(now * 1e-12)
                self._schedule(now, now + PERIOD_PS, cycle, index, first=True)
                halves = [cycle]

            last = halves[-1]
            record = dict(values)
            record.update(index=index, time=now * 1e-12, status=self.status,
                          step=self.status >> 5, count=self.count, vctrl=last.vctrl,
                          frequency=last.frequency, error=halves[0].error,
                          errors=[half.error for half in halves],
                          outside=self._outside, high=self._high,
                          window_high=last.vctrl > self.parameters.vmid + WINDOW_SPAN,
                          window_low=last.vctrl < self.parameters.vmid - WINDOW_SPAN,
                          feedback_edges=sum(len(half.feedback_edges) for half in halves),
                          late=len(self.feed.late))
            self.records.append(record)

            tick, self.tick = self.tick, Event()
            tick.set()

    def _schedule(self, now, end, cycle, index, first):
        """Drive one Plant call's edges and flags, each at its own time."""
        dut = self.dut
        events = []
        if first:
            self.high_queue.append(cycle.high)
            high = self.high_queue.pop(0)
            if self.high_forced is not None:
                high = bool(self.high_forced(index, high))
            self._high = high
            self._outside = False
            events.append((now + OUTSIDE_DELAY_PS, dut.high, int(high)))
        outside = cycle.outside
        if self.outside_forced is not None:
            outside = outside or bool(self.outside_forced(index))
        self._outside = self._outside or outside
        events.insert(0, (now + OUTSIDE_DELAY_PS, dut.outside, int(outside)))

        # Feedback; with the doubler on, whole pulses are dropped from the cycle's first
        # rising edge, else every edge of a swallowed cycle
        for at, level in cycle.feedback_edges:
            moment = round(at * 1e12)
            played = True
            if self.plant.doubler:
                if level == 1 and self._pulses:
                    self._pulses -= 1
                    self._inside, played = True, False
                elif level == 0 and self._inside:
                    self._inside, played = False, False
            elif index in self.swallowed:
                played = False
            if played:
                events.append((moment, dut.feedback, level))
            if level == 1:
                events.append((moment + 1, None, played))
        events += [(round(at * 1e12), dut.tap, level) for at, level in cycle.tap_edges]

        # Window comparators on vctrl
        vmid = self.parameters.vmid
        events.append((end + COMPARATOR_DELAY_PS, dut.window_high, int(cycle.vctrl > vmid + WINDOW_SPAN)))
        events.append((end + COMPARATOR_DELAY_PS, dut.window_low, int(cycle.vctrl < vmid - WINDOW_SPAN)))
        events.sort(key=lambda event: event[0])
        cocotb.start_soon(self._play(now, events))

    async def _play(self, now, events):
        for at, handle, level in events:
            delay = max(at, now + 1) - int(get_sim_time(unit="ps"))
            if delay > 0:
                await Timer(delay, unit="ps")
            if handle is None:
                self.feed.read(number(self.dut.modulus), level)
            else:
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
        await write(self.dut, address, value, self.watched)

    async def program(self, integer, fraction, mode):
        self.feed.expect(modulator.word(integer, fraction), mode)
        await program(self.dut, integer, fraction, mode, self.watched)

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

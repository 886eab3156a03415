# ============================================================================
# model.py  Edge-by-edge loop model and its linear analysis
# ============================================================================

import bisect
import dataclasses
import functools
import json
import math
from dataclasses import dataclass, field

import numpy as np

from artoq import measure

PUMP_SCALE = (0.75, 1.0, 1.25, 1.5)
ARRAYS = ("controls", "bands", "pump_controls", "pump_up", "pump_down", "pump_leakage", "amplitude")

TARGET = 3.2e9
COUNT_CYCLES = 128
COUNT_NOMINAL = 512
CHECK_CYCLES = 256
CHECK_NOMINAL = 1024
CHECK_LIMIT = 16                        # check counts that fail the search, 50 MHz
SUBSTEPS = 64


# ---------------------------------------------------------------- parameters

@dataclass(kw_only=True)
class Parameters:
    """One corner's fitted loop, plain floats and numpy arrays.

    The pump's switched currents add to its leakage, which flows at every instant, so a
    bench that measures the net current with a switch on subtracts the leakage first.
    """
    corner: str = "tt"
    vdd: float = 1.8
    reference_hz: float = 100e6
    divide: int = 32                    # fb = fout/32, tap = fout/16
    controls: np.ndarray                # band table's control voltages, ascending, V
    bands: np.ndarray                   # (8, len(controls)) frequency of band k, Hz
    pump_controls: np.ndarray           # pump table's control voltages, V
    pump_up: np.ndarray                 # switched up current into vctrl at code 1, A
    pump_down: np.ndarray               # switched down current out of vctrl at code 1, A
    pump_leakage: np.ndarray            # net current into vctrl, switches off, A
    reset_overlap: float                # both switches on after each comparison, s
    gain_up: float = 1.0                # charge per offset over Icp, reference leading
    gain_down: float = 1.0              # the same, feedback leading
    window: float = 1e-9                # longer PFD pulse sets outside, s
    resistor: float                     # filter zero resistor, ohm
    c1: float                           # filter zero capacitor, F
    c2: float                           # everything on vctrl, drawn and parasitic, F
    tuning_resistance: float            # varactor gate bias resistor Rb, ohm
    tuning_series: float                # series MIM Cs, F
    tuning_varactor: float              # varactor Cv, F
    amplitude: np.ndarray               # tank amplitude at each trim code, V peak a side
    setpoint: float = 0.45
    vmid: float = 0.9

    # Fractional mode; the planned values until their blocks are drawn
    reference_duty: float = 0.5         # reference high time over its period
    doubler_delay: float = 2.5e-9       # doubler's delay line, planned, s
    prescaler_delay: float = 60e-12     # 2/3 cell, oscillator edge to its output, planned, s
    divider_delay: float = 150e-12      # divider output retimed by the prescaler, planned, s
    r3: float = 21.2e3                  # third pole at 25 MHz, series to the oscillator, planned, ohm
    c3: float = 0.3e-12                 # oscillator side of R3, counted in c2, planned, F
    offset_current: float = 5e-6        # drawn from vctrl in fractional mode, planned, A
    fractional_scale: float = 0.5       # pump current in fractional mode over its code's

    def __post_init__(self):
        for name in ARRAYS:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        if self.bands.ndim != 2 or self.bands.shape[1] != self.controls.size:
            raise ValueError("bands must hold one row of len(controls) for each band")
        if np.any(np.diff(self.controls) <= 0) or np.any(np.diff(self.pump_controls) <= 0):
            raise ValueError("control voltages must ascend")
        for name in ("pump_up", "pump_down", "pump_leakage"):
            if getattr(self, name).shape != self.pump_controls.shape:
                raise ValueError(f"{name} must match pump_controls")
        if not 0 < self.c3 < self.c2 or self.r3 <= 0:
            raise ValueError("the third pole needs r3 > 0 and 0 < c3 < c2")
        if not 0 < self.reference_duty < 1:
            raise ValueError("the reference duty must lie between 0 and 1")

    def save(self, path):
        record = dataclasses.asdict(self)
        for name in ARRAYS:
            record[name] = getattr(self, name).tolist()
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


def nominal(corner="tt"):
    """Plan values: 8 bands, 190 MHz/V near 3.2 GHz, 75 MHz a band step, 100 uA pump.

    The tank is one side's 3.715 nH against C(k, v) = C3 + (k - 3) Cu - Sv (v - 0.9), with Cu
    and Sv set for 75 MHz and 190 MHz/V at 3.2 GHz, so gain and step scale with f cubed
    across the bands. Band 3 locks at 0.97 V. A 75 MHz step at that gain makes the bands
    cover 2.87 to 3.53 GHz over 0.5 to 1.3 V, wider than the oscillator's own 60 MHz steps.
    """
    from artoq import spice
    vdd = float(spice.corners()[corner]["vdd"])

    # Tank
    inductance = 3.715e-9
    omega = 2 * np.pi * TARGET
    side = 1 / (omega ** 2 * inductance)
    unit = 2 * 75e6 / TARGET * side
    slope = 2 * 190e6 / TARGET * side
    band3 = 1 / ((2 * np.pi * (TARGET - 0.07 * 190e6)) ** 2 * inductance)
    controls = np.round(np.arange(0.0, 1.8001, 0.05), 4)
    swing = np.clip(controls, 0.2, 1.6) - 0.9                   # varactor saturates beyond
    bands = np.array([
        1 / (2 * np.pi * np.sqrt(inductance * (band3 + (k - 3) * unit - slope * swing)))
        for k in range(8)])

    # Pump
    pump_controls = np.round(np.linspace(0.0, vdd, 37), 6)
    headroom = 0.3
    pump_up = 100e-6 * np.clip((vdd - 0.05 - pump_controls) / headroom, 0, 1)
    pump_down = 100e-6 * np.clip((pump_controls - 0.05) / headroom, 0, 1)

    return Parameters(
        corner=corner, vdd=vdd,
        controls=controls, bands=bands,
        pump_controls=pump_controls, pump_up=pump_up, pump_down=pump_down,
        pump_leakage=np.zeros_like(pump_controls),
        reset_overlap=200e-12,
        resistor=22.3e3, c1=16.0e-12, c2=0.84e-12,
        tuning_resistance=20e3, tuning_series=170e-15, tuning_varactor=100e-15,
        amplitude=np.linspace(0.25, 0.80, 16))


def frequency(parameters, band, vctrl):
    """Oscillator frequency of a band, interpolated in the table, flat outside it (Hz)."""
    value = np.interp(vctrl, parameters.controls, parameters.bands[band])
    return float(value) if np.ndim(value) == 0 else value


# ---------------------------------------------------------------- plant

class _Table:
    """Scalar piecewise-linear lookup, flat outside, without numpy's call cost."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]

    def __call__(self, value):
        x, y = self.x, self.y
        if value <= x[0]:
            return y[0]
        if value >= x[-1]:
            return y[-1]
        i = bisect.bisect_right(x, value)
        share = (value - x[i - 1]) / (x[i] - x[i - 1])
        return y[i - 1] + share * (y[i] - y[i - 1])


@dataclass
class Cycle:
    """What one reference cycle of the plant showed."""
    feedback_edges: list = field(default_factory=list)  # (time, level) of fb, in order
    tap_edges: list = field(default_factory=list)       # (time, level) of tap, in order
    outside: bool = False               # a PFD pulse outlasted the window
    high: bool = False                  # peak detector, amplitude above setpoint
    vctrl: float = math.nan             # at the end of the cycle, V
    frequency: float = math.nan         # oscillator at the end, Hz (0 while disabled)
    error: float = math.nan             # fb rising edge less this cycle's reference edge, s


@functools.cache
def _fractions(steps):
    """Substep points of a segment as shares of its length, for the fractional runs."""
    return np.linspace(0.0, 1.0, steps + 1)


class _Filter:
    """One configuration of the filter and tuning path in modal form: the pump feeds
    node `pump`, the tuning pair sits behind node `oscillator`, and node `tuning` is the
    pair's own state."""

    def __init__(self, system, pump, oscillator, tuning, capacitance, period, share):
        rates, vectors = np.linalg.eig(system)
        if np.max(np.abs(rates.imag)) > 0 or np.linalg.cond(vectors) > 1e8:
            raise ValueError("filter and tuning poles coincide; the modal form does not apply")
        rates = rates.real
        vectors = vectors.real
        inverse = np.linalg.inv(vectors)
        feed = np.zeros(len(system))
        feed[pump] = 1 / capacitance
        self.size = len(system)
        self.vectors = vectors
        self.inverse = inverse
        self.rates = [float(rate) if abs(rate) * period > 1e-12 else 0.0 for rate in rates]
        self.rate_array = np.asarray(self.rates)
        self.input = [float(value) for value in inverse @ feed]
        self.vctrl_row = [float(value) for value in vectors[pump]]
        self.seen_row = [float(value) for value in share * vectors[oscillator] + (1 - share) * vectors[tuning]]

    def modes_for(self, voltages):
        voltages = np.array(np.broadcast_to(np.asarray(voltages, dtype=float), (self.size,)))
        return [float(value) for value in self.inverse @ voltages]

    def voltages(self, modes):
        return self.vectors @ np.asarray(modes, dtype=float)


class Plant:
    """Oscillator, dividers, tri-state PFD, pump and filter, advanced edge by edge.

    The filter state is [vctrl on C2, voltage on C1, tuning state], integrated exactly in
    its modes between events for a piecewise-constant pump current. The oscillator sees
    a vctrl + (1 - a) x, where x follows vctrl through the tuning pole and a = Cs/(Cs + Cv),
    which is the pair (1 + s Rb Cs)/(1 + s Rb (Cs + Cv)). The phase is counted in
    oscillator cycles: fb rises where it passes a multiple of N = 32 and toggles every 16,
    the tap toggles every 8 (shifted by tap_phase of a 16-cycle tap period, spaced
    8/tap_rate). Started at phase 0, the plant's first fb edge comes after 32 cycles, which is
    where a first reference edge puts it in lock. A reference edge must not come before the
    plant's own time, the end of the last cycle.

    With `fractional` set, R3 takes C3 off vctrl and the oscillator sits behind it, the
    pump runs at fractional_scale of its code's current, and offset_current is drawn from
    vctrl so that the reference leads in every cycle. The state becomes [vctrl on C2 - C3,
    C1, C3, tuning state], charge kept across the switch. `modulus`, when given, is called
    as each feedback cycle starts (at its rising edge) and returns that cycle's length in
    oscillator cycles; fb falls half of it after it rises. With `doubler` set, a cycle is
    half a reference period unless its end is given, since the PFD compares at both
    reference edges. The divider's delays are left out of the edges: a fixed delay of every
    fb edge only moves the lock phase, and the linear loop counts them.
    """

    def __init__(self, parameters, vctrl=None, time=0.0, phase=0.0):
        p = parameters
        self.parameters = p
        self.period = 1 / p.reference_hz
        self.substep = self.period / SUBSTEPS

        # Controls, as the sequence starts
        self.band = 4
        self.trim = 15
        self.hold = False
        self.pump_code = 1
        self.enabled = True
        self.doubler = False
        self.modulus = None
        self.tap_phase = 0.0
        self.tap_rate = 1.0
        self.time = float(time)
        self.phase = float(phase)
        self.tap_level = False
        self.trace = None
        self._fractional = False
        self._rising = None
        self._falling = None

        # PFD
        self.up = False
        self.down = False
        self.reset_end = None
        self.lead_end = None
        self.lead_up = False
        self.pulse_start = None
        self.reference_time = None
        self.feedback_time = None
        self.reference_cycle = None

        self._pump_up = _Table(p.pump_controls, p.pump_up)
        self._pump_down = _Table(p.pump_controls, p.pump_down)
        self._leakage = _Table(p.pump_controls, p.pump_leakage)

        # Filter and tuning modes: integer, then with the third pole
        tuning = p.tuning_resistance * (p.tuning_series + p.tuning_varactor)
        share = p.tuning_series / (p.tuning_series + p.tuning_varactor) if tuning > 0 else 1.0
        a2 = 1 / (p.resistor * p.c2)
        a1 = 1 / (p.resistor * p.c1)
        pole = 1 / tuning if tuning > 0 else 0.0
        system = np.array([[-a2, a2, 0.0], [a1, -a1, 0.0], [pole, 0.0, -pole]])
        self._integer = _Filter(system, 0, 0, 2, p.c2, self.period, share)
        side = p.c2 - p.c3
        b2, b3, a3 = 1 / (p.resistor * side), 1 / (p.r3 * side), 1 / (p.r3 * p.c3)
        system = np.array([[-b2 - b3, b2, b3, 0.0], [a1, -a1, 0.0, 0.0],
                           [a3, 0.0, -a3, 0.0], [0.0, 0.0, pole, -pole]])
        self._third = _Filter(system, 0, 2, 3, side, self.period, share)
        self._use(self._integer)
        self.modes = self._modes_for(p.vmid if vctrl is None else float(vctrl))

    # ------------------------------------------------ state

    def _use(self, configuration):
        self._filter = configuration
        self._rates = configuration.rates
        self._input = configuration.input
        self._vctrl_row = configuration.vctrl_row
        self._seen_row = configuration.seen_row
        self._modes_at_vmid = self._modes_for(self.parameters.vmid)

    def _modes_for(self, voltage):
        return self._filter.modes_for(voltage)

    @property
    def fractional(self):
        return self._fractional

    @fractional.setter
    def fractional(self, value):
        """Switch the third pole in or out. Charge is kept: switched in, C3 starts at
        vctrl; switched out, C3 and C2 - C3 share their charge."""
        value = bool(value)
        if value == self._fractional:
            return
        p = self.parameters
        nodes = self._filter.voltages(self.modes)
        if value:
            nodes = [nodes[0], nodes[1], nodes[0], nodes[2]]
            self._use(self._third)
        else:
            shared = ((p.c2 - p.c3) * nodes[0] + p.c3 * nodes[2]) / p.c2
            nodes = [shared, nodes[1], nodes[3]]
            self._use(self._integer)
        self._fractional = value
        self.modes = self._modes_for(nodes)

    @property
    def vctrl(self):
        """The pump's node, which the window comparators watch."""
        return sum(row * mode for row, mode in zip(self._vctrl_row, self.modes))

    @property
    def seen(self):
        """Control voltage that the oscillator sees, behind the tuning path."""
        return sum(row * mode for row, mode in zip(self._seen_row, self.modes))

    def set_vctrl(self, voltage):
        """Every filter and tuning node at one voltage, as after a long hold."""
        self.modes = self._modes_for(float(voltage))

    def _current(self):
        if self.hold:
            return 0.0
        voltage = self.vctrl
        scale = PUMP_SCALE[self.pump_code]
        current = self._leakage(voltage)
        if self._fractional:
            scale *= self.parameters.fractional_scale
            current -= self.parameters.offset_current
        if self.up:
            current += scale * self._pump_up(voltage)
        if self.down:
            current -= scale * self._pump_down(voltage)
        return current

    def _modes_after(self, duration, current):
        modes = []
        for rate, gain, mode in zip(self._rates, self._input, self.modes):
            if rate == 0.0:
                modes.append(mode + gain * current * duration)
            else:
                decay = math.exp(rate * duration)
                modes.append(mode * decay + gain * current * (decay - 1) / rate)
        return modes

    def _seen_over(self, offsets, current):
        if self._fractional:
            return self._seen_over_third(offsets, current)
        seen = np.zeros_like(offsets)
        for rate, gain, mode, row in zip(self._rates, self._input, self.modes, self._seen_row):
            if rate == 0.0:
                seen += row * (mode + gain * current * offsets)
            else:
                decay = np.exp(rate * offsets)
                seen += row * (mode * decay + gain * current * (decay - 1) / rate)
        return seen

    def _seen_over_third(self, offsets, current):
        """The same sum with all four modes in one exponential, for the long fractional runs."""
        filter_ = self._filter
        weights = [row * (mode + gain * current / rate) if rate else row * mode
                   for rate, gain, mode, row in zip(self._rates, self._input, self.modes, self._seen_row)]
        constant = -sum(row * gain * current / rate
                        for rate, gain, row in zip(self._rates, self._input, self._seen_row) if rate)
        slope = sum(row * gain * current for rate, gain, row in zip(self._rates, self._input, self._seen_row)
                    if not rate)
        return np.dot(weights, np.exp(np.multiply.outer(filter_.rate_array, offsets))) + constant + slope * offsets

    # ------------------------------------------------ segments

    def _counted(self):
        """True when fb follows a modulus source or the fractional divider, whose edges
        are kept as the phases of the next rise and fall; else fb is the fixed divide."""
        if self.modulus is None and not self._fractional:
            self._rising = self._falling = None
            return False
        if self._rising is None:
            divide = self.parameters.divide
            self._rising = divide * (math.floor(self.phase / divide) + 1.0)
            self._falling = self._rising - divide / 2
            if self._falling <= self.phase:
                self._falling = None
        return True

    def _next_modulus(self):
        if self.modulus is None:
            return float(self.parameters.divide)
        length = self.modulus()
        if not (isinstance(length, (int, np.integer)) and length > 0):
            raise ValueError(f"the modulus source gave {length!r}, not a positive whole number of cycles")
        return float(length)

    def _advance(self, stop, cycle):
        """Integrate to stop, or to the first fb rising edge that the PFD acts on.
        Returns the time of that edge, or None."""
        duration = stop - self.time
        if self.hold:
            self.modes = list(self._modes_at_vmid)
        current = self._current()
        if duration <= 0:
            return None

        feedback_time = None
        if self.enabled:
            steps = max(1, math.ceil(duration / self.substep))
            if self._fractional:
                offsets = duration * _fractions(steps)
                spacing = duration / steps
            else:
                offsets = np.linspace(0.0, duration, steps + 1)
                spacing = np.diff(offsets)
            seen = self._seen_over(offsets, current)
            rates = np.interp(seen, self.parameters.controls, self.parameters.bands[self.band])
            phases = np.empty_like(offsets)
            phases[0] = self.phase
            np.cumsum(0.5 * (rates[1:] + rates[:-1]) * spacing, out=phases[1:])
            phases[1:] += self.phase

            # Cut at the next fb rising edge where the PFD listens for one
            listening = not self.down and self.reset_end is None
            counted = self._counted()
            if counted:
                rising = self._rising
            else:
                divide = self.parameters.divide
                rising = divide * (math.floor(self.phase / divide) + 1.0)
            if listening and phases[-1] >= rising:
                duration = float(np.interp(rising, phases, offsets))
                keep = offsets < duration
                if self.trace is not None:
                    seen = np.append(seen[keep], np.interp(duration, offsets, seen))
                offsets = np.append(offsets[keep], duration)
                phases = np.append(phases[keep], rising)
                feedback_time = self.time + duration
            if counted:
                self._record_counted(offsets, phases, cycle)
            else:
                self._record(offsets, phases, cycle)
            if self.trace is not None:
                self.trace.extend(zip((self.time + offsets).tolist(), seen.tolist()))
            self.phase = float(phases[-1])

        self.modes = self._modes_after(duration, current)
        if self.hold:
            self.modes = list(self._modes_at_vmid)
        self.time = self.time + duration if feedback_time is None else feedback_time
        return feedback_time

    def _record(self, offsets, phases, cycle):
        first, last = phases[0], phases[-1]
        half = self.parameters.divide / 2
        for m in range(math.floor(first / half) + 1, math.floor(last / half) + 1):
            at = self.time + float(np.interp(half * m, phases, offsets))
            cycle.feedback_edges.append((at, int(m % 2 == 0)))
        self._record_tap(offsets, phases, cycle)

    def _record_counted(self, offsets, phases, cycle):
        last = phases[-1]
        while True:
            if self._falling is not None and self._falling <= last:
                at = self.time + float(np.interp(self._falling, phases, offsets))
                cycle.feedback_edges.append((at, 0))
                self._falling = None
            elif self._rising <= last:
                at = self.time + float(np.interp(self._rising, phases, offsets))
                cycle.feedback_edges.append((at, 1))
                length = self._next_modulus()
                self._falling = self._rising + length / 2
                self._rising += length
            else:
                break
        self._record_tap(offsets, phases, cycle)

    def _record_tap(self, offsets, phases, cycle):
        first, last = phases[0], phases[-1]
        half = self.parameters.divide / 2
        if self.tap_rate > 0:
            spacing = half / 2 / self.tap_rate
            shift = half * self.tap_phase
            start = math.floor((first - shift) / spacing) + 1
            for m in range(start, math.floor((last - shift) / spacing) + 1):
                at = self.time + float(np.interp(shift + spacing * m, phases, offsets))
                self.tap_level = not self.tap_level
                cycle.tap_edges.append((at, int(self.tap_level)))

    # ------------------------------------------------ PFD events

    def _pulse_ended(self, cycle):
        if self.time - self.pulse_start > self.parameters.window:
            cycle.outside = True

        # Leading switch held past the reset
        if self.lead_end is not None and self.lead_end > self.time:
            leading, self.lead_end = self.lead_end, None
            if self.lead_up:
                self.down = False
            else:
                self.up = False
            self.reset_end = leading
            return
        self.up = self.down = False
        self.reset_end = self.pulse_start = self.lead_end = None

    def _compared(self, offset, lead_up):
        """Both switches on: the reset follows after the overlap. The transistor PFD ends
        the leading pulse later than the trailing one, by (gain - 1) of the offset, which
        puts on vctrl the charge that the PFD and pump bench measures."""
        p = self.parameters
        self.reset_end = self.time + p.reset_overlap
        extension = ((p.gain_up if lead_up else p.gain_down) - 1.0) * abs(offset)
        self.lead_up = lead_up if extension >= 0 else not lead_up
        self.lead_end = self.reset_end + abs(extension) if extension != 0 else None

    def _reference_edge(self, cycle, when):
        if self.reset_end is not None or self.up:
            return
        self.up = True
        if self.down:
            cycle.error = self.feedback_time - when
            self._compared(cycle.error, lead_up=False)
        else:
            self.pulse_start = self.reference_time = when
            self.reference_cycle = cycle

    def _feedback_edge(self, cycle):
        self.down = True
        if self.up:
            if self.reference_cycle is cycle:
                cycle.error = self.time - self.reference_time
            self._compared(self.time - self.reference_time, lead_up=True)
            self.reference_cycle = None
        else:
            self.pulse_start = self.feedback_time = self.time

    def _run(self, stop, cycle):
        while self.time < stop:
            target = stop
            if self.reset_end is not None:
                target = min(target, self.reset_end)
            if (self.up or self.down) and not self.hold:
                target = min(target, self.time + self.period / 4)
            if self._advance(target, cycle) is not None:
                self._feedback_edge(cycle)
            elif self.reset_end is not None and self.time >= self.reset_end:
                self._pulse_ended(cycle)

    def cycle(self, reference_edge, end=None):
        """Advance to end, with the PFD's reference edge at reference_edge. The end is one
        reference period on by default, half of one with the doubler on."""
        if reference_edge < self.time - 1e-15:
            raise ValueError(f"reference edge at {reference_edge:.6e} s precedes the plant at {self.time:.6e} s")
        if end is None:
            end = reference_edge + (self.period / 2 if self.doubler else self.period)
        elif not end > reference_edge:
            raise ValueError(f"cycle end at {end:.6e} s is not after its reference edge at {reference_edge:.6e} s")
        cycle = Cycle()
        self._run(reference_edge, cycle)
        self._reference_edge(cycle, reference_edge)
        self._run(end, cycle)

        # Pulse still running at the end
        if self.pulse_start is not None and end - self.pulse_start > self.parameters.window:
            cycle.outside = True
        p = self.parameters
        cycle.high = bool(self.enabled and p.amplitude[self.trim] > p.setpoint)
        cycle.vctrl = self.vctrl
        cycle.frequency = frequency(p, self.band, self.seen) if self.enabled else 0.0
        return cycle


# ---------------------------------------------------------------- linear loop

def detector_current(parameters, vctrl=None, scale=1.0):
    """Charge per second of edge offset: each side's pump current times its measured
    charge gain, averaged over the two sides."""
    voltage = parameters.vmid if vctrl is None else vctrl
    up = np.interp(voltage, parameters.pump_controls, parameters.pump_up)
    down = np.interp(voltage, parameters.pump_controls, parameters.pump_down)
    return scale * 0.5 * float(parameters.gain_up * up + parameters.gain_down * down)


def _time_constants(parameters):
    p = parameters
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    return {"zero": p.resistor * p.c1, "pole": p.resistor * series,
            "tuning_zero": p.tuning_resistance * p.tuning_series,
            "tuning_pole": p.tuning_resistance * (p.tuning_series + p.tuning_varactor)}


def open_loop(parameters, gain, frequencies, vctrl=None, scale=1.0):
    """Loop gain G(j 2 pi f): pump, filter, tuning pair, oscillator (gain in Hz/V), 1/N and
    half a reference period of PFD sampling delay. vctrl picks the pump current (vmid)."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    tau = _time_constants(p)
    filter_ = (1 + s * tau["zero"]) / (s * (p.c1 + p.c2) * (1 + s * tau["pole"]))
    tuning = (1 + s * tau["tuning_zero"]) / (1 + s * tau["tuning_pole"])
    delay = np.exp(-s / (2 * p.reference_hz))
    return detector_current(p, vctrl, scale) * gain * filter_ * tuning * delay / (p.divide * s)


def _phase_deg(parameters, frequency_hz):
    """Phase of G, unwrapped, in degrees."""
    tau = _time_constants(parameters)
    w = 2 * np.pi * frequency_hz
    radians = (-np.pi + np.arctan(w * tau["zero"]) - np.arctan(w * tau["pole"])
               + np.arctan(w * tau["tuning_zero"]) - np.arctan(w * tau["tuning_pole"])
               - w / (2 * parameters.reference_hz))
    return float(np.degrees(radians))


def bandwidth_margin(parameters, gain, vctrl=None, scale=1.0):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open loop."""
    # Imported here: scipy is installed without compiled bytecode, and each cold
    # start's two processes import this module, which cost them 5 s of CPU
    from scipy import optimize

    def excess(log_f):
        return np.log(abs(open_loop(parameters, gain, 10.0 ** log_f, vctrl, scale)))
    log_f = optimize.brentq(excess, 2.0, 9.0, xtol=1e-10)
    unity = 10.0 ** log_f
    return unity, 180.0 + _phase_deg(parameters, unity)


def local_gains(parameters, band, at=(0.54, 0.9, 1.26), step=0.02):
    """Oscillator gain of a band at each voltage, central difference of the table (Hz/V)."""
    at = np.asarray(at, dtype=float)
    rise = frequency(parameters, band, at + step) - frequency(parameters, band, at - step)
    return np.atleast_1d(rise / (2 * step))


def worst_bandwidth_margin(parameters, band, at=(0.54, 0.9, 1.26)):
    """(bandwidth farthest from 2 MHz, least phase margin) over the band's local gains."""
    gains = local_gains(parameters, band, at)
    figures = [bandwidth_margin(parameters, gain, voltage) for gain, voltage in zip(gains, at)]
    bandwidth = measure.worst([figure[0] for figure in figures], target=2e6)
    return bandwidth, min(figure[1] for figure in figures)


def lock_voltage(parameters, band, target=None):
    """Control voltage at which the band reaches target (N x reference), nearest vmid;
    None outside the table."""
    if target is None:
        target = parameters.divide * parameters.reference_hz
    controls = parameters.controls
    rates = parameters.bands[band] - target
    found = []
    for i in range(controls.size - 1):
        low, high = rates[i], rates[i + 1]
        if low == 0:
            found.append(controls[i])
        elif low * high < 0:
            found.append(controls[i] + (controls[i + 1] - controls[i]) * low / (low - high))
    if rates[-1] == 0:
        found.append(controls[-1])
    if not found:
        return None
    return float(min(found, key=lambda voltage: abs(voltage - parameters.vmid)))


# ---------------------------------------------------------------- band search

def band_count(parameters, band):
    """Both tap edges over the count window at vmid, one tap edge of resolution."""
    window = COUNT_CYCLES / parameters.reference_hz
    return math.floor(frequency(parameters, band, parameters.vmid) * window / (parameters.divide / 4))


def search_band(parameters, targets=(COUNT_NOMINAL, CHECK_NOMINAL)):
    """Band search as the logic does it: (band, check count less its target).

    Successive approximation from the top bit keeps a bit while the 128-cycle count is
    still at or above 512 (frequency falls as the code rises). The neighbour on the other
    side of the target (band + 1 for a count above 512, band - 1 below) is then counted,
    and the band with the smaller count error kept; a tie keeps the lower code. The band
    kept is counted again over 256 cycles (3.125 MHz a count), and the search fails when
    that error is CHECK_LIMIT or more either way. A fractional channel gives its own trial
    and check targets in place of 512 and 1024.
    """
    trial, check = targets
    bands = parameters.bands.shape[0]
    band = 0
    bit = bands // 2
    while bit:
        if band_count(parameters, band | bit) >= trial:
            band |= bit
        bit //= 2
    error = band_count(parameters, band) - trial
    neighbour = band + 1 if error > 0 else band - 1
    if error != 0 and 0 <= neighbour < bands:
        other = band_count(parameters, neighbour) - trial
        if abs(other) < abs(error) or (abs(other) == abs(error) and neighbour < band):
            band = neighbour

    # Check of the band kept
    window = CHECK_CYCLES / parameters.reference_hz
    edges = math.floor(frequency(parameters, band, parameters.vmid) * window / (parameters.divide / 4))
    return band, edges - check


# ---------------------------------------------------------------- step response

def step_response(parameters, band, vctrl, step=50e-12, cycles=300, settle=100):
    """Phase error (fb less reference, s) of each reference cycle after a reference step.

    The plant starts at vctrl with its first fb edge on the first reference edge and runs
    `settle` cycles before the step, which are not returned. A positive step delays every
    later reference edge. A negative one is applied as the same delay of the oscillator's
    phase, because a reference edge can't come before the end of the plant's last cycle.
    """
    plant = Plant(parameters, vctrl=vctrl)
    plant.band = band
    period = 1 / parameters.reference_hz
    start = parameters.divide / frequency(parameters, band, plant.seen)
    for k in range(settle):
        plant.cycle(start + k * period)
    shift = max(step, 0.0)
    if step < 0:
        plant.phase += step * frequency(parameters, band, plant.seen)
    errors = [plant.cycle(start + k * period + shift).error for k in range(settle, settle + cycles)]
    return np.asarray(errors)


# ---------------------------------------------------------------- noise

BOLTZMANN = 1.380649e-23


def thermal_density(resistance, celsius):
    """Series voltage PSD of a resistor, 4 k T R, one-sided, V^2/Hz."""
    return 4 * BOLTZMANN * (celsius + 273.15) * resistance


def _density_on(frequencies, source_frequencies, density):
    if source_frequencies is None:
        return np.full_like(frequencies, float(density))
    source_frequencies = np.asarray(source_frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or np.any(np.diff(source_frequencies) <= 0):
        raise ValueError("a noise density needs ascending frequencies and positive values")
    return np.exp(np.interp(np.log(frequencies), np.log(source_frequencies), np.log(density)))


def closed_loop_noise(parameters, gain, frequencies, sources, pump_share=None):
    """Output phase-noise density of each source, one-sided, rad^2/Hz, by source name.

    sources maps a name to (kind, source_frequencies, density). The density is one-sided,
    given at ascending source_frequencies (interpolated log-log, flat-extrapolated), or a
    scalar with source_frequencies None for a white source. Kinds:
      oscillator  free-running oscillator phase PSD (rad^2/Hz), shaped by 1/(1 + G)
      pump        pump output current PSD while its switches conduct (A^2/Hz), weighted by
                  pump_share (default reset_overlap x reference) and referred to the input as
                  2 pi i / (gain Icp), then through N G/(1 + G)
      control     voltage PSD at vctrl (V^2/Hz), through the tuning pair and 2 pi Kvco/s,
                  shaped by 1/(1 + G)
      resistor    the filter resistor's series voltage PSD (4 k T R), onto vctrl through the
                  C1, C2 divider, then as control
      bias        a varactor bias resistor's voltage PSD (4 k T Rb) onto the varactor gate
                  through 1/(1 + s Rb (Cs + Cv)), then 2 pi Kvco/s, shaped by 1/(1 + G); scale
                  the density by the square of the slice's share of Kvco
    """
    p = parameters
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * frequencies
    loop = open_loop(p, gain, frequencies)
    high_pass = np.abs(1 / (1 + loop)) ** 2
    tau = _time_constants(p)
    tuned = (gain / frequencies) ** 2 * high_pass
    share = p.reset_overlap * p.reference_hz if pump_share is None else pump_share
    icp = detector_current(p)

    result = {}
    for name, (kind, source_frequencies, density) in sources.items():
        density = _density_on(frequencies, source_frequencies, density)
        if kind == "oscillator":
            shaped = density * high_pass
        elif kind == "pump":
            closed = np.abs(p.divide * loop / (1 + loop)) ** 2
            shaped = share * density * (2 * np.pi / icp) ** 2 * closed
        elif kind == "control":
            tuning = np.abs((1 + s * tau["tuning_zero"]) / (1 + s * tau["tuning_pole"])) ** 2
            shaped = density * tuning * tuned
        elif kind == "resistor":
            divider = np.abs(p.c1 / (p.c1 + p.c2) / (1 + s * tau["pole"])) ** 2
            tuning = np.abs((1 + s * tau["tuning_zero"]) / (1 + s * tau["tuning_pole"])) ** 2
            shaped = density * divider * tuning * tuned
        elif kind == "bias":
            gate = np.abs(1 / (1 + s * tau["tuning_pole"])) ** 2
            shaped = density * gate * tuned
        else:
            raise ValueError(f"unknown noise source kind {kind!r} for {name}")
        result[name] = shaped
    return result

# ------------------------------------------------------------------------------
# bench.py   Stimulus and measurement for flip-flop experiments
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from jigsaw import measure
from jigsaw.arcs import evaluate
from jigsaw.config import method
from jigsaw.sim import Deck, Drive, SimulationError

NS = 1e-9
PS = 1e-12
CHARGE_WINDOW = 0.9e-9


@dataclass
class Probe:
    """One constraint transient: pass-fail outcome, test-edge delay, relaxed delay."""

    offset: float
    passed: bool
    delay: float | None
    relaxed: float | None

    @property
    def pushout_ratio(self):
        if self.delay is None or self.relaxed is None:
            return None
        return self.delay / self.relaxed


class FlopBench:
    """Decks and measurements of one edge-triggered cell, from its behaviour."""

    def __init__(self, behaviour, ports, netlist, corner, header):
        self.behaviour = behaviour
        self.ports = ports
        self.netlist = netlist
        self.corner = corner
        self.header = header
        settings = method()
        self.sharp = settings["simulation"]["side_slew_ps"] * PS
        self.relaxed_base = settings["constraint"]["relaxed_ns"] * NS
        self.settle_base = settings["delay"]["settle_ns"] * NS
        self.settle_per_farad = settings["delay"]["settle_ns_per_pf"] * NS / 1e-12
        clocks = behaviour.of_kind("edge_clock")
        if len(clocks) != 1:
            raise SimulationError(f"{behaviour.cell}: the flip-flop bench needs one edge clock")
        self.clock = clocks[0]
        self.rising = behaviour.classes[self.clock].active == 1
        self.idle = 0 if self.rising else 1
        self.asyncs = {pin: behaviour.classes[pin] for pin in behaviour.of_kind("async")}

    # --------------------------------------------------------------------------
    # Timing helpers
    # --------------------------------------------------------------------------

    def full(self, slew):
        return slew / self.corner.span

    def settle(self, load):
        return self.settle_base + self.settle_per_farad * load

    def relaxed(self, constrained_slew, related_slew):
        return self.relaxed_base + self.full(constrained_slew) / 2 + self.full(related_slew) / 2

    def state_after(self, levels):
        return evaluate(self.behaviour.next_state, levels)

    def inactive_levels(self):
        return {pin: 1 - cls.active for pin, cls in self.asyncs.items()}

    def output_edge(self, output, state):
        level = state if self.behaviour.polarity[output] > 0 else 1 - state
        return "rise" if level else "fall"

    def drives(self, levels):
        levels = dict(levels)
        levels.setdefault(self.clock, self.idle)
        return {pin: Drive(int(levels[pin])) for pin in self.behaviour.inputs}

    def deck(self, title, drives, loads, stop, max_step=None):
        outputs = self.behaviour.outputs
        vectors = [f"v({pin.lower()})" for pin in list(drives) + outputs]
        return Deck(title, self.behaviour.cell, self.ports, self.netlist, drives,
                    {pin: loads for pin in outputs}, stop, vectors, max_step=max_step)

    def constraint_deck(self, title, drives, loads, stop):
        step = method()["constraint"]["max_step_ps"] * PS
        return self.deck(title, drives, loads, stop, max_step=step)

    def clock_edge(self, drive, time, slew, active=True):
        level = (1 - self.idle) if active else self.idle
        drive.to(time, level, slew)

    def _vdd(self):
        return self.corner.vdd

    def _cross(self, waves, pin, edge, after):
        value = measure.crossing(waves["time"], waves[f"v({pin.lower()})"],
                                 self._vdd() * self.header.input_threshold_pct_rise / 100,
                                 edge, after)
        if value is None:
            raise SimulationError(f"{pin} has no {edge} crossing after {after:.4g} s")
        return value

    def _arrival(self, waves, output, edge, after):
        pct = (self.header.output_threshold_pct_rise if edge == "rise"
               else self.header.output_threshold_pct_fall)
        return measure.crossing(waves["time"], waves[f"v({output.lower()})"],
                                self._vdd() * pct / 100, edge, after)

    def _slew(self, waves, output, edge, after):
        header = self.header
        lower = header.slew_lower_threshold_pct_rise if edge == "rise" else header.slew_lower_threshold_pct_fall
        upper = header.slew_upper_threshold_pct_rise if edge == "rise" else header.slew_upper_threshold_pct_fall
        return measure.slew(waves["time"], waves[f"v({output.lower()})"], self._vdd(), edge,
                            after, lower, upper)

    def edge_delays(self, waves, pin, pin_edge, start, states):
        """Delay and slew of every output from the pin's edge near start."""
        reference = self._cross(waves, pin, pin_edge, start)
        result = {}
        for output in self.behaviour.outputs:
            edge = self.output_edge(output, states)
            arrival = self._arrival(waves, output, edge, reference)
            value = self._slew(waves, output, edge, reference)
            if arrival is None or value is None:
                raise SimulationError(f"{output} has no {edge} edge after {pin} {pin_edge}")
            result[output] = (edge, arrival - reference, value)
        return result

    # --------------------------------------------------------------------------
    # Clock to output
    # --------------------------------------------------------------------------

    def clock_deck(self, rise_levels, fall_levels, slew, load):
        """Two active edges with the indexed slew: the state goes to 1, then to 0."""
        full, sharp = self.full(slew), self.full(self.sharp)
        hold = full / 2 + self.settle(load)
        drives = self.drives(fall_levels)
        clock = drives[self.clock]
        first = 0.2 * NS + sharp
        self.clock_edge(clock, first, self.sharp)
        self.clock_edge(clock, first + self.settle(load), self.sharp, active=False)
        change = first + self.settle(load) / 2
        edges = []
        time = first + self.settle(load) + full + 0.5 * NS
        for levels in (rise_levels, fall_levels):
            self._set_levels(drives, levels, change)
            self.clock_edge(clock, time, slew)
            self.clock_edge(clock, time + hold, slew, active=False)
            edges.append(time)
            change = time + hold / 2
            time += 2 * hold + 0.5 * NS
        stop = edges[-1] + hold
        return self.deck("clock to output", drives, load, stop), edges

    def clock_measure(self, waves, edges, slew):
        edge = "rise" if self.rising else "fall"
        half = self.full(slew) / 2
        rise = self.edge_delays(waves, self.clock, edge, edges[0] - half, 1)
        fall = self.edge_delays(waves, self.clock, edge, edges[1] - half, 0)
        return {output: {rise[output][0]: rise[output][1:], fall[output][0]: fall[output][1:]}
                for output in self.behaviour.outputs}

    def _set_levels(self, drives, levels, time):
        for pin, level in levels.items():
            if pin == self.clock:
                continue
            drives[pin].to(time, int(level), self.sharp)

    # --------------------------------------------------------------------------
    # Asynchronous pin to output
    # --------------------------------------------------------------------------

    def async_deck(self, pin, side, slew, load):
        """Store the state the pin does not force, set the side levels, then assert the pin."""
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        data = self._data_for(1 - forced, {})
        sharp = self.full(self.sharp)
        settle = self.settle(load)
        levels = dict(data, **{pin: 1 - cls.active})
        drives = self.drives(levels)
        clock = drives[self.clock]
        first = 0.2 * NS + sharp
        self.clock_edge(clock, first, self.sharp)
        clock_level = side.get(self.clock, self.idle)
        if clock_level == self.idle:
            self.clock_edge(clock, first + settle, self.sharp, active=False)
        side_change = {k: v for k, v in side.items() if k not in (self.clock, pin)}
        self._set_levels(drives, side_change, first + settle / 2 + sharp)
        assert_time = first + 1.5 * settle + self.full(slew) / 2
        drives[pin].to(assert_time, cls.active, slew)
        stop = assert_time + self.full(slew) / 2 + settle
        return self.deck(f"{pin} to output", drives, load, stop), assert_time, forced

    def async_measure(self, waves, pin, assert_time, slew, forced):
        cls = self.asyncs[pin]
        edge = "rise" if cls.active else "fall"
        found = self.edge_delays(waves, pin, edge, assert_time - self.full(slew), forced)
        return {output: {value[0]: value[1:]} for output, value in found.items()}

    def _forced_state(self, pin):
        forces = self.asyncs[pin].forces
        for output, value in forces.items():
            return value if self.behaviour.polarity[output] > 0 else 1 - value
        raise SimulationError(f"{pin} forces no output")

    def _data_for(self, state, side):
        """Side levels, with the data pins set so that a clock edge stores state."""
        levels = dict(self.inactive_levels())
        levels[self.clock] = self.idle
        pins = [p for p in self.behaviour.inputs if p not in levels]
        for choice in range(2 ** len(pins)):
            trial = dict(levels)
            trial.update({p: (choice >> k) & 1 for k, p in enumerate(pins)})
            trial.update({k: v for k, v in side.items() if k in pins})
            if self.state_after(trial) == state:
                return trial
        raise SimulationError(f"no data levels store {state}")

    # --------------------------------------------------------------------------
    # Constraint probes
    # --------------------------------------------------------------------------

    def setup_deck(self, pin, pin_edge, side, pin_slew, clock_slew, offset, load, hold=False):
        """A relaxed cycle, a restoring cycle, then the test cycle at the offset.

        Setup: the pin reaches its new level offset before the active edge and
        that level must be stored. Hold: the pin leaves its level offset after
        the edge and the old level must be stored.
        """
        after = 1 if pin_edge == "rise" else 0
        before = 1 - after
        start_level, stored_level = (after, before) if hold else (before, after)
        levels = dict(self.inactive_levels(), **side)
        levels[self.clock] = self.idle
        stored = self.state_after(dict(levels, **{pin: stored_level}))
        if stored == self.state_after(dict(levels, **{pin: start_level})):
            raise SimulationError(f"{pin} does not set the stored state in this side state")
        relaxed = self.relaxed(pin_slew, clock_slew)
        if abs(offset) > relaxed:
            raise SimulationError(f"offset {offset / PS:.1f} ps lies outside the deck's range")
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle, safe = self.settle(load), self.relaxed_base
        drives = self.drives(dict(levels, **{pin: start_level}))
        clock, data = drives[self.clock], drives[pin]

        # first edge stores the start state
        first = 0.2 * NS + self.full(self.sharp)
        self.clock_edge(clock, first, self.sharp)
        self.clock_edge(clock, first + settle, self.sharp, active=False)
        ready = first + settle + safe / 2

        # relaxed cycle
        data.to(ready + full_pin / 2, stored_level, pin_slew)
        relaxed_edge = ready + full_pin + relaxed + full_clock / 2
        if hold:
            relaxed_edge = ready + full_pin + 2 * relaxed
            data.to(relaxed_edge + relaxed, start_level, pin_slew)
        self.clock_edge(clock, relaxed_edge, clock_slew)
        released = relaxed_edge + (relaxed if hold else full_clock / 2 + settle / 2)
        self.clock_edge(clock, released + settle, self.sharp, active=False)

        # restoring cycle
        if not hold:
            data.to(released + full_pin / 2, start_level, pin_slew)
        restore = released + settle + full_pin + safe
        self.clock_edge(clock, restore, self.sharp)
        self.clock_edge(clock, restore + settle, self.sharp, active=False)

        # test cycle
        change = restore + settle + safe / 2 + full_pin / 2
        if hold:
            data.to(change, stored_level, pin_slew)
            test_edge = change + full_pin / 2 + 2 * relaxed
            data.to(test_edge + offset, start_level, pin_slew)
        else:
            test_edge = change + full_pin / 2 + relaxed
            data.to(test_edge - offset, stored_level, pin_slew)
        self.clock_edge(clock, test_edge, clock_slew)
        stop = test_edge + relaxed + full_pin / 2 + settle
        return self.constraint_deck(f"{pin} {'hold' if hold else 'setup'}", drives, load, stop), \
            (relaxed_edge, test_edge), stored

    def probe(self, waves, marks, stored, clock_slew, offset):
        relaxed_edge, test_edge = marks
        end = waves["time"][-1]
        window = test_edge - self.full(clock_slew) / 2
        passed = all(measure.settles(waves["time"], waves[f"v({o.lower()})"],
                                     self._target(o, stored), self._vdd(), window, end)
                     for o in self.behaviour.outputs)
        return self._pushout(waves, relaxed_edge, test_edge, clock_slew, stored, passed, offset)

    def _target(self, output, state):
        level = state if self.behaviour.polarity[output] > 0 else 1 - state
        return level * self._vdd()

    def _pushout(self, waves, relaxed_edge, test_edge, slew, stored, passed, offset,
                 pin=None, pin_edge=None):
        pin = pin or self.clock
        pin_edge = pin_edge or ("rise" if self.rising else "fall")
        half = self.full(slew) / 2
        ratios = []
        relaxed_delays = self.edge_delays(waves, pin, pin_edge, relaxed_edge - half, stored)
        reference = self._cross(waves, pin, pin_edge, test_edge - half)
        delays = []
        for output in self.behaviour.outputs:
            edge = self.output_edge(output, stored)
            arrival = self._arrival(waves, output, edge, reference)
            if arrival is None:
                return Probe(offset, passed, None, relaxed_delays[output][1])
            delays.append((arrival - reference, relaxed_delays[output][1]))
        worst = max(delays, key=lambda pair: pair[0] / pair[1])
        return Probe(offset, passed, worst[0], worst[1])

    # --------------------------------------------------------------------------
    # Recovery and removal
    # --------------------------------------------------------------------------

    def recovery_deck(self, pin, side, pin_slew, clock_slew, offset, load, removal=False):
        """The pin releases offset before (recovery) or after (removal) the active edge."""
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        levels = self._data_for(1 - forced, side)
        levels[pin] = cls.active
        relaxed = self.relaxed(pin_slew, clock_slew)
        if abs(offset) > relaxed:
            raise SimulationError(f"offset {offset / PS:.1f} ps lies outside the deck's range")
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle = self.settle(load)
        drives = self.drives(levels)
        clock, release = drives[self.clock], drives[pin]
        marks = []
        edge = 0.2 * NS + full_pin + relaxed + full_clock / 2
        if removal:
            release.to(edge + offset, 1 - cls.active, pin_slew)
            self.clock_edge(clock, edge, clock_slew)
            stop = edge + relaxed + full_pin / 2 + settle
            return self.constraint_deck(f"{pin} removal", drives, load, stop), [edge], forced

        # relaxed release, assert again, then release at the offset
        release.to(edge - relaxed, 1 - cls.active, pin_slew)
        self.clock_edge(clock, edge, clock_slew)
        back = edge + full_clock / 2 + settle
        self.clock_edge(clock, back, self.sharp, active=False)
        release.to(back, cls.active, self.sharp)
        test_edge = back + settle + full_pin + relaxed + full_clock / 2
        release.to(test_edge - offset, 1 - cls.active, pin_slew)
        self.clock_edge(clock, test_edge, clock_slew)
        stop = test_edge + full_clock / 2 + settle
        return self.constraint_deck(f"{pin} recovery", drives, load, stop), [edge, test_edge], forced

    def recovery_probe(self, waves, marks, forced, clock_slew, offset):
        end = waves["time"][-1]
        test_edge = marks[-1]
        begin = test_edge - self.full(clock_slew) / 2
        stored = 1 - forced
        passed = all(measure.settles(waves["time"], waves[f"v({o.lower()})"],
                                     self._target(o, stored), self._vdd(), begin, end)
                     for o in self.behaviour.outputs)
        return self._pushout(waves, marks[0], test_edge, clock_slew, stored, passed, offset)

    def removal_probe(self, waves, marks, forced, clock_slew, offset):
        end = waves["time"][-1]
        begin = marks[0] - self.full(clock_slew) / 2
        passed = all(measure.stays(waves["time"], waves[f"v({o.lower()})"],
                                   self._target(o, forced), self._vdd(), begin, end)
                     for o in self.behaviour.outputs)
        return Probe(offset, passed, None, None)

    # --------------------------------------------------------------------------
    # Pulse width
    # --------------------------------------------------------------------------

    def pulse_deck(self, pin, level, slew, width, load, stored=1):
        """A wide pulse and then a pulse of the given width, 50 % to 50 %, at level."""
        settle = self.settle(load)
        full = self.full(slew)
        wide = self.relaxed_base + full
        if width > wide:
            raise SimulationError(f"width {width / PS:.1f} ps lies outside the deck's range")
        if pin == self.clock:
            return self._clock_pulse_deck(level, slew, width, wide, load, settle, full, stored)
        return self._async_pulse_deck(pin, slew, width, wide, load, settle, full)

    def _clock_pulse_deck(self, level, slew, width, wide, load, settle, full, stored):
        one = self._data_for(stored, {})
        zero = self._data_for(1 - stored, {})
        drives = self.drives(zero)
        clock = drives[self.clock]
        active_level = 1 - self.idle
        time = 0.2 * NS + self.full(self.sharp)
        self.clock_edge(clock, time, self.sharp)
        marks = []
        if level == active_level:
            self.clock_edge(clock, time + settle, self.sharp, active=False)
            time += settle
            for pulse in (wide, None, width):
                self._set_levels(drives, one if pulse else zero, time + settle / 2)
                edge = time + settle + full
                if pulse is None:
                    self.clock_edge(clock, edge, self.sharp)
                    self.clock_edge(clock, edge + settle, self.sharp, active=False)
                    time = edge + settle
                    continue
                self.clock_edge(clock, edge, slew)
                self.clock_edge(clock, edge + pulse, slew, active=False)
                marks.append(edge)
                time = edge + pulse + full + settle
        else:
            time += settle
            for pulse in (wide, None, width):
                self._set_levels(drives, one if pulse else zero, time - settle / 2)
                low = time + full
                if pulse is None:
                    self.clock_edge(clock, low, self.sharp, active=False)
                    self.clock_edge(clock, low + settle, self.sharp)
                    time = low + 2 * settle
                    continue
                self.clock_edge(clock, low, slew, active=False)
                self.clock_edge(clock, low + pulse, slew)
                marks.append(low + pulse)
                time = low + pulse + full + 2 * settle
        stop = max(marks[-1] + full + settle, time)
        return self.constraint_deck(f"{self.clock} pulse", drives, load, stop), marks, stored

    def _async_pulse_deck(self, pin, slew, width, wide, load, settle, full):
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        store = self._data_for(1 - forced, {})
        drives = self.drives(dict(store, **{pin: 1 - cls.active}))
        clock, drive = drives[self.clock], drives[pin]
        time = 0.2 * NS + self.full(self.sharp)
        marks = []
        for pulse in (wide, width):
            self.clock_edge(clock, time, self.sharp)
            self.clock_edge(clock, time + settle, self.sharp, active=False)
            edge = time + settle + full
            drive.to(edge, cls.active, slew)
            drive.to(edge + pulse, 1 - cls.active, slew)
            marks.append(edge)
            time = edge + pulse + full + settle
        return self.constraint_deck(f"{pin} pulse", drives, load, time), marks, forced

    def pulse_probe(self, waves, pin, level, marks, stored, slew, width):
        end = waves["time"][-1]
        begin = marks[-1] - self.full(slew) / 2
        passed = all(measure.settles(waves["time"], waves[f"v({o.lower()})"],
                                     self._target(o, stored), self._vdd(), begin, end)
                     for o in self.behaviour.outputs)
        if pin == self.clock:
            return self._pushout(waves, marks[0], marks[1], slew, stored, passed, width)
        edge = "rise" if self.asyncs[pin].active else "fall"
        return self._pushout(waves, marks[0], marks[1], slew, stored, passed, width,
                             pin=pin, pin_edge=edge)

    # --------------------------------------------------------------------------
    # Pin capacitance
    # --------------------------------------------------------------------------

    def capacitance_deck(self, pin, levels, slew, load):
        """The pin rises and then falls, with the outputs loaded."""
        full = self.full(slew)
        drives = self.drives(dict(levels, **{pin: 0}))
        rise = 0.5 * NS + full / 2
        fall = rise + full + CHARGE_WINDOW + 0.1 * NS
        drives[pin].to(rise, 1, slew).to(fall, 0, slew)
        deck = self.deck(f"{pin} capacitance", drives, load, fall + full / 2 + CHARGE_WINDOW + 0.1 * NS)
        deck.vectors.append(f"i(v{pin.lower()})")
        return deck, (rise, fall), full

    def capacitance_measure(self, waves, pin, times, full):
        """Charge from the start of each ramp until the cell has settled, over the swing.

        The window runs past the ramp, because internal nodes that switch
        after the ramp draw Miller charge through the pin; stopping at the
        ramp's end reads the clock pin about 35 % low.
        """
        current = waves[f"i(v{pin.lower()})"]
        result = {}
        for edge, centre in zip(("rise", "fall"), times):
            begin = centre - full / 2
            charge = measure.charge(waves["time"], current, begin, begin + full + CHARGE_WINDOW)
            result[edge] = abs(charge) / self._vdd()
        return result

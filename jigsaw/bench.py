# ------------------------------------------------------------------------------
# bench.py   Stimulus and measurement for flip-flop experiments
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from jigsaw import measure
from jigsaw.arcs import evaluate
from jigsaw.config import method, options as deck_options
from jigsaw.sim import Deck, Drive, SimulationError, Stop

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


@dataclass
class Marks:
    """Where a constraint deck's test edge lies and what the outputs must do after it."""

    edge: float
    stored: int
    pin: str
    pin_edge: str
    slew: float
    stays: bool = False
    pulse_end: float | None = None


class FlopBench:
    """Decks and measurements of one edge-triggered cell, from its behaviour."""

    def __init__(self, behaviour, ports, netlist, corner, header, options=None, label=None):
        self.behaviour = behaviour
        self.label = label
        self.ports = ports
        self.netlist = netlist
        self.corner = corner
        self.header = header
        self.options = options or deck_options("nominal")
        settings = method()
        self.sharp = settings["simulation"]["side_slew_ps"] * PS
        self.relaxed_base = settings["constraint"]["relaxed_ns"] * NS
        self.settle_base = settings["delay"]["settle_ns"] * NS
        self.settle_per_farad = settings["delay"]["settle_ns_per_pf"] * NS / 1e-12
        self.pulse_spacing = settings["constraint"]["pulse_spacing_ns"] * NS
        self.clock = self.find_clock(behaviour)
        self.rising = behaviour.classes[self.clock].active == 1
        self.idle = 0 if self.rising else 1
        self.asyncs = {pin: behaviour.classes[pin] for pin in behaviour.of_kind("async")}

    def find_clock(self, behaviour):
        clocks = behaviour.of_kind("edge_clock")
        if len(clocks) != 1:
            raise SimulationError(f"{behaviour.cell}: the flip-flop bench needs one edge clock")
        return clocks[0]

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
        if self.label:
            title = f"{title} {self.label}"
        return Deck(title, self.behaviour.cell, self.ports, self.netlist, drives,
                    {pin: loads for pin in outputs}, stop, vectors,
                    max_step=max_step or self.options.delay_step, options=self.options)

    def constraint_deck(self, title, drives, loads, stop):
        return self.deck(title, drives, loads, stop, max_step=self.options.constraint_step)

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
        change = self.data_change(first, self.settle(load), 2 * sharp)
        edges = []
        time = first + self.settle(load) + full + 0.5 * NS
        for levels in (rise_levels, fall_levels):
            self._set_levels(drives, levels, change)
            self.clock_edge(clock, time, slew)
            self.clock_edge(clock, time + hold, slew, active=False)
            edges.append(time)
            change = self.data_change(time, hold, full)
            time += 2 * hold + 0.5 * NS
        stop = edges[-1] + hold
        return self.deck(self.clock_title, drives, load, stop), edges

    clock_title = "clock to output"

    def data_change(self, edge, high, full):
        """When the data change for the next edge of the clock deck, after a pulse that
        begins at edge, lasts high and has ramps full long: halfway through the pulse,
        as the flip-flop stores on edges."""
        return edge + high / 2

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
        self._set_levels(drives, side_change, self.side_change_time(first, settle))
        assert_time = first + 1.5 * settle + self.full(slew) / 2
        drives[pin].to(assert_time, cls.active, slew)
        stop = assert_time + self.full(slew) / 2 + settle
        return self.deck(f"{pin} to output", drives, load, stop), assert_time, forced

    def side_change_time(self, first, settle):
        """When the side levels of an asynchronous deck change after the state is stored."""
        return first + settle / 2 + self.full(self.sharp)

    def async_measure(self, waves, pin, assert_time, slew, forced):
        edge = "rise" if self.asyncs[pin].active else "fall"
        return self.pin_edge_measure(waves, pin, edge, assert_time, slew, forced)

    def pin_edge_measure(self, waves, pin, edge, time, slew, state):
        """{output: {edge: (delay, slew)}} from one edge of the pin at time, the outputs
        going to state."""
        found = self.edge_delays(waves, pin, edge, time - self.full(slew), state)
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
    # Constraint decks
    # --------------------------------------------------------------------------

    def window(self, constrained_slew, related_slew, load):
        """Time after the test edge within which the outputs must settle and then stay."""
        return (self.relaxed(constrained_slew, related_slew) + self.full(constrained_slew) / 2
                + self.settle(load))

    def relaxed_offset(self, check, constrained_slew, related_slew):
        """The offset, or the wide pulse, at which the relaxed delay is measured."""
        if check["kind"] == "pulse":
            return self.relaxed_base + self.full(constrained_slew)
        return self.relaxed(constrained_slew, related_slew)

    def check_deck(self, check, constrained_slew, related_slew, offset, load, preceding=0):
        """The deck of one probe of a check, and what its measurement needs.

        preceding adds a cycle before the start state, to show what the
        cell's history does to the boundary.
        """
        kind, pin = check["kind"], check["pin"]
        if kind in ("setup", "hold"):
            return self.setup_deck(pin, check["edge"], check["side"], constrained_slew,
                                   related_slew, offset, load, hold=kind == "hold",
                                   preceding=preceding)
        if kind in ("recovery", "removal"):
            return self.recovery_deck(pin, check["side"], constrained_slew, related_slew, offset,
                                      load, removal=kind == "removal", preceding=preceding)
        if kind in ("non_seq_setup", "non_seq_hold"):
            if preceding:
                raise SimulationError("an ordering deck has no preceding cycle")
            return self.ordering_deck(pin, check["related"], check["side"], constrained_slew,
                                      related_slew, offset, load, hold=kind == "non_seq_hold")
        if preceding:
            raise SimulationError("a pulse-width deck has no preceding cycle")
        return self.pulse_deck(pin, check["level"], constrained_slew, offset, load,
                               check.get("stored", 1))

    def setup_deck(self, pin, pin_edge, side, pin_slew, clock_slew, offset, load, hold=False,
                   preceding=0):
        """One edge that stores the start state, a settling time, and the test edge.

        Setup: the pin reaches its new level offset before the active edge and
        that level must be stored. Hold: the pin leaves its level offset after
        the edge and the old level must be stored.
        """
        relaxed = self._in_range(offset, pin_slew, clock_slew)
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle = self.settle(load)
        start_level, stored_level, stored, drives, first = self.check_start(pin, pin_edge, side, hold,
                                                                            preceding, settle)
        clock, data = drives[self.clock], drives[pin]

        # Start state
        self.clock_edge(clock, first, self.sharp)
        self.clock_edge(clock, first + settle, self.sharp, active=False)
        ready = first + settle + self.relaxed_base / 2

        # Test edge
        if hold:
            data.to(ready + full_pin / 2, stored_level, pin_slew)
            test_edge = ready + full_pin + 2 * relaxed
            data.to(test_edge + offset, start_level, pin_slew)
        else:
            test_edge = ready + full_pin / 2 + full_clock / 2 + relaxed
            data.to(test_edge - offset, stored_level, pin_slew)
        self.clock_edge(clock, test_edge, clock_slew)
        stop = test_edge + self.window(pin_slew, clock_slew, load)
        title = f"{pin} {'hold' if hold else 'setup'}"
        return self.constraint_deck(title, drives, load, stop), \
            Marks(test_edge, stored, self.clock, self.active_edge(), clock_slew)

    def check_start(self, pin, pin_edge, side, hold, preceding, settle):
        """Levels of a setup or hold deck, and its drivers up to the start state: the pin's
        start level, the level to store, the state stored, the drivers, and the time of the
        clock edge that stores the start state. A preceding cycle first stores the other
        level and then sets the pin to its start level."""
        after = 1 if pin_edge == "rise" else 0
        before = 1 - after
        start_level, stored_level = (after, before) if hold else (before, after)
        levels = dict(self.inactive_levels(), **side)
        levels[self.clock] = self.idle
        stored = self.state_after(dict(levels, **{pin: stored_level}))
        if stored == self.state_after(dict(levels, **{pin: start_level})):
            raise SimulationError(f"{pin} does not set the stored state in this side state")
        drives = self.drives(dict(levels, **{pin: stored_level if preceding else start_level}))
        clock, data = drives[self.clock], drives[pin]
        first = 0.2 * NS + self.full(self.sharp)
        if preceding:
            self.clock_edge(clock, first, self.sharp)
            self.clock_edge(clock, first + settle, self.sharp, active=False)
            data.to(first + 1.5 * settle, start_level, self.sharp)
            first += 2 * settle
        return start_level, stored_level, stored, drives, first

    def recovery_deck(self, pin, side, pin_slew, clock_slew, offset, load, removal=False,
                      preceding=0):
        """The pin, asserted from the start, releases offset before (recovery) or after
        (removal) the active edge."""
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        levels = self._data_for(1 - forced, side)
        levels[pin] = 1 - cls.active if preceding else cls.active
        relaxed = self._in_range(offset, pin_slew, clock_slew)
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle = self.settle(load)
        drives = self.drives(levels)
        clock, release = drives[self.clock], drives[pin]
        begin = 0.2 * NS

        # Preceding cycle that stores the data, then the pin asserts again
        if preceding:
            edge = begin + self.full(self.sharp)
            self.clock_edge(clock, edge, self.sharp)
            self.clock_edge(clock, edge + settle, self.sharp, active=False)
            release.to(edge + 1.5 * settle, cls.active, self.sharp)
            begin = edge + 2.5 * settle
        edge = begin + full_pin + relaxed + full_clock / 2
        release.to(edge + offset if removal else edge - offset, 1 - cls.active, pin_slew)
        self.clock_edge(clock, edge, clock_slew)
        stop = edge + self.window(pin_slew, clock_slew, load)
        title = f"{pin} {'removal' if removal else 'recovery'}"
        marks = Marks(edge, forced if removal else 1 - forced, self.clock, self.active_edge(),
                      clock_slew, stays=removal)
        return self.constraint_deck(title, drives, load, stop), marks

    def ordering_deck(self, pin, related, side, pin_slew, related_slew, offset, load, hold=False):
        """Both asynchronous pins asserted from the start, where the output takes the
        value that the cell gives them together; then both release.

        Setup: the pin releases offset before the related pin, and the related
        pin's own forced value must be reached and kept. Hold: the pin releases
        offset after the related pin, and the value of both together must be kept
        throughout, with no glitch.
        """
        cls, other = self.asyncs[pin], self.asyncs[related]
        both = self.both_asserted()
        levels = {name: 0 for name in self.behaviour.inputs}
        levels.update(side)
        levels.update({self.clock: self.idle, pin: cls.active, related: other.active})
        relaxed = self._in_range(offset, pin_slew, related_slew)
        full_pin, full_related = self.full(pin_slew), self.full(related_slew)
        drives = self.drives(levels)
        edge = 0.2 * NS + full_pin + relaxed + full_related / 2
        release = edge + offset if hold else edge - offset
        drives[pin].to(release, 1 - cls.active, pin_slew)
        drives[related].to(edge, 1 - other.active, related_slew)
        stop = edge + self.window(pin_slew, related_slew, load)

        # The judged span starts with the earlier ramp
        first, slew = (release, pin_slew) if release < edge else (edge, related_slew)
        marks = Marks(first, both if hold else self._forced_state(related), related,
                      "rise" if not other.active else "fall", slew, stays=hold)
        return self.constraint_deck(f"{pin} to {related} {'hold' if hold else 'setup'}", drives,
                                    load, stop), marks

    def both_asserted(self):
        """The state that the clear and preset give together, from clear_preset_var1."""
        value = self.behaviour.sequential.get("clear_preset_var1")
        if value not in ("H", "L"):
            raise SimulationError(f"{self.behaviour.cell}: no state is known with both "
                                  f"asynchronous pins asserted")
        return 1 if value == "H" else 0

    def pulse_deck(self, pin, level, slew, width, load, stored=1):
        """After the start state is stored, one pulse of the width, 50 % to 50 %, at level."""
        if width <= 0:
            raise SimulationError(f"width {width / PS:.1f} ps is not positive")
        full = self.full(slew)
        if width > self.relaxed_base + full * (1 + 1e-9):
            raise SimulationError(f"width {width / PS:.1f} ps lies outside the deck's range")
        if pin == self.clock:
            return self._clock_pulse_deck(level, slew, width, load, stored)
        return self._async_pulse_deck(pin, slew, width, load)

    def _clock_pulse_deck(self, level, slew, width, load, stored):
        settle, full = self.settle(load), self.full(slew)
        one = self._data_for(stored, {})
        drives = self.drives(self._data_for(1 - stored, {}))
        clock = drives[self.clock]
        time = 0.2 * NS + self.full(self.sharp)
        self.clock_edge(clock, time, self.sharp)
        if level == 1 - self.idle:
            self.clock_edge(clock, time + settle, self.sharp, active=False)
            self._set_levels(drives, one, time + 1.5 * settle)
            edge = time + 2 * settle + full
            self.clock_edge(clock, edge, slew)
            self.clock_edge(clock, edge + width, slew, active=False)
            capture, stop = edge, edge + width + full + settle
        else:
            self._set_levels(drives, one, time + settle / 2)
            low = time + settle + full
            self.clock_edge(clock, low, slew, active=False)
            self.clock_edge(clock, low + width, slew)
            capture = low + width
            stop = capture + full + settle
        marks = Marks(capture, stored, self.clock, self.active_edge(), slew)
        return self.constraint_deck(f"{self.clock} pulse", drives, load, stop), marks

    def _async_pulse_deck(self, pin, slew, width, load):
        settle, full = self.settle(load), self.full(slew)
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        drives = self.drives(dict(self._data_for(1 - forced, {}), **{pin: 1 - cls.active}))
        clock, drive = drives[self.clock], drives[pin]
        time = 0.2 * NS + self.full(self.sharp)
        self.clock_edge(clock, time, self.sharp)
        self.clock_edge(clock, time + settle, self.sharp, active=False)

        # The pulse comes a long hold after the clock that stores the state, because a
        # short one leaves internal nodes that ease the force (reports/reset_pulse_history.md)
        if self.pulse_spacing <= 0:
            raise SimulationError(f"pulse spacing {self.pulse_spacing / NS:.4g} ns is not positive")
        edge = time + settle + self.pulse_spacing
        drive.to(edge, cls.active, slew)
        drive.to(edge + width, 1 - cls.active, slew)
        stop = edge + width + full + settle
        marks = Marks(edge, forced, pin, "rise" if cls.active else "fall", slew)
        return self.constraint_deck(f"{pin} pulse", drives, load, stop), marks

    def active_edge(self):
        return "rise" if self.rising else "fall"

    def _in_range(self, offset, constrained_slew, related_slew):
        relaxed = self.relaxed(constrained_slew, related_slew)
        if abs(offset) > relaxed * (1 + 1e-9):
            raise SimulationError(f"offset {offset / PS:.1f} ps lies outside the deck's range")
        return relaxed

    # --------------------------------------------------------------------------
    # Constraint measurement
    # --------------------------------------------------------------------------

    def check_probe(self, waves, marks, offset, relaxed=None):
        """Pass-fail at the test edge, and the delay ratio of the worst output to its relaxed delay."""
        time, end = waves["time"], waves["time"][-1]
        begin = marks.edge - self.full(marks.slew) / 2
        judge = measure.stays if marks.stays else measure.settles
        passed = all(judge(time, waves[f"v({o.lower()})"], self._target(o, marks.stored),
                           self._vdd(), begin, end)
                     for o in self.behaviour.outputs)
        if marks.stays or relaxed is None:
            return Probe(offset, passed, None, None)
        delays = self.check_delays(waves, marks)
        if not passed or None in delays.values():
            return Probe(offset, passed, None, None)
        worst = max(self.behaviour.outputs, key=lambda o: delays[o] / relaxed[o])
        return Probe(offset, passed, delays[worst], relaxed[worst])

    def check_delays(self, waves, marks):
        """Delay of each output from the test edge, None where the output has no edge."""
        reference = self._cross(waves, marks.pin, marks.pin_edge,
                                marks.edge - self.full(marks.slew))
        found = {}
        for output in self.behaviour.outputs:
            arrival = self._arrival(waves, output, self.output_edge(output, marks.stored),
                                    reference)
            found[output] = None if arrival is None else arrival - reference
        return found

    def relaxed_delays(self, waves, marks):
        """Delays of the relaxed deck, which must pass."""
        probe = self.check_probe(waves, marks, None)
        delays = self.check_delays(waves, marks)
        if not probe.passed or None in delays.values():
            raise SimulationError("the relaxed deck does not give the expected output edges")
        return delays

    def _target(self, output, state):
        level = state if self.behaviour.polarity[output] > 0 else 1 - state
        return level * self._vdd()

    def final_levels(self, marks):
        """The level each output must hold at the end of a probe's window."""
        return {o: self._target(o, marks.stored) for o in self.behaviour.outputs}

    def early_stops(self, deck, marks):
        """Where a probe may end before its stop time with its verdict decided.

        An output that must stay put fails once it leaves its band, so that
        stop arms as judging begins. An output that must change runs to the
        window's end, because near the boundary of a hold or a pulse width it
        can reach its final level and leave it again.
        """
        if not marks.stays:
            return ()
        band = self._vdd() * measure.BAND_PCT / 100
        begin = marks.edge - self.full(marks.slew) / 2
        return (Stop("leave", begin, tuple((f"v({o.lower()})", level, band)
                                           for o, level in self.final_levels(marks).items())),)

    def delay_stops(self, state, edge):
        """A delay deck ends once every output holds the state that its last measured edge
        stores; the clock's return after it changes nothing that is measured."""
        band = self._vdd() * measure.BAND_PCT / 100
        return (Stop("settle", edge, tuple((f"v({o.lower()})", self._target(o, state), band)
                                           for o in self.behaviour.outputs)),)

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

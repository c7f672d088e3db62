# ------------------------------------------------------------------------------
# latch.py   Stimulus and measurement for level-sensitive latches
# ------------------------------------------------------------------------------

from jigsaw.bench import NS, FlopBench, Marks
from jigsaw.config import ConfigError, method
from jigsaw.sim import SimulationError


def phases(settings):
    """The closed and open phases, in seconds, of the cycle that stores a setup or hold
    deck's start state."""
    found = []
    for key in ("latch_closed_ns", "latch_open_ns"):
        value = settings.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"spec/method.toml [constraint] {key} is {value!r}; it must be a "
                              f"time above zero")
        found.append(float(value) * NS)
    return tuple(found)


class LatchBench(FlopBench):
    """Decks of a latch, on the flip-flop bench's drivers and measurements.

    The enable opens the latch at its active level. Q follows D while the
    latch is open, and setup, hold, recovery and removal refer to the
    closing edge. Decks change data only while the latch is closed, unless
    the change is the test itself.
    """

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.closed_phase, self.open_phase = phases(method()["constraint"])

    def find_clock(self, behaviour):
        enables = behaviour.of_kind("level_enable")
        if len(enables) != 1:
            raise SimulationError(f"{behaviour.cell}: the latch bench needs one level enable")
        return enables[0]

    def closing_edge(self):
        return "fall" if self.rising else "rise"

    def open_levels(self, levels):
        return dict(levels, **{self.clock: 1 - self.idle})

    # --------------------------------------------------------------------------
    # Enable to output, at the opening edge: the flip-flop's clock deck with the
    # data moved only while the latch is closed
    # --------------------------------------------------------------------------

    clock_title = "enable to output"

    def data_change(self, edge, high, full):
        """After the latch has closed again, so that the next opening moves the output."""
        return edge + high + full / 2 + 0.1 * NS

    def side_change_time(self, first, settle):
        """After the latch has closed on the stored state, so that data it sees open
        cannot overwrite it; a side state that keeps it open holds that data already."""
        return first + settle + self.full(self.sharp) + 0.1 * NS

    # --------------------------------------------------------------------------
    # Data to output while transparent, and release through the open latch
    # --------------------------------------------------------------------------

    def transparent_deck(self, pin, side, slew, load):
        """The latch open from the start, the pin rises and then falls with the slew."""
        full = self.full(slew)
        levels = self.open_levels(dict(self.inactive_levels(), **side))
        low = self.state_after(dict(levels, **{pin: 0}))
        if low == self.state_after(dict(levels, **{pin: 1})):
            raise SimulationError(f"{pin} does not move the output in this side state")
        drives = self.drives(dict(levels, **{pin: 0}))
        settle = self.settle(load)
        rise = 0.2 * NS + settle + full / 2
        fall = rise + full + settle
        drives[pin].to(rise, 1, slew).to(fall, 0, slew)
        stop = fall + full / 2 + settle
        return self.deck(f"{pin} to output", drives, load, stop), (rise, fall), (1 - low, low)

    def transparent_measure(self, waves, pin, times, states, slew):
        half = self.full(slew) / 2
        result = {}
        for (edge, centre, state) in zip(("rise", "fall"), times, states):
            found = self.edge_delays(waves, pin, edge, centre - half, state)
            for output, (output_edge, delay, value) in found.items():
                result.setdefault(output, {})[output_edge] = (delay, value)
        return result

    def release_deck(self, pin, side, slew, load):
        """The pin asserted with the latch open on data that it does not force, then released."""
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        levels = self.open_levels(self._data_for(1 - forced, side))
        levels[pin] = cls.active
        drives = self.drives(levels)
        settle = self.settle(load)
        release = 0.2 * NS + settle + self.full(slew) / 2
        drives[pin].to(release, 1 - cls.active, slew)
        stop = release + self.full(slew) / 2 + settle
        return self.deck(f"{pin} release", drives, load, stop), release, 1 - forced

    def release_measure(self, waves, pin, release, slew, state):
        edge = "fall" if self.asyncs[pin].active else "rise"
        return self.pin_edge_measure(waves, pin, edge, release, slew, state)

    # --------------------------------------------------------------------------
    # Constraint decks, to the closing edge
    # --------------------------------------------------------------------------

    def check_start(self, pin, pin_edge, side, hold, preceding, settle):
        """The flip-flop bench's levels, with the latch open at the operating point, so that
        the deck starts from data that has held its level. The time returned is that of
        the closing edge that stores the start state. A preceding cycle starts open on the
        other level, closes, sets the pin to its start level and opens again."""
        start_level, stored_level, stored, drives, first = super().check_start(
            pin, pin_edge, side, hold, 0, settle)
        clock, data = drives[self.clock], drives[pin]
        clock.initial = 1 - self.idle
        if preceding:
            data.initial = stored_level
            self.clock_edge(clock, first, self.sharp, active=False)
            data.to(first + 0.5 * settle, start_level, self.sharp)
            self.clock_edge(clock, first + settle, self.sharp)
            first += 2 * settle
        return start_level, stored_level, stored, drives, first

    def setup_deck(self, pin, pin_edge, side, pin_slew, clock_slew, offset, load, hold=False,
                   preceding=0):
        """The latch, open on the start state, closes, opens again on it and closes at the
        test edge.

        Setup: the pin reaches its new level offset before the closing edge,
        and the output must take it and keep it; the pushout delay runs from
        the pin's edge. Hold: the pin leaves its level offset after the
        closing edge, and the output must keep the old level.
        """
        relaxed = self._in_range(offset, pin_slew, clock_slew)
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle = self.settle(load)
        start_level, stored_level, stored, drives, first = self.check_start(pin, pin_edge, side, hold,
                                                                            preceding, settle)
        clock, data = drives[self.clock], drives[pin]

        # The start state stored by a closed phase, so that the output stays put when the
        # latch opens again for the test
        self.clock_edge(clock, first, self.sharp, active=False)
        opening = first + self.closed_phase
        self.clock_edge(clock, opening, self.sharp)
        ready = opening + self.open_phase

        if hold:
            data.to(ready + full_pin / 2, stored_level, pin_slew)
            test_edge = ready + full_pin + 2 * relaxed
            self.clock_edge(clock, test_edge, clock_slew, active=False)
            data.to(test_edge + offset, start_level, pin_slew)
            marks = Marks(test_edge, stored, self.clock, self.closing_edge(), clock_slew, stays=True)
        else:
            test_edge = ready + full_pin / 2 + full_clock / 2 + relaxed
            data.to(test_edge - offset, stored_level, pin_slew)
            self.clock_edge(clock, test_edge, clock_slew, active=False)
            marks = Marks(test_edge - offset, stored, pin, pin_edge, pin_slew)
        stop = test_edge + self.window(pin_slew, clock_slew, load)
        title = f"{pin} {'hold' if hold else 'setup'}"
        return self.constraint_deck(title, drives, load, stop), marks

    def recovery_deck(self, pin, side, pin_slew, clock_slew, offset, load, removal=False,
                      preceding=0):
        """The pin, asserted while the latch is open on data it does not force, releases
        offset before (recovery) or after (removal) the closing edge.

        Recovery passes where the output takes the data and keeps it after
        closing, and its pushout delay runs from the release. Removal passes
        where the output stays forced.
        """
        cls = self.asyncs[pin]
        forced = self._forced_state(pin)
        levels = self._data_for(1 - forced, side)
        levels[pin] = 1 - cls.active if preceding else cls.active
        relaxed = self._in_range(offset, pin_slew, clock_slew)
        full_pin, full_clock = self.full(pin_slew), self.full(clock_slew)
        settle = self.settle(load)
        drives = self.drives(levels)
        clock, release = drives[self.clock], drives[pin]
        begin = 0.2 * NS + self.full(self.sharp)

        # Preceding cycle that stores the data, then the pin asserts again
        if preceding:
            self.clock_edge(clock, begin, self.sharp)
            self.clock_edge(clock, begin + settle, self.sharp, active=False)
            release.to(begin + 1.5 * settle, cls.active, self.sharp)
            begin += 2.5 * settle
        self.clock_edge(clock, begin, self.sharp)
        edge = begin + settle + full_pin + relaxed + full_clock / 2
        moment = edge + offset if removal else edge - offset
        release.to(moment, 1 - cls.active, pin_slew)
        self.clock_edge(clock, edge, clock_slew, active=False)
        stop = edge + self.window(pin_slew, clock_slew, load)
        if removal:
            marks = Marks(edge, forced, self.clock, self.closing_edge(), clock_slew, stays=True)
        else:
            marks = Marks(moment, 1 - forced, pin, "fall" if cls.active else "rise", pin_slew)
        title = f"{pin} {'removal' if removal else 'recovery'}"
        return self.constraint_deck(title, drives, load, stop), marks

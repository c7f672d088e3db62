# ------------------------------------------------------------------------------
# clockgate.py   Stimulus and measurement for integrated clock gates
# ------------------------------------------------------------------------------

import numpy as np

from jigsaw import measure
from jigsaw.bench import NS, FlopBench, Marks, Probe
from jigsaw.sim import SimulationError


class ClockGateBench(FlopBench):
    """Decks of a clock gate, on the flip-flop bench's drivers and measurements.

    The enables pass a latch that is open while the clock is low, and the
    gated clock follows the clock while the latched enable is 1. Setup and
    hold of an enable refer to the clock's rising edge: the gated clock must
    pulse, or stay low, as the enable says, and where it pulses the delay
    from the clock is pushed out as for a flip-flop.
    """

    def find_clock(self, behaviour):
        clocks = behaviour.of_kind("gated_clock")
        if len(clocks) != 1:
            raise SimulationError(f"{behaviour.cell}: the clock-gate bench needs one gated clock")
        return clocks[0]

    def enabled(self, side):
        """True where the side levels leave the gate open."""
        return self.state_after(dict(side, **{self.clock: self.idle})) == 1

    # --------------------------------------------------------------------------
    # Clock to gated clock
    # --------------------------------------------------------------------------

    def gate_deck(self, side, slew, load):
        """The gate open from the start, one clock pulse with the indexed slew."""
        if not self.enabled(side):
            raise SimulationError(f"the gate stays shut with {side}")
        full, settle = self.full(slew), self.settle(load)
        drives = self.drives(side)
        rise = 0.2 * NS + settle + full / 2
        fall = rise + full + settle
        self.clock_edge(drives[self.clock], rise, slew)
        self.clock_edge(drives[self.clock], fall, slew, active=False)
        stop = fall + full / 2 + settle
        return self.deck(f"{self.clock} to gated clock", drives, load, stop), (rise, fall)

    def gate_measure(self, waves, times, slew):
        half = self.full(slew) / 2
        result = {}
        for edge, centre, state in zip(("rise", "fall"), times, (1, 0)):
            found = self.edge_delays(waves, self.clock, edge, centre - half, state)
            for output, (output_edge, delay, value) in found.items():
                result.setdefault(output, {})[output_edge] = (delay, value)
        return result

    # --------------------------------------------------------------------------
    # Enable checks
    # --------------------------------------------------------------------------

    def setup_deck(self, pin, pin_edge, side, pin_slew, clock_slew, offset, load, hold=False,
                   preceding=0):
        """The flip-flop's deck; where the latched enable is 0 the gated clock must stay low."""
        deck, marks = super().setup_deck(pin, pin_edge, side, pin_slew, clock_slew, offset, load,
                                         hold=hold, preceding=preceding)
        if marks.stored == 0:
            marks.stays = True
        return deck, marks

    # --------------------------------------------------------------------------
    # Clock pulse width
    # --------------------------------------------------------------------------

    def _clock_pulse_deck(self, level, slew, width, load, stored):
        """A low pulse must let a new enable into the latch, as the flip-flop's clock
        stores data; a high pulse must pass to the gated clock at full swing."""
        if level != 1 - self.idle:
            return super()._clock_pulse_deck(level, slew, width, load, stored)
        if stored != 1:
            raise SimulationError("a high clock pulse is judged with the gate open")
        settle, full = self.settle(load), self.full(slew)
        drives = self.drives(self._data_for(1, {}))
        edge = 0.2 * NS + settle + full / 2
        self.clock_edge(drives[self.clock], edge, slew)
        self.clock_edge(drives[self.clock], edge + width, slew, active=False)
        stop = edge + width + full + settle
        marks = Marks(edge, 1, self.clock, self.active_edge(), slew, pulse_end=edge + width)
        return self.constraint_deck(f"{self.clock} pulse", drives, load, stop), marks

    def check_probe(self, waves, marks, offset, relaxed=None):
        """A high pulse passes where every output reaches its rail within 10 % during the
        pulse and settles back once the clock has fallen."""
        if marks.pulse_end is None:
            return super().check_probe(waves, marks, offset, relaxed)
        time, end = waves["time"], waves["time"][-1]
        begin = marks.edge - self.full(marks.slew) / 2
        passed = True
        for output in self.behaviour.outputs:
            wave = waves[f"v({output.lower()})"]
            high, low = self._target(output, 1), self._target(output, 0)
            span = (time >= begin) & (time <= end)
            if not np.any(np.abs(wave[span] - high) <= 0.1 * self._vdd()):
                passed = False
            elif not measure.settles(time, wave, low, self._vdd(), marks.pulse_end, end):
                passed = False
        if relaxed is None or not passed:
            return Probe(offset, passed, None, None)
        delays = self.check_delays(waves, marks)
        if None in delays.values():
            return Probe(offset, passed, None, None)
        worst = max(self.behaviour.outputs, key=lambda o: delays[o] / relaxed[o])
        return Probe(offset, passed, delays[worst], relaxed[worst])

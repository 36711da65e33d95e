"""Piecewise-linear input schedules with straight ramps."""

from dataclasses import dataclass, field


@dataclass
class Edge:
    pin: str
    start: float
    direction: int
    slew: float
    ramp: float

    @property
    def end(self):
        return self.start + self.ramp

    @property
    def middle(self):
        return self.start + 0.5 * self.ramp


@dataclass
class Schedule:
    """Inputs of one run. Times in seconds; slews between the header's slew thresholds."""

    initial: dict
    vdd: float
    slew_span: float
    edges: list = field(default_factory=list)
    time: float = 0.0

    def ramp(self, slew):
        return slew / self.slew_span

    def level(self, pin, at=None):
        value = self.initial[pin]
        for edge in self.edges:
            if edge.pin == pin and (at is None or edge.start <= at):
                value = 1 if edge.direction > 0 else 0
        return value

    def levels(self, at=None):
        return {pin: self.level(pin, at) for pin in self.initial}

    def edge(self, pin, direction, slew, start=None, overlap=False):
        """Append an edge; a pin already at the target level is an error. With overlap, the
        edge may start before the previous one ends, and the ramps add (a narrow pulse)."""
        start = self.time if start is None else start
        target = 1 if direction > 0 else 0
        if self.level(pin) == target:
            raise ValueError(f"{pin} is already at {target}")
        last = [edge for edge in self.edges if edge.pin == pin]
        if last and start < (last[-1].start if overlap else last[-1].end):
            raise ValueError(f"{pin} edge at {start} overlaps the previous one")
        made = Edge(pin, start, direction, slew, self.ramp(slew))
        self.edges.append(made)
        return made

    def set(self, pin, value, slew, start=None):
        """Move pin to value if it is not there; returns the edge or None."""
        if self.level(pin) == value:
            return None
        return self.edge(pin, +1 if value else -1, slew, start)

    def wait(self, interval):
        self.time += interval
        return self.time

    def pwl(self, pin):
        """The pin's waveform: the sum of its ramps, so ramps that overlap make a pulse whose
        top is cut short."""
        edges = sorted((edge for edge in self.edges if edge.pin == pin), key=lambda e: e.start)
        times = sorted({0.0} | {edge.start for edge in edges} | {edge.end for edge in edges})

        def value(time):
            level = self.initial[pin] * self.vdd
            for edge in edges:
                share = min(max((time - edge.start) / edge.ramp, 0.0), 1.0)
                level += edge.direction * share * self.vdd
            # rails exactly, not a rounding residue of the sum
            for rail in (0.0, self.vdd):
                if abs(level - rail) < 1e-9 * self.vdd:
                    level = rail
            return level

        text = " ".join(f"{time:.9g} {value(time):.6g}" for time in times)
        return f"PWL({text})"

    def sources(self):
        return "\n".join(f"VIN_{pin} {pin.lower()} 0 {self.pwl(pin)}" for pin in self.initial)

    def after(self, time):
        """The schedule from time on, moved to start at zero: the levels at time become the
        initial levels. An edge that is still ramping at time cannot be cut."""
        for edge in self.edges:
            if edge.start < time < edge.end:
                raise ValueError(f"{edge.pin} ramps across the cut at {time:.4g} s")
        initial = dict(self.initial)
        for edge in self.edges:
            if edge.end <= time:
                initial[edge.pin] = 1 if edge.direction > 0 else 0
        moved = [Edge(edge.pin, edge.start - time, edge.direction, edge.slew, edge.ramp)
                 for edge in self.edges if edge.start >= time]
        return Schedule(initial, self.vdd, self.slew_span, moved, max(self.time - time, 0.0))

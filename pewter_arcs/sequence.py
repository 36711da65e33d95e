"""Navigation over the discovered transition table, and schedules built from it."""

import itertools
from collections import deque

from .measure import MeasureError, settled_level


class SequenceError(Exception):
    pass


def _node(vector, outs):
    return (tuple(vector), tuple(outs))


def shortest_toggles(edges, count, source, target):
    """Fewest pin toggles from source to target over edges {(node, pin): node}, or None."""
    previous = {source: None}
    queue = deque([source])
    while queue:
        node = queue.popleft()
        if node == target:
            toggles = []
            while previous[node] is not None:
                node, pin = previous[node]
                toggles.append(pin)
            return list(reversed(toggles))
        for pin in range(count):
            following = edges.get((node, pin))
            if following is not None and following not in previous:
                previous[following] = (node, pin)
                queue.append(following)
    return None


class Navigator:
    def __init__(self, machine, asynchronous=()):
        self.asynchronous = set(asynchronous)
        self.inputs = list(machine["inputs"])
        self.outputs = list(machine["outputs"])
        self.edges = {}
        for vector, outs, pin, next_vector, next_outs in machine["edges"]:
            self.edges[(_node(vector, outs), self.inputs.index(pin))] = _node(next_vector, next_outs)
        self.nodes = {node for node, _ in self.edges} | set(self.edges.values())

    @classmethod
    def of(cls, description):
        """The cell's navigator, which knows its set and reset pins."""
        return cls(description["machine"], [
            name for name, found in description["pins"].items()
            if found.get("role") in ("set", "reset")])

    def node(self, levels, outs):
        """Node for a dict of input levels and a dict (or tuple) of output levels."""
        vector = tuple(levels[pin] for pin in self.inputs)
        if isinstance(outs, dict):
            outs = tuple(outs[pin] for pin in self.outputs)
        return (vector, tuple(outs))

    def step(self, node, pin):
        following = self.edges.get((node, self.inputs.index(pin)))
        if following is None:
            raise SequenceError(f"no recorded move of {pin} from {node}")
        return following

    def holds_cycle(self, node, pin):
        """Two toggles of pin from node come back to node with every output still."""
        middle = self.edges.get((node, self.inputs.index(pin)))
        if middle is None or middle[1] != node[1]:
            return False
        return self.edges.get((middle, self.inputs.index(pin))) == node

    def settled_entries(self, target, clock, returning=False):
        """Ways into target whose last clock cycle held every output: (node, toggles after the
        cycle). target itself when its own cycle holds, else a neighbour with the same outputs
        that one toggle of another input turns into target. A clock gate's enabled output
        follows every clock edge, so there (returning) the last cycle is one that comes back
        to target, as in use, and a state reached only by several still toggles takes the
        fewest."""
        if self.holds_cycle(target, clock):
            return [(target, [])]
        found = self.still_entries(target, clock, self.holds_cycle)
        if found or not returning:
            if not found:
                raise SequenceError(f"no clock cycle that holds the outputs leads to {target}")
            return found
        if self.returns_cycle(target, clock):
            return [(target, [])]
        found = self.still_entries(target, clock, self.returns_cycle) or \
            self.still_entries(target, clock, self.holds_cycle, longest=len(self.inputs))
        if not found:
            raise SequenceError(f"no clock cycle that holds the outputs leads to {target}")
        return found

    def still_entries(self, target, clock, cycle, longest=1):
        """Nodes with target's outputs whose cycle passes the test, from which the fewest
        toggles of other inputs, up to longest, reach target with every output still."""
        clock_index = self.inputs.index(clock)
        toggles = {target: []}
        layer = [target]
        for _ in range(longest):
            reached = []
            for (node, pin), following in sorted(self.edges.items(), key=str):
                if pin == clock_index or node in toggles or node[1] != target[1] or \
                        following not in layer:
                    continue
                toggles[node] = [self.inputs[pin]] + toggles[following]
                reached.append(node)
            found = [(node, toggles[node]) for node in reached if cycle(node, clock)]
            if found:
                return found
            layer = reached
        return []

    def history(self, target, pin, clock, returning=False):
        """The lead-in of pin's measured edge at target: (entry node, toggles from it to target).

        The pin's opposite edge comes one held clock cycle before the measured edge. Where a held
        cycle at that level would change the stored value, the opposite edge comes after the
        cycle's last capturing edge instead. The clock's own edges follow a held cycle. One
        lead-in per event, whatever came before the entry, so every deck kind and the replay
        measure the same thing."""
        if pin == clock:
            node, after = min(self.settled_entries(target, clock, returning),
                              key=lambda entry: (self.moves_asynchronous(entry[1], pin),
                                                 str(entry)))
            return node, [clock, clock] + after
        held = ("still", "returning") if returning else ("still",)
        # the enabled output of a clock gate follows the cycle and comes back, and a latch's
        # data edge moves the output when the latch is open. An asynchronous pin at its
        # opposite (active) level forces the other stored value, so there the cycle after its
        # opposite edge captures the value that the measured edge starts from.
        # set and reset pins move only where no other lead-in exists
        for quiet in ((True, False) if self.asynchronous else (False,)):
            tiers = (held, ("moving",), ("capturing",)) if pin in self.asynchronous else \
                (held, ("moving",))
            for rules in tiers:
                for toggles in self.lead_ins(pin, clock):
                    if quiet and self.moves_asynchronous(toggles, pin):
                        continue
                    vector = list(target[0])
                    for toggled in toggles:
                        if toggled != clock:
                            vector[self.inputs.index(toggled)] ^= 1
                    entries = sorted(node for node in self.nodes if node[0] == tuple(vector))
                    for entry in entries:
                        if any(self.leads_in(entry, toggles, target, pin, rule, clock)
                               for rule in rules):
                            return entry, toggles
        raise SequenceError(f"no held cycle around {pin}'s opposite edge leads into {target}")

    def moves_asynchronous(self, toggles, pin):
        return any(toggled in self.asynchronous and toggled != pin for toggled in toggles)

    def lead_ins(self, pin, clock):
        """Toggle orders in the order of preference: the pin's opposite edge before the cycle,
        inside it or after it; then with the fewest other inputs moved as well, where the
        stored value was captured from a level that they no longer hold."""
        yield [pin, clock, clock]
        yield [clock, pin, clock]
        yield [clock, clock, pin]
        others = [name for name in self.inputs if name not in (pin, clock)]
        for count in range(1, len(others) + 1):
            for moved in itertools.permutations(others, count):
                yield [clock, *moved, pin, clock]
                yield [clock, clock, *moved, pin]
                yield [pin, clock, clock, *moved]

    def leads_in(self, node, toggles, target, pin, rule, clock=None):
        """The toggles take node to target, and only what rule allows moves an output: nothing
        (still), the clock when the cycle comes back (returning), the pin (moving) or the clock
        once the pin has made its opposite edge (capturing)."""
        if rule in ("still", "returning") and node[1] != target[1]:
            return False
        pin_moved = False
        for toggled in toggles:
            following = self.edges.get((node, self.inputs.index(toggled)))
            if following is None:
                return False
            moved = following[1] != node[1]
            if rule == "capturing":
                if moved and not (toggled == clock and pin_moved):
                    return False
            elif moved and (rule == "still" or (rule == "returning") == (toggled == pin)):
                return False
            pin_moved = pin_moved or toggled == pin
            node = following
        return node == target

    def returns_cycle(self, node, pin):
        """Two toggles of pin from node come back to node."""
        middle = self.edges.get((node, self.inputs.index(pin)))
        return middle is not None and self.edges.get((middle, self.inputs.index(pin))) == node

    def path(self, source, target):
        toggles = shortest_toggles(self.edges, len(self.inputs), source, target)
        if toggles is None:
            raise SequenceError(f"{target} cannot be reached from {source}")
        return [self.inputs[pin] for pin in toggles]

    def synchronising(self, vector):
        """Toggles that bring every known node at this input vector to one node."""
        starts = frozenset(node for node in self.nodes if node[0] == tuple(vector))
        if not starts:
            raise SequenceError(f"no known node at {vector}")
        seen = {starts: []}
        queue = deque([starts])
        while queue:
            group = queue.popleft()
            if len(group) == 1:
                return seen[group], next(iter(group))
            for pin in range(len(self.inputs)):
                following = set()
                for node in group:
                    after = self.edges.get((node, pin))
                    if after is None:
                        break
                    following.add(after)
                else:
                    following = frozenset(following)
                    if following not in seen:
                        seen[following] = seen[group] + [self.inputs[pin]]
                        queue.append(following)
        raise SequenceError(f"no synchronising sequence from {sorted(starts)}")


class Sequencer:
    """Builds one run's schedule by walking the transition table.

    Every toggle on the way is a fast edge; a toggle that moves an output waits long
    enough for the output to settle into its load. Each stop records the output levels
    it expects, so a run whose cell did not follow the table is rejected.
    """

    def __init__(self, cell, navigator, fast_slew, short_wait, long_wait, returning=False):
        self.cell = cell
        self.returning = returning
        self.navigator = navigator
        self.fast_slew = fast_slew
        self.short_wait = short_wait
        self.long_wait = long_wait
        zero = {pin: 0 for pin in navigator.inputs}
        self.schedule = cell.schedule(zero)
        self.schedule.wait(short_wait)
        toggles, node = navigator.synchronising(tuple(zero[pin] for pin in navigator.inputs))
        self.checks = []
        for pin in toggles:
            edge = self.schedule.set(pin, 1 - self.schedule.level(pin), fast_slew)
            self.schedule.wait(edge.ramp + long_wait)
        self.node = node
        self.checks.append((self.schedule.time, node[1]))

    def _toggle(self, pin, slew, wait=None):
        following = self.navigator.step(self.node, pin)
        moved = following[1] != self.node[1]
        edge = self.schedule.set(pin, 1 - self.schedule.level(pin), slew)
        self.schedule.wait(edge.ramp + (wait if wait is not None else
                                        (self.long_wait if moved else self.short_wait)))
        self.node = following
        self.checks.append((self.schedule.time, following[1]))
        return edge, following, moved

    def cost(self, target):
        """Output moves, then toggles, on the way from here to target."""
        node = self.node
        moves = 0
        toggles = self.navigator.path(node, target)
        for pin in toggles:
            following = self.navigator.step(node, pin)
            moves += following[1] != node[1]
            node = following
        return moves, len(toggles)

    def nearest_first(self, items, target_of, after_of):
        """Items in the order that a greedy walk visits their targets, cheapest hop first."""
        start = self.node
        remaining = list(items)
        ordered = []
        try:
            while remaining:
                best = min(remaining, key=lambda item: self.cost(target_of(item)))
                remaining.remove(best)
                ordered.append(best)
                self.node = after_of(best)
        finally:
            self.node = start
        return ordered

    def go(self, target):
        for pin in self.navigator.path(self.node, target):
            self._toggle(pin, self.fast_slew)

    def lead_in(self, target, pin, clock):
        """Go to target along the history of pin's measured edge (Navigator.history)."""
        node, toggles = self.navigator.history(target, pin, clock, self.returning)
        self.go(node)
        for toggled in toggles:
            self._toggle(toggled, self.fast_slew)
        if self.node != target:
            raise SequenceError(f"lead-in of {pin} ends at {self.node}, not {target}")

    def event(self, pin, slew, wait):
        """The measured edge; returns the edge, the node before and the node after."""
        before = self.node
        edge, after, _ = self._toggle(pin, slew, wait)
        return edge, before, after

    def verify(self, waves, margin=20e-12, after=None, until=None):
        """Each stop's outputs, just before the next edge, are what the table says; with after
        or until, only the stops in that part of the run."""
        for time, outs in self.checks:
            if (after is not None and time <= after) or (until is not None and time > until):
                continue
            for pin, expected in zip(self.navigator.outputs, outs):
                seen = settled_level(waves.time, waves[f"v({pin.lower()})"], self.cell.vdd,
                                     time - margin, time)
                if seen != expected:
                    raise MeasureError(f"{pin} at {time:.4g} s is {seen}, the table says {expected}")

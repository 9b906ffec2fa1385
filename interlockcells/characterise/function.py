from collections import deque
from dataclasses import dataclass, replace
from itertools import product

LEVELS = {"L": 0, "H": 1}
INPUT_LEVELS = "LH-"
STATE_LEVELS = "LH-"
NEXT = "LHNX"  # X: the statetable leaves the output undetermined


class FunctionError(ValueError):
    """A statetable that cannot be read or that leaves a state undefined."""


def matches(letters: str, values: tuple[int, ...]) -> bool:
    return all(letter == "-" or LEVELS[letter] == value for letter, value in zip(letters, values))


@dataclass(frozen=True)
class Edge:
    """One input edge from a stable pair of input vector and stored state."""

    pin: str
    rising: bool
    vector: tuple[int, ...]  # inputs before the edge, in Function.inputs order
    state: tuple[int, ...]  # outputs before the edge, in Function.outputs order
    next_state: tuple[int, ...]

    @property
    def switches(self) -> bool:
        return self.next_state != self.state

    def moves(self, index: int) -> bool:
        return self.next_state[index] != self.state[index]

    def rises(self, index: int) -> bool:
        return self.next_state[index] > self.state[index]

    @property
    def output_rising(self) -> bool:
        """Direction of the one output that the edge switches."""
        moved = [index for index in range(len(self.state)) if self.moves(index)]
        if len(moved) != 1:
            raise FunctionError(f"{self.pin} {'rise' if self.rising else 'fall'} switches {len(moved)} outputs, not one")
        return self.rises(moved[0])


@dataclass(frozen=True)
class Function:
    """A cell's function as one Liberty statetable on its stored outputs."""

    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    rows: tuple[tuple[str, str, str], ...]  # input levels "LH-", state "LH-" and next state "LHNX", a letter a pin
    storage: tuple[tuple[str, str, bool], ...] = ()  # schematic node, the output it stores, True where inverted

    def __post_init__(self):
        if isinstance(self.outputs, str) or not self.outputs:
            raise FunctionError(f"{self.cell}: outputs must be a tuple of pin names, not {self.outputs!r}")
        for row in self.rows:
            if len(row) != 3:
                raise FunctionError(f"{self.cell}: row {row!r} is not input levels, state and next state")
            levels, state, result = row
            if len(levels) != len(self.inputs) or any(level not in INPUT_LEVELS for level in levels):
                raise FunctionError(f"{self.cell}: row {levels!r} does not give one of L, H, - per input")
            if len(state) != len(self.outputs) or any(level not in STATE_LEVELS for level in state):
                raise FunctionError(f"{self.cell}: row {levels!r} has state {state!r}, not one of L, H, - per output")
            if len(result) != len(self.outputs) or any(level not in NEXT for level in result):
                raise FunctionError(f"{self.cell}: row {levels!r} gives {result!r}, not one of L, H, N, X per output")
        for name, output, _ in self.storage:
            if output not in self.outputs:
                raise FunctionError(f"{self.cell}: storage node {name} stores {output}, which is no output")
        for vector in product((0, 1), repeat=len(self.inputs)):
            for state in self.states():
                self._next(vector, state)

    # EVALUATION

    def states(self) -> list[tuple[int, ...]]:
        return list(product((0, 1), repeat=len(self.outputs)))

    def _next(self, vector: tuple[int, ...], state: tuple[int, ...]) -> tuple[int | None, ...]:
        """Next state of the first matching row, None where it is X."""
        for levels, held, result in self.rows:
            if matches(levels, vector) and matches(held, state):
                return tuple(value if letter == "N" else LEVELS.get(letter) for letter, value in zip(result, state))
        raise FunctionError(f"{self.cell}: no statetable row for {self.describe(vector, state)}")

    def next_state(self, vector: tuple[int, ...], state: tuple[int, ...]) -> tuple[int, ...]:
        following = self._next(vector, state)
        if None in following:
            raise FunctionError(f"{self.cell}: {self.describe(vector, state)} leads to an undetermined state")
        return following

    def forced(self, vector: tuple[int, ...]) -> tuple[int, ...] | None:
        """The state that vector sets whatever the state was, else None."""
        found = {self._next(vector, state) for state in self.states()}
        if len(found) != 1:
            return None
        state = found.pop()
        return None if None in state else state

    def forces(self, vector: tuple[int, ...]) -> bool:
        return self.forced(vector) is not None

    def switching(self, edge: Edge) -> dict[str, bool]:
        """Outputs that the edge switches, True where it rises."""
        return {output: edge.rises(index) for index, output in enumerate(self.outputs) if edge.moves(index)}

    def describe(self, vector: tuple[int, ...], state: tuple[int, ...] | None = None) -> str:
        words = [f"{pin}={value}" for pin, value in zip(self.inputs, vector)]
        if state is not None:
            words += [f"{output}={level}" for output, level in zip(self.outputs, state)]
        return " ".join(words)

    def when(self, vector: tuple[int, ...], state: tuple[int, ...] | None = None, skip: str | None = None) -> str:
        """Liberty when string, e.g. A&!B&!Y."""
        terms = [pin if value else f"!{pin}" for pin, value in zip(self.inputs, vector) if pin != skip]
        if state is not None:
            terms += [output if level else f"!{output}" for output, level in zip(self.outputs, state)]
        return "&".join(terms)

    def tag(self, edge: Edge) -> str:
        """Short name for run folders, e.g. A_rise_B1_Y0."""
        side = [f"{pin}{value}" for pin, value in zip(self.inputs, edge.vector) if pin != edge.pin]
        held = [f"{output}{level}" for output, level in zip(self.outputs, edge.state)]
        return "_".join([edge.pin, "rise" if edge.rising else "fall", *side, *held])

    # STATES AND EDGES

    def stable_pairs(self) -> list[tuple[tuple[int, ...], tuple[int, ...]]]:
        """Every pair of input vector and stored state that is reachable and holds."""
        return sorted(self.paths())

    def paths(self) -> dict[tuple[tuple[int, ...], tuple[int, ...]], list[tuple[int, ...]]]:
        """Shortest input sequence from a forcing vector to each reachable stable pair.

        A sequence starts at a vector that sets the state whatever it was at power-up and
        changes one input at a time.
        """
        found: dict[tuple[tuple[int, ...], tuple[int, ...]], list[tuple[int, ...]]] = {}
        queue = deque()
        for vector in product((0, 1), repeat=len(self.inputs)):
            state = self.forced(vector)
            if state is not None:
                found[(vector, state)] = [vector]
                queue.append((vector, state))
        if not queue:
            raise FunctionError(f"{self.cell}: no input vector sets the state from power-up")
        while queue:
            vector, state = queue.popleft()
            for index in range(len(self.inputs)):
                flipped = tuple(value ^ (position == index) for position, value in enumerate(vector))
                pair = (flipped, self.next_state(flipped, state))
                if pair not in found and self.next_state(*pair) == pair[1]:
                    found[pair] = found[(vector, state)] + [flipped]
                    queue.append(pair)
        return found

    def edges(self) -> list[Edge]:
        """Every single-input edge out of every stable pair."""
        edges = []
        for vector, state in self.stable_pairs():
            for index, pin in enumerate(self.inputs):
                flipped = tuple(value ^ (position == index) for position, value in enumerate(vector))
                edges.append(Edge(pin, vector[index] == 0, vector, state, self.next_state(flipped, state)))
        return edges

    def arcs(self, pin: str, rising: bool, output: str | None = None) -> list[Edge]:
        """Edges of pin that switch output, or any output: the side states of one delay arc."""
        if output is not None and output not in self.outputs:
            raise FunctionError(f"{self.cell}: {output} is no output")
        return [
            edge for edge in self.edges()
            if edge.pin == pin and edge.rising == rising
            and (edge.switches if output is None else edge.moves(self.outputs.index(output)))
        ]

    def quiet(self, pin: str) -> list[Edge]:
        """Edges of pin that leave every output as it is."""
        return [edge for edge in self.edges() if edge.pin == pin and not edge.switches]

    # LIBERTY STATETABLE

    def statetable(self) -> list[str]:
        return [" : ".join(" ".join(letters) for letters in row) for row in self.rows]


C2 = Function(
    cell="c2_1",
    inputs=("A", "B"),
    outputs=("Y",),
    rows=(("LL", "-", "L"), ("HH", "-", "H"), ("LH", "-", "N"), ("HL", "-", "N")),
    storage=(("x", "Y", True),),
)

C2_2 = replace(C2, cell="c2_2")

C2WK = Function(
    cell="c2wk_1",
    inputs=("A", "B"),
    outputs=("Y",),
    rows=C2.rows,
    storage=(("x", "Y", True),),
)

C2P = Function(
    cell="c2p_1",
    inputs=("A", "B"),
    outputs=("Y",),
    rows=(("L-", "-", "L"), ("HH", "-", "H"), ("HL", "-", "N")),
    storage=(("x", "Y", True),),
)

C2RN = Function(
    cell="c2rn_1",
    inputs=("A", "B", "RESET_B"),
    outputs=("Y",),
    rows=(("--L", "-", "L"), ("LLH", "-", "L"), ("HHH", "-", "H"), ("LHH", "-", "N"), ("HLH", "-", "N")),
    storage=(("x", "Y", True),),
)

# Both requests high hold the grant given. No grant there is reached only when both
# rise together, and the latch may resolve either way, so the table leaves it open.
MUTEX = Function(
    cell="mutex2_1",
    inputs=("R1", "R2"),
    outputs=("G1", "G2"),
    rows=(
        ("LL", "--", "LL"),
        ("HL", "--", "HL"),
        ("LH", "--", "LH"),
        ("HH", "HL", "NN"),
        ("HH", "LH", "NN"),
        ("HH", "LL", "XX"),
        ("HH", "HH", "XX"),
    ),
    storage=(("o1", "G1", True), ("o2", "G2", True)),
)

# AIN follows RIN while ROUT is low and ROUT follows AIN while AOUT is low. RIN rising
# from the empty state with AOUT low takes two rows to rest (AIN, then ROUT). LT is
# not stored: it is !(AIN | ROUT).
LCTL = Function(
    cell="lctl_1",
    inputs=("RIN", "AOUT", "RESET_B"),
    outputs=("AIN", "ROUT"),
    rows=(
        ("--L", "--", "LL"),
        ("LLH", "LL", "NN"),
        ("LLH", "LH", "LN"),
        ("LLH", "HL", "NH"),
        ("LLH", "HH", "LH"),
        ("LHH", "LL", "NL"),
        ("LHH", "LH", "LL"),
        ("LHH", "HL", "NN"),
        ("LHH", "HH", "LN"),
        ("HLH", "LL", "HN"),
        ("HLH", "LH", "NN"),
        ("HLH", "HL", "HH"),
        ("HLH", "HH", "NH"),
        ("HHH", "LL", "HL"),
        ("HHH", "LH", "NL"),
        ("HHH", "HL", "HN"),
        ("HHH", "HH", "NN"),
    ),
    storage=(("xa", "AIN", True), ("xb", "ROUT", True)),
)

FUNCTIONS = {function.cell: function for function in (C2, C2_2, C2WK, C2P, C2RN, MUTEX, LCTL)}

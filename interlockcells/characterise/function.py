from collections import deque
from dataclasses import dataclass
from itertools import product

LEVELS = {"L": 0, "H": 1}
NEXT = ("L", "H", "N")


class FunctionError(ValueError):
    """A statetable that cannot be read or that leaves a state undefined."""


@dataclass(frozen=True)
class Edge:
    """One input edge from a stable pair of input vector and stored state."""

    pin: str
    rising: bool
    vector: tuple[int, ...]  # inputs before the edge, in Function.inputs order
    state: int  # stored output before the edge
    next_state: int

    @property
    def switches(self) -> bool:
        return self.next_state != self.state

    @property
    def output_rising(self) -> bool:
        return self.next_state > self.state


@dataclass(frozen=True)
class Function:
    """A cell's function as one Liberty statetable on its stored output."""

    cell: str
    inputs: tuple[str, ...]
    output: str
    rows: tuple[tuple[str, str], ...]  # (input levels as "LH-", next state L, H or N)
    storage: tuple[tuple[str, bool], ...] = ()  # schematic storage nodes, True where inverted

    def __post_init__(self):
        for levels, result in self.rows:
            if len(levels) != len(self.inputs) or any(level not in "LH-" for level in levels):
                raise FunctionError(f"{self.cell}: row {levels!r} does not give one of L, H, - per input")
            if result not in NEXT:
                raise FunctionError(f"{self.cell}: row {levels!r} gives {result!r}, not one of L, H, N")
        for vector in product((0, 1), repeat=len(self.inputs)):
            for state in (0, 1):
                self.next_state(vector, state)

    # EVALUATION

    def next_state(self, vector: tuple[int, ...], state: int) -> int:
        for levels, result in self.rows:
            if all(level == "-" or LEVELS[level] == value for level, value in zip(levels, vector)):
                return state if result == "N" else LEVELS[result]
        raise FunctionError(f"{self.cell}: no statetable row for inputs {self.describe(vector)}")

    def forces(self, vector: tuple[int, ...]) -> bool:
        return self.next_state(vector, 0) == self.next_state(vector, 1)

    def describe(self, vector: tuple[int, ...], state: int | None = None) -> str:
        words = [f"{pin}={value}" for pin, value in zip(self.inputs, vector)]
        if state is not None:
            words.append(f"{self.output}={state}")
        return " ".join(words)

    def when(self, vector: tuple[int, ...], state: int | None = None, skip: str | None = None) -> str:
        """Liberty when string, e.g. A&!B&!Y."""
        terms = [pin if value else f"!{pin}" for pin, value in zip(self.inputs, vector) if pin != skip]
        if state is not None:
            terms.append(self.output if state else f"!{self.output}")
        return "&".join(terms)

    def tag(self, edge: Edge) -> str:
        """Short name for run folders, e.g. A_rise_B1_Y0."""
        side = [f"{pin}{value}" for pin, value in zip(self.inputs, edge.vector) if pin != edge.pin]
        return "_".join([edge.pin, "rise" if edge.rising else "fall", *side, f"{self.output}{edge.state}"])

    # STATES AND EDGES

    def stable_pairs(self) -> list[tuple[tuple[int, ...], int]]:
        """Every pair of input vector and stored state that is reachable and holds."""
        return sorted(self.paths())

    def paths(self) -> dict[tuple[tuple[int, ...], int], list[tuple[int, ...]]]:
        """Shortest input sequence from a forcing vector to each reachable stable pair.

        A sequence starts at a vector that sets the state whatever it was at power-up and
        changes one input at a time.
        """
        found: dict[tuple[tuple[int, ...], int], list[tuple[int, ...]]] = {}
        queue = deque()
        for vector in product((0, 1), repeat=len(self.inputs)):
            if self.forces(vector):
                pair = (vector, self.next_state(vector, 0))
                found[pair] = [vector]
                queue.append(pair)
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

    def arcs(self, pin: str, rising: bool) -> list[Edge]:
        """Edges of pin that switch the output: the side states of one delay arc."""
        return [edge for edge in self.edges() if edge.pin == pin and edge.rising == rising and edge.switches]

    def quiet(self, pin: str) -> list[Edge]:
        """Edges of pin that leave the output as it is."""
        return [edge for edge in self.edges() if edge.pin == pin and not edge.switches]

    # LIBERTY STATETABLE

    def statetable(self) -> list[str]:
        return [" ".join(levels) + " : - : " + result for levels, result in self.rows]


C2 = Function(
    cell="c2_1",
    inputs=("A", "B"),
    output="Y",
    rows=(("LL", "L"), ("HH", "H"), ("LH", "N"), ("HL", "N")),
    storage=(("x", True),),
)

C2P = Function(
    cell="c2p_1",
    inputs=("A", "B"),
    output="Y",
    rows=(("L-", "L"), ("HH", "H"), ("HL", "N")),
    storage=(("x", True),),
)

C2RN = Function(
    cell="c2rn_1",
    inputs=("A", "B", "RESET_B"),
    output="Y",
    rows=(("--L", "L"), ("LLH", "L"), ("HHH", "H"), ("LHH", "N"), ("HLH", "N")),
    storage=(("x", True),),
)

FUNCTIONS = {function.cell: function for function in (C2, C2P, C2RN)}

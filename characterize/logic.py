"""Liberty boolean functions, and the arcs and side states that a cell's functions imply."""

import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if symbol and symbol.isspace():
            continue
        if symbol and symbol not in "!&|^()":
            raise LogicError(f"'{text}': the character '{symbol}' is not one of ! & | ^ ( )")
        tokens.append(name or constant or symbol)
    return tokens


class Function:
    """A function in Liberty's syntax, with ! above & above ^ above |."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError("an empty function")
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise LogicError(f"'{text}': unexpected '{self._tokens[self._position]}'")
        self.inputs = sorted(set(self._names(self._tree)))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"'{self.text}' ends too early")
        self._position += 1
        return token

    def _either(self):
        node = self._exclusive()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._exclusive())
        return node

    def _exclusive(self):
        node = self._both()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._both())
        return node

    def _both(self):
        node = self._factor()
        while self._peek() == "&":
            self._take()
            node = ("&", node, self._factor())
        return node

    def _factor(self):
        token = self._take()
        if token == "!":
            return ("!", self._factor())
        if token == "(":
            node = self._either()
            if self._take() != ")":
                raise LogicError(f"'{self.text}': a bracket is not closed")
            return node
        if token in "&|^)":
            raise LogicError(f"'{self.text}': unexpected '{token}'")
        return token

    def _names(self, node):
        if isinstance(node, str):
            return [] if node in "01" else [node]
        return [name for child in node[1:] for name in self._names(child)]

    def __call__(self, state):
        return self._value(self._tree, state)

    def _value(self, node, state):
        if isinstance(node, str):
            if node in "01":
                return int(node)
            if node not in state:
                raise LogicError(f"'{self.text}' needs a value of {node}")
            return int(bool(state[node]))
        operator = node[0]
        if operator == "!":
            return 1 - self._value(node[1], state)
        left, right = (self._value(child, state) for child in node[1:])
        return {"&": left & right, "|": left | right, "^": left ^ right}[operator]


def states(names):
    """Every assignment of 0 and 1 to names, in counting order with the first name most significant."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when(state):
    """A Liberty 'when' condition for one state, such as A&!B."""
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))


@dataclass
class Edge:
    """One measured output edge: the related pin moves to level, and the output to its own."""
    related: str
    level: int          # the related pin's level after its edge
    output: str
    direction: str      # rise or fall of the output
    state: dict         # the other inputs


@dataclass
class Arc:
    related: str
    output: str
    kind: str           # combinational, three_state_enable, three_state_disable
    sense: str
    edges: list = field(default_factory=list)


def arcs(inputs, outputs):
    """Arcs of a cell: inputs is a list of names, outputs maps a name to (Function, three-state Function or None)."""
    found = []
    for output, (function, three_state) in outputs.items():
        for name in list(function.inputs) + (three_state.inputs if three_state else []):
            if name not in inputs:
                raise LogicError(f"output {output} depends on {name}, which is not an input")
        for related in inputs:
            others = [name for name in inputs if name != related]
            data = Arc(related, output, "combinational", "")
            enable = Arc(related, output, "three_state_enable", "")
            disable = Arc(related, output, "three_state_disable", "")
            for state in states(others):
                low, high = {**state, related: 0}, {**state, related: 1}
                off_low = bool(three_state and three_state(low))
                off_high = bool(three_state and three_state(high))
                if not off_low and not off_high and function(low) != function(high):
                    rising = function(high) == 1
                    data.edges.append(Edge(related, 1, output, "rise" if rising else "fall", state))
                    data.edges.append(Edge(related, 0, output, "fall" if rising else "rise", state))
                if off_low != off_high:
                    on_level = 0 if off_high else 1
                    value = function({**state, related: on_level})
                    direction = "rise" if value else "fall"
                    enable.edges.append(Edge(related, on_level, output, direction, state))
                    # leaving a driven 0 is a rise to Z in Liberty's terms
                    disable.edges.append(Edge(related, 1 - on_level, output,
                                              "fall" if value else "rise", state))
            for arc in (data, enable, disable):
                if arc.edges:
                    arc.sense = _sense(arc)
                    found.append(arc)
    return found


def _sense(arc):
    """Unateness from the related pin's level against the output's direction, or against Z for three-state arcs."""
    if arc.kind != "combinational":
        levels = {edge.level for edge in arc.edges}
        if len(levels) != 1:
            return "non_unate"
        return "positive_unate" if levels == {1} else "negative_unate"
    together = {(edge.level == 1) == (edge.direction == "rise") for edge in arc.edges}
    if together == {True}:
        return "positive_unate"
    if together == {False}:
        return "negative_unate"
    return "non_unate"

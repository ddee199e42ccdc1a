import itertools
import re
from dataclasses import dataclass

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

TOKEN = re.compile(r"\s*(?:([A-Z][A-Z0-9_]*)|([!&|^()]))")

# binary operators from the loosest to the tightest
BINARY = ("|", "^", "&")


class FunctionError(ValueError):
    pass


def parse(text):
    """a Liberty function of !, &, ^ and | as a tree of tuples"""
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read {text[position:]!r} in {text!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    tree, rest = _parse_binary(tokens, text)
    if rest:
        raise FunctionError(f"unexpected {rest[0]!r} in {text!r}")
    return tree


def _parse_binary(tokens, text, level=0):
    if level == len(BINARY):
        return _parse_not(tokens, text)
    left, tokens = _parse_binary(tokens, text, level + 1)
    while tokens[:1] == [BINARY[level]]:
        right, tokens = _parse_binary(tokens[1:], text, level + 1)
        left = (BINARY[level], left, right)
    return left, tokens


def _parse_not(tokens, text):
    if not tokens:
        raise FunctionError(f"{text!r} ends too early")
    if tokens[0] == "!":
        operand, tokens = _parse_not(tokens[1:], text)
        return ("!", operand), tokens
    if tokens[0] == "(":
        inner, tokens = _parse_binary(tokens[1:], text)
        if tokens[:1] != [")"]:
            raise FunctionError(f"unbalanced parentheses in {text!r}")
        return inner, tokens[1:]
    if tokens[0] in "&|^)":
        raise FunctionError(f"unexpected {tokens[0]!r} in {text!r}")
    return tokens[0], tokens[1:]


def names(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names(operand) for operand in tree[1:]))


def evaluate(tree, values):
    if isinstance(tree, str):
        return values[tree]
    operator = tree[0]
    if operator == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if operator == "&":
        return left & right
    if operator == "|":
        return left | right
    return left ^ right


def verilog(tree):
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "~" + verilog(tree[1])
    return f"({verilog(tree[1])} {tree[0]} {verilog(tree[2])})"


def when(state):
    """a Liberty or Verilog condition for an assignment of inputs, in the order given"""
    return "&".join(name if value else "!" + name for name, value in state.items())


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    output: str
    function: str
    sense: str
    # side states where the output follows the related pin, each {input: 0 or 1}
    states: tuple

    def edges(self, output_edge):
        """(input edge, side state) pairs that move the output the given way"""
        tree = parse(self.function)
        found = []
        for state in self.states:
            for input_edge in ("rise", "fall"):
                before = 0 if input_edge == "rise" else 1
                start = evaluate(tree, {**state, self.related: before})
                end = evaluate(tree, {**state, self.related: 1 - before})
                if (output_edge == "rise") == (end > start):
                    found.append((input_edge, state))
        return found


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    chain: tuple
    notes: str = ""
    # greatest load of each output in the Liberty tables, in pF
    max_capacitance: dict = None

    @property
    def ports(self):
        return self.inputs + tuple(self.outputs) + SUPPLIES

    def states(self):
        """every input vector, A=0 B=0 first, the last input changing fastest"""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def arcs(self):
        found = []
        for output, function in self.outputs.items():
            tree = parse(function)
            unknown = names(tree) - set(self.inputs)
            if unknown:
                raise FunctionError(f"{self.name}: {output} reads {', '.join(sorted(unknown))}, which are no inputs")
            for related in self.inputs:
                others = [name for name in self.inputs if name != related]
                states, senses = [], set()
                for values in itertools.product((0, 1), repeat=len(others)):
                    state = dict(zip(others, values))
                    low = evaluate(tree, {**state, related: 0})
                    high = evaluate(tree, {**state, related: 1})
                    if low != high:
                        states.append(state)
                        senses.add("positive_unate" if high else "negative_unate")
                if states:
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    found.append(Arc(self.name, related, output, function, sense, tuple(states)))
        return found


CELLS = {
    cell.name: cell
    for cell in (
        Cell(
            "sip_maj3i_1",
            ("A", "B", "CI"),
            {"CO_N": "!((A&B) | (A&CI) | (B&CI))"},
            chain=("CI", "CO_N"),
            notes="mirror carry, CI on the devices nearest the output",
            max_capacitance={"CO_N": 0.025},
        ),
        Cell(
            "sip_maj3i_2",
            ("A", "B", "CI"),
            {"CO_N": "!((A&B) | (A&CI) | (B&CI))"},
            chain=("CI", "CO_N"),
            notes="as sip_maj3i_1, twice the drive",
            max_capacitance={"CO_N": 0.051},
        ),
        Cell(
            "sip_sumi_1",
            ("A", "B", "CI", "CO_N"),
            {"S_N": "!(((A|B|CI) & CO_N) | (A&B&CI))"},
            chain=("CI", "CO_N"),
            notes="mirror sum from the inverted carry",
            max_capacitance={"S_N": 0.013},
        ),
        Cell(
            "sip_inc_1",
            ("A", "CI"),
            {"S": "(A^CI)", "CO_N": "!(A&CI)"},
            chain=("CI", "CO_N"),
            max_capacitance={"S": 0.098, "CO_N": 0.032},
        ),
        Cell(
            "sip_incb_1",
            ("A", "CI_N"),
            {"S": "(A^!CI_N)", "CO": "(A&!CI_N)"},
            chain=("CI_N", "CO"),
            max_capacitance={"S": 0.026, "CO": 0.043},
        ),
        Cell(
            "sip_prio_1",
            ("REQ", "KILL_IN"),
            {"GRANT": "(REQ&!KILL_IN)", "KILL_OUT_N": "!(REQ|KILL_IN)"},
            chain=("KILL_IN", "KILL_OUT_N"),
            max_capacitance={"GRANT": 0.045, "KILL_OUT_N": 0.045},
        ),
        Cell(
            "sip_priob_1",
            ("REQ", "KILL_IN_N"),
            {"GRANT": "(REQ&KILL_IN_N)", "KILL_OUT": "(REQ|!KILL_IN_N)"},
            chain=("KILL_IN_N", "KILL_OUT"),
            max_capacitance={"GRANT": 0.09, "KILL_OUT": 0.09},
        ),
        Cell(
            "sip_cbuf_2",
            ("A",),
            {"Y": "!A"},
            chain=("A", "Y"),
            notes="inverting carry repeater",
            max_capacitance={"Y": 0.2},
        ),
        Cell(
            "sip_cbuf_4",
            ("A",),
            {"Y": "!A"},
            chain=("A", "Y"),
            notes="as sip_cbuf_2, twice the drive",
            max_capacitance={"Y": 0.4},
        ),
    )
}

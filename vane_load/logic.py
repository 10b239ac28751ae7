"""Liberty pin functions and the side states that sensitise an arc."""

import itertools
import re

from vane_load import VaneError

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^*+()'])|(?P<const>[01]))")


class FunctionError(VaneError):
    pass


def compile_function(text):
    """Python evaluator for a Liberty function string such as '(!A1&!B1) | (!A2&!B1)'."""
    position = 0
    parts = []
    names = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip() == "":
                break
            raise FunctionError(f"function {text!r}: cannot read at {text[position:]!r}")
        position = match.end()
        if match["name"]:
            names.append(match["name"])
            parts.append(f"v[{match['name']!r}]")
        elif match["const"]:
            parts.append(match["const"])
        else:
            op = match["op"]
            if op == "'":
                raise FunctionError(f"function {text!r}: postfix negation is not supported")
            parts.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ",
                          "^": " ^ ", "(": "(", ")": ")"}[op])
    expression = "".join(parts)
    try:
        code = compile(expression, "<function>", "eval")
    except SyntaxError:
        raise FunctionError(f"function {text!r}: malformed") from None
    return (lambda values: bool(eval(code, {}, {"v": values}))), sorted(set(names))


def sensitising_states(function, pin, inputs, sense):
    """Assignments of the other inputs under which the output follows `pin` with `sense`.

    Each state is a dict of side pin to 0 or 1, in the order of `inputs`.
    """
    evaluate, names = compile_function(function)
    unknown = set(names) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function!r} names pins that are not inputs: {sorted(unknown)}")
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate({**state, pin: 0})
        high = evaluate({**state, pin: 1})
        if low == high:
            continue
        positive = high and not low
        if sense == "positive_unate" and positive or sense == "negative_unate" and not positive \
                or sense == "non_unate":
            states.append(state)
    return states

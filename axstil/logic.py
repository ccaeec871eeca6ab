# ----------------------------------------------------------------------
# logic.py    Cell functions evaluated over input states
# ----------------------------------------------------------------------

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!~&|^()]))")


def evaluate(expression, values):
    """Value of a Verilog expression of ! ~ & | ^ and parentheses."""
    tokens, position = [], 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match:
            raise ValueError(f"cannot read '{expression}' at {position}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def primary(index):
        token = tokens[index] if index < len(tokens) else None
        if token in ("!", "~"):
            value, index = primary(index + 1)
            return (not value), index
        if token == "(":
            value, index = either(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise ValueError(f"unbalanced parentheses in '{expression}'")
            return value, index + 1
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise ValueError(f"unexpected '{token}' in '{expression}'")
        if token not in values:
            raise ValueError(f"'{token}' has no value in '{expression}'")
        return bool(values[token]), index + 1

    def binary(index, operator, lower, combine):
        value, index = lower(index)
        while index < len(tokens) and tokens[index] == operator:
            other, index = lower(index + 1)
            value = combine(value, other)
        return value, index

    def both(index):
        return binary(index, "&", primary, lambda a, b: a and b)

    def differ(index):
        return binary(index, "^", both, lambda a, b: a != b)

    def either(index):
        return binary(index, "|", differ, lambda a, b: a or b)

    value, index = either(0)
    if index != len(tokens):
        raise ValueError(f"trailing '{tokens[index]}' in '{expression}'")
    return value


def independent(inputs):
    """Inputs without their complement rails (A_N goes with A)."""
    return [name for name in inputs if not (name.endswith("_N") and name[:-2] in inputs)]


def states(inputs):
    """Every legal input state as (label, values), complements filled in."""
    free = independent(inputs)
    for bits in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, bits))
        for name in inputs:
            if name not in values:
                values[name] = 1 - values[name[:-2]]
        yield "".join(str(bit) for bit in bits), values

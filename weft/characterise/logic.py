"""Liberty function strings: reading, evaluating, the input groups of a cell and a latch's state."""

import re

TOKEN = re.compile(r"\s*(?:(\w+)|([!~&|^()]))")

# binding strength of the operators, as Liberty reads them
STRENGTH = {"!": 4, "^": 3, "&": 2, "|": 1}


class FunctionError(Exception):
    pass


def parse(text):
    """The function as a postfix list of pin names, 0, 1 and operators (! takes one operand,
    ^ & | take two)."""
    tokens, at = [], 0
    while text[at:].strip():
        match = TOKEN.match(text, at)
        if not match:
            raise FunctionError(f"cannot read the function {text!r} at {text[at:]!r}")
        tokens.append(match.group(1) or match.group(2).replace("~", "!"))
        at = match.end()

    # shunting-yard, with ! as a prefix operator that binds right
    output, stack, operand_next = [], [], True
    for token in tokens:
        if token == "(" or token == "!":
            if not operand_next:
                raise FunctionError(f"{token} follows an operand in {text!r}")
            stack.append(token)
        elif token == ")":
            if operand_next:
                raise FunctionError(f"an operand is missing before ) in {text!r}")
            while stack and stack[-1] != "(":
                output.append(stack.pop())
            if not stack:
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            stack.pop()
        elif token in STRENGTH:
            if operand_next:
                raise FunctionError(f"an operand is missing before {token} in {text!r}")
            while stack and stack[-1] != "(" and STRENGTH[stack[-1]] >= STRENGTH[token]:
                output.append(stack.pop())
            stack.append(token)
            operand_next = True
        else:
            if not operand_next:
                raise FunctionError(f"two operands in a row in {text!r}")
            output.append(int(token) if token in ("0", "1") else token)
            operand_next = False
    if operand_next or "(" in stack:
        raise FunctionError(f"cannot read the function {text!r}")
    return output + stack[::-1]


def evaluate(postfix, levels):
    values = []
    for item in postfix:
        if item == "!":
            values.append(1 - values.pop())
        elif item in ("^", "&", "|"):
            right, left = values.pop(), values.pop()
            values.append({"^": left ^ right, "&": left & right, "|": left | right}[item])
        elif isinstance(item, str):
            if item not in levels:
                raise FunctionError(f"the function names {item}, which is no input")
            values.append(levels[item])
        else:
            values.append(item)
    return values[0]


def input_groups(cell):
    """The inputs as they are driven: (true pin, complement) for each differential pair, then
    (pin,) for each input that has no complement."""
    inputs = [pin.name for pin in cell.pins if pin.direction == "INPUT" and pin.use == "SIGNAL"]
    pairs = [tuple(pair) for pair in cell.net_pairs if pair[0] in inputs and pair[1] in inputs]
    paired = {name for pair in pairs for name in pair}
    return pairs + [(name,) for name in inputs if name not in paired]


def outputs(cell):
    return [pin.name for pin in cell.pins if pin.direction == "OUTPUT" and pin.use == "SIGNAL"]


def levels_of(groups, values):
    """Pin levels for one value of each input group, a complement opposite its true pin."""
    levels = {}
    for group, value in zip(groups, values):
        levels[group[0]] = value
        for complement in group[1:]:
            levels[complement] = 1 - value
    return levels


def when(levels):
    """A Liberty when string of pin levels."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def state(cell, levels):
    """The levels with the latch's IQ and IQN added while its enable is high. Levels of a
    holding latch or of a cell with no latch come back as they are, so a function of IQ then
    cannot be evaluated."""
    if not cell.latch or not evaluate(parse(cell.latch["enable"]), levels):
        return levels
    data = evaluate(parse(cell.latch["data"]), levels)
    return levels | {"IQ": data, "IQN": 1 - data}

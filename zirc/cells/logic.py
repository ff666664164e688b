import itertools
import re

from .. import tools

WORD = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class LogicError(tools.RunError):
    pass


def parse(text):
    # Liberty function grammar: ! and ' negate, ^ is XOR, & * and juxtaposition are AND, | + are OR
    words = []
    for match in WORD.finditer(text):
        if match.group(1):
            words.append(("name", match.group(1)))
        elif match.group(2):
            words.append(("constant", match.group(2) == "1"))
        elif match.group(3) and not match.group(3).isspace():
            words.append(("operator", match.group(3)))
    if not words:
        raise LogicError(f"empty function {text!r}")
    tree, position = _or(words, 0, text)
    if position != len(words):
        raise LogicError(f"unreadable function {text!r}")
    return tree


def _or(words, position, text):
    left, position = _and(words, position, text)
    while position < len(words) and words[position] in (("operator", "|"), ("operator", "+")):
        right, position = _and(words, position + 1, text)
        left = ("or", left, right)
    return left, position


def _and(words, position, text):
    # ^ binds tighter than AND, as OpenSTA reads A&B^C as A*(B^C)
    left, position = _xor(words, position, text)
    while position < len(words):
        if words[position] in (("operator", "&"), ("operator", "*")):
            right, position = _xor(words, position + 1, text)
        elif words[position][0] in ("name", "constant") or words[position] in (("operator", "("), ("operator", "!")):
            right, position = _xor(words, position, text)
        else:
            break
        left = ("and", left, right)
    return left, position


def _xor(words, position, text):
    left, position = _not(words, position, text)
    while position < len(words) and words[position] == ("operator", "^"):
        right, position = _not(words, position + 1, text)
        left = ("xor", left, right)
    return left, position


def _not(words, position, text):
    if position >= len(words):
        raise LogicError(f"function {text!r} ends early")
    if words[position] == ("operator", "!"):
        inner, position = _not(words, position + 1, text)
        return _postfix(("not", inner), words, position)
    if words[position] == ("operator", "("):
        inner, position = _or(words, position + 1, text)
        if position >= len(words) or words[position] != ("operator", ")"):
            raise LogicError(f"unbalanced parentheses in {text!r}")
        return _postfix(inner, words, position + 1)
    if words[position][0] == "name":
        return _postfix(("pin", words[position][1]), words, position + 1)
    if words[position][0] == "constant":
        return _postfix(("constant", words[position][1]), words, position + 1)
    raise LogicError(f"unexpected {words[position][1]!r} in {text!r}")


def _postfix(tree, words, position):
    while position < len(words) and words[position] == ("operator", "'"):
        tree, position = ("not", tree), position + 1
    return tree, position


def evaluate(tree, state):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in state:
            raise LogicError(f"no value for pin {tree[1]}")
        return bool(state[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def states(names):
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def when(state):
    # Liberty condition of a side state, pins in the order given
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def sensitising(function, pin, others, disabled=None):
    # side states in which the pin moves the output, and the output's sense for a rising pin
    found = []
    for side in states(others):
        if disabled is not None and evaluate(disabled, side | {pin: 0}) and evaluate(disabled, side | {pin: 1}):
            continue
        low, high = evaluate(function, side | {pin: 0}), evaluate(function, side | {pin: 1})
        if low != high:
            found.append((side, "positive" if high else "negative"))
    return found


def timing_sense(found):
    senses = {sense for _, sense in found}
    if not senses:
        raise LogicError("the pin moves the output in no side state")
    return f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"

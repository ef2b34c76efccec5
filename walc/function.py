# ------------------------------------------------------------------------
# function.py  Boolean functions in Liberty syntax
# ------------------------------------------------------------------------

import re


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            found.append(name)
        elif symbol:
            if symbol not in "!&|()":
                raise FunctionError(f"'{symbol}' is not an operator of '{text}'")
            found.append(symbol)
    if not found:
        raise FunctionError("empty function")
    return found


def parse(text):
    """A tree of ('pin', name), ('not', a), ('and', a, b) and ('or', a, b)."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected=None):
        nonlocal position
        item = peek()
        if item is None or (expected and item != expected):
            raise FunctionError(f"'{text}' ends early or lacks '{expected}'")
        position += 1
        return item

    def either():
        tree = both()
        while peek() == "|":
            take("|")
            tree = ("or", tree, both())
        return tree

    def both():
        tree = single()
        while peek() == "&":
            take("&")
            tree = ("and", tree, single())
        return tree

    def single():
        item = take()
        if item == "!":
            return ("not", single())
        if item == "(":
            tree = either()
            take(")")
            return tree
        if item in "&|)":
            raise FunctionError(f"'{item}' out of place in '{text}'")
        return ("pin", item)

    tree = either()
    if peek() is not None:
        raise FunctionError(f"'{peek()}' out of place in '{text}'")
    return tree


def pins(text):
    def walk(tree):
        if tree[0] == "pin":
            return [tree[1]]
        return [name for branch in tree[1:] for name in walk(branch)]
    return tuple(dict.fromkeys(walk(parse(text))))


def evaluate(text, levels):
    """Value of the function for levels, a map from pin to 0 or 1."""
    def walk(tree):
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise FunctionError(f"no level for {tree[1]} in '{text}'")
            return bool(levels[tree[1]])
        if kind == "not":
            return not walk(tree[1])
        if kind == "and":
            return walk(tree[1]) and walk(tree[2])
        return walk(tree[1]) or walk(tree[2])
    return int(walk(parse(text)))


def verilog(text):
    """The same function as a Verilog expression."""
    def walk(tree, outer):
        kind = tree[0]
        if kind == "pin":
            return tree[1]
        if kind == "not":
            return "~" + walk(tree[1], "not")
        operator = " & " if kind == "and" else " | "
        inner = walk(tree[1], kind) + operator + walk(tree[2], kind)
        return inner if outer in (None, kind) else f"({inner})"
    return walk(parse(text), None)

"""Figures that a bench's script prints as "name = value" lines."""


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values

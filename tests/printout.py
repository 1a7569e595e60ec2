"""Figures of a bench printout"""


def figures(output):
    """The 'name = number' lines of a printout."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found

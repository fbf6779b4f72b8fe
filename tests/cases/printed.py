def figures(lines):
    """The 'name = number' lines of a bench's output, by name."""
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found

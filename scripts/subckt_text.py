"""Subcircuit lines of a SPICE netlist."""


class NetlistError(Exception):
    pass


def node_count(words):
    """Count the nodes of an instance line: the words before its model, which is the last bare word."""
    bare = [index for index, word in enumerate(words) if "=" not in word]
    if len(bare) < 3:
        raise NetlistError(f"instance line '{' '.join(words)}' has fewer than two nodes")
    return bare[-1] - 1


def find_subckt(lines, subckt):
    """Return the indices of a subcircuit's .subckt and .ends lines and its ports."""
    start = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", subckt.lower()]]
    if len(start) != 1:
        raise NetlistError(f"subcircuit {subckt} is defined {len(start)} times")
    end = next((index for index in range(start[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {subckt} has no .ends")
    return start[0], end, lines[start[0]].split()[2:]

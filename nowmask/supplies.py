"""Subcircuits rewritten so that every instance draws from a supply port of its own."""

import re


def _lines(text):
    """Logical lines, with continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines of subcircuit `name`, from its .subckt line to its .ends line."""
    lines = _lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    for index in range(start + 1, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[index], re.I):
            raise ValueError(f"subcircuit {name} holds another .subckt before its .ends")
        if re.match(r"\s*\.ends\b", lines[index], re.I):
            return lines[start:index + 1]
    raise ValueError(f"subcircuit {name} has no .ends")


def port_name(supply, path):
    return "_".join([supply, *path])


def own_supplies(text, name, renamed, supply="VDD", inner=None):
    """Subcircuit `name` of `text` as `renamed`, with the same wiring except that the supply of each instance
    is a port of its own. The new ports follow the old ones in the order of the instances, each named after
    the supply and the instance's path (VDD_xclk for the path ("xclk",)). An instance of a cell in `inner`,
    which maps a cell to (its split name, its added paths), takes the split cell and brings the cell's
    supplies up too, right after its own (VDD_xcol_xstore for ("xcol", "xstore")).

    Returns the text and the added paths in port order. Fails on an instance without the supply and on any
    other element on the supply, because its current would belong to no block."""
    inner = {cell.lower(): split for cell, split in (inner or {}).items()}
    lines = subcircuit(text, name)
    header = lines[0].split()
    ports = header[2:]
    if supply.lower() not in (port.lower() for port in ports):
        raise ValueError(f"{supply} is not a port of {name}")

    body, paths = [], []
    for line in lines[1:-1]:
        code, comment = (line.split(";", 1) + [None])[:2]
        tokens = code.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            body.append(line)
            continue
        if not tokens[0].lower().startswith("x"):
            if supply.lower() in (token.lower() for token in tokens[1:]):
                raise ValueError(f"{tokens[0]} in {name} is on {supply} outside any instance")
            body.append(line)
            continue

        # INSTANCE
        instance = tokens[0]
        parameters = [token for token in tokens[1:] if "=" in token]
        connection = [token for token in tokens[1:] if "=" not in token]
        if len(connection) < 2:
            raise ValueError(f"instance {instance} in {name} has no nodes")
        nodes, cell = connection[:-1], connection[-1]
        if supply.lower() not in (node.lower() for node in nodes):
            raise ValueError(f"instance {instance} in {name} has no {supply}")
        nodes = [port_name(supply, (instance,)) if node.lower() == supply.lower() else node for node in nodes]
        paths.append((instance,))
        if cell.lower() in inner:
            cell, nested = inner[cell.lower()]
            nodes += [port_name(supply, (instance, *path)) for path in nested]
            paths += [(instance, *path) for path in nested]
        rewritten = " ".join([instance, *nodes, cell, *parameters])
        body.append(rewritten + (f" ;{comment}" if comment is not None else ""))

    if not paths:
        raise ValueError(f"subcircuit {name} has no instances")
    head = " ".join([".subckt", renamed, *ports, *(port_name(supply, path) for path in paths)])
    return "\n".join([head, *body, f".ends {renamed}"]) + "\n", paths

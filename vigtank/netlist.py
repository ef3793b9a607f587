import os
import re

from vigtank.measure import KIT_MOS, Device, MeasureError


# LOGICAL LINES

def _lines(path, top=False, stack=()):
    path = os.path.abspath(path)
    if path in stack:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path) as stream:
            raw = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Drop the title line of a deck, but keep a netlist file that starts with its .subckt card.
    if top and raw and not raw[0].lstrip().startswith((".", "*")):
        raw = raw[1:]

    cards = []
    for line in raw:
        if line.lstrip().startswith("*"):
            continue
        line = re.sub(r";.*|\$(\s.*)?$", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    result = []
    for card in cards:
        words = card.split(None, 1)
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{path}: .include without a file")
            name = os.path.expandvars(words[1].strip().strip("'\""))
            result += _lines(os.path.join(os.path.dirname(path), name), stack=stack + (path,))
        else:
            result.append(re.sub(r"\s*=\s*", "=", card.lower()))
    return result


def _head(words):
    head = []
    for word in words:
        if "=" in word or word == "params:":
            break
        head.append(word)
    return head


# DEFINITIONS

def _parse(lines):
    subckts = {}
    clashes = set()
    top = []
    nets = {"0", "gnd"}
    body = None
    for line in lines:
        words = line.split()
        card = words[0]
        if card == ".end":
            break
        elif card == ".global":
            nets.update(words[1:])
        elif card == ".subckt":
            if body is not None:
                raise MeasureError(f"nested .subckt {' '.join(words[1:2])} inside {name}")
            head = _head(words[1:])
            if not head:
                raise MeasureError(".subckt without a name")
            name, ports, body = head[0], head[1:], []
        elif card == ".ends":
            if body is None:
                raise MeasureError(".ends without .subckt")
            # A clash only matters once the cell is used, because model files may define unused cells twice.
            if subckts.setdefault(name, (ports, body)) != (ports, body):
                clashes.add(name)
            body = None
        elif card.startswith("x"):
            (top if body is None else body).append(line)
    if body is not None:
        raise MeasureError(f".subckt {name} has no .ends")
    for name in clashes:
        subckts[name] = None
    return subckts, top, nets


# FLATTENING

def _flatten(lines, subckts, nets, prefix, ports, stack, found):
    def net(node):
        if node in ports:
            return ports[node]
        return node if node in nets else prefix + node

    for line in lines:
        head = _head(line.split())
        if len(head) < 2:
            raise MeasureError(f"instance without a subcircuit: {line}")
        name, nodes, cell = prefix + head[0], head[1:-1], head[-1]
        if KIT_MOS.fullmatch(cell):
            if len(nodes) != 4:
                raise MeasureError(f"{name}: {cell} needs 4 nodes, has {len(nodes)}")
            found.append(Device(name, cell, *(net(node) for node in nodes)))
        elif cell in subckts:
            if subckts[cell] is None:
                raise MeasureError(f"{name}: two different definitions of {cell}")
            inner_ports, body = subckts[cell]
            if len(nodes) != len(inner_ports):
                raise MeasureError(f"{name}: {cell} has {len(inner_ports)} ports, given {len(nodes)} nodes")
            if cell in stack:
                raise MeasureError(f"{cell} instantiates itself")
            mapping = dict(zip(inner_ports, (net(node) for node in nodes)))
            _flatten(body, subckts, nets, name + ".", mapping, stack + (cell,), found)


def devices(path):
    subckts, top, nets = _parse(_lines(path, top=True))
    found = []
    _flatten(top, subckts, nets, "", {}, (), found)
    if not found:
        raise MeasureError(f"{path}: no kit MOS below the top level")
    return found


def leaves(path, cell, prefix=""):
    """Every instance of a cell that the file does not define, below cell, as (name, kit cell, nets)."""
    subckts, _, nets = _parse(_lines(path, top=True))
    if subckts.get(cell) is None:
        raise MeasureError(f"{path}: no single definition of {cell}")
    found = []

    def walk(body, inner, ports, stack):
        for line in body:
            head = _head(line.split())
            if len(head) < 2:
                raise MeasureError(f"instance without a subcircuit: {line}")
            name, nodes, kind = inner + head[0], head[1:-1], head[-1]
            mapped = [ports.get(node, node if node in nets else inner + node) for node in nodes]
            if kind not in subckts:
                found.append((prefix + name, kind, tuple(mapped)))
                continue
            if subckts[kind] is None:
                raise MeasureError(f"{name}: two different definitions of {kind}")
            if kind in stack:
                raise MeasureError(f"{kind} instantiates itself")
            kind_ports, kind_body = subckts[kind]
            if len(nodes) != len(kind_ports):
                raise MeasureError(f"{name}: {kind} has {len(kind_ports)} ports, given {len(nodes)} nodes")
            walk(kind_body, name + ".", dict(zip(kind_ports, mapped)), stack + (kind,))

    ports, body = subckts[cell]
    walk(body, "", {port: port for port in ports}, (cell,))
    return found

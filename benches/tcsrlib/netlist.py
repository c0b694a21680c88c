"""Find devices of a subcircuit by their terminals, in a schematic or an extracted netlist."""


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(text, subckt):
    """Instances of one subcircuit as (name, nodes, model) with nodes in upper case."""
    found, inside, seen = [], False, False
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line}")
            found.append((words[0], [n.upper() for n in positional[:-1]], positional[-1].lower()))
    if not seen:
        raise NetlistError(f"no subcircuit {subckt}")
    return found


def by_terminals(text, subckt, model, drain, gate, source, either_way=False):
    """Instance names of a model whose drain, gate and source nets are the ones given."""
    want = [[drain.upper(), gate.upper(), source.upper()]]
    if either_way:
        # extraction names drain and source by position, not by the circuit's current
        want.append([source.upper(), gate.upper(), drain.upper()])
    names = [name for name, nodes, found in devices(text, subckt)
             if found.endswith(model.lower()) and nodes[:3] in want]
    if not names:
        raise NetlistError(f"no {model} from {drain} to {source} gated by {gate} in {subckt}")
    return names

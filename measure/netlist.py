"""SPICE netlist lines as a reader needs them, and the fire latch's node in a core netlist."""


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined, and comments (whole-line '*', trailing ';') dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's name and the words of its body's lines."""
    blocks, name = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            name = words[1]
            blocks[name] = []
        elif words[0] == ".ends":
            name = None
        elif name:
            blocks[name].append(words)
    return blocks


def latch_probe(text):
    """The fire latch node as the deck's top level reaches it, in the form that the core's netlist uses.

    An extracted core is flat and names the node xcontrol_q. The schematic places the discharge
    control as Xcontrol, whose latch node is q.
    """
    blocks = subcircuits(text)
    if "core" not in blocks:
        raise NetlistError("the netlist holds no subcircuit core")
    core = blocks["core"]
    flat = any("xcontrol_q" in words[1:] for words in core)
    nested = False
    for words in core:
        if words[0] == "xcontrol":
            model = [word for word in words[1:] if "=" not in word][-1]
            nested = any("q" in device[1:] for device in blocks.get(model, []))
    if flat and nested:
        raise NetlistError("the core holds both the net xcontrol_q and Xcontrol with its node q")
    if flat:
        return "xcore.xcontrol_q"
    if nested:
        return "xcore.xcontrol.q"
    raise NetlistError("the core holds neither the net xcontrol_q (extracted) nor Xcontrol with a node q "
                       "(schematic), so the fire latch can't be cleared")

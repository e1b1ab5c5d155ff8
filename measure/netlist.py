"""SPICE netlist lines as a reader needs them."""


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

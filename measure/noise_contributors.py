#!/usr/bin/env python3
"""The largest noise contributors at the shaper output, in e rms, from the noise bench's vector dump."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.netlist import logical_lines  # noqa: E402

LINE = re.compile(r"^(\S[^=]*?)\s*=\s*(\S+)\s*$")
PREFIX = "onoise_total_"


class NoiseDumpError(ValueError):
    pass


def read(path):
    """Vector name to value from `print all > FILE` in the noise plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDumpError(f"{path}: no such file")
    vectors = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseDumpError(f"{path}:{number}: not 'name = value': {line.strip()[:60]}")
        try:
            vectors[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NoiseDumpError(f"{path}:{number}: {match.group(2)!r} is no number") from None
    for name in ("onoise_total", "gain_uv_per_e"):
        if name not in vectors:
            raise NoiseDumpError(f"{path}: no {name}")
    return vectors


def devices(vectors):
    """Each device's integrated output noise in V rms, by instance name.

    ngspice writes a device's total as onoise_total_n.<instance>.<model> and its sources as that name
    with _<source> appended, so a total is a name that extends no other total.
    """
    names = [name for name in vectors if name.startswith(PREFIX)]
    totals = {}
    for name in names:
        if any(other != name and name.startswith((other + "_", other + " ")) for other in names):
            continue
        instance = name[len(PREFIX):]
        instance = instance[2:] if instance.startswith("n.") else instance
        instance = instance.rsplit(".", 1)[0] if "." in instance else instance
        totals[instance] = vectors[name]
    if not totals:
        raise NoiseDumpError("no device totals among the vectors")
    return totals


def _device(words):
    """(model, terminals, w, l) of a kit device line, or None for an instance of another subcircuit."""
    params = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not nodes[-1].startswith(("sg13_", "cap_")):
        return None
    return nodes[-1], tuple(nodes[:-1]), params.get("w"), params.get("l")


def _subcircuits(path, found=None):
    """Subcircuit name to (ports, lines), following .include from the file's own folder."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDumpError(f"{path}: no such file")
    found = {} if found is None else found
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            _subcircuits(path.parent / words[1].strip("'\""), found)
        elif key == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def schematic_names(schematic, cell="core"):
    """Kit devices of a cell flattened as the extraction names its nets (x1/n becomes x1_n):
    (model, terminals, w, l) to the schematic's instance path, such as xcsa.XMin."""
    blocks = _subcircuits(schematic)
    if cell not in blocks:
        raise NoiseDumpError(f"{schematic}: no subcircuit {cell}")
    names = {}

    def walk(name, nets, prefix):
        ports, lines = blocks[name]
        for words in lines:
            device = _device(words)
            if device is None and words[-1] in blocks:
                child = words[0].lower()
                inner = [nets.get(node, f"{prefix}{node}") for node in words[1:-1]]
                walk(words[-1], dict(zip(blocks[words[-1]][0], inner)), f"{prefix}{child}_")
            elif device:
                model, terminals, w, l = device
                flat = [nets.get(node, f"{prefix}{node}") for node in terminals]
                path = prefix.replace("_", ".") + words[0]
                names.setdefault((model, _terminals(model, flat), w, l), []).append(path)

    ports = blocks[cell][0]
    walk(cell, dict(zip(ports, ports)), "")
    # Devices in parallel, such as the two units of a tail, cannot be told apart and share a name.
    return {key: os.path.commonprefix(paths) for key, paths in names.items()}


def _terminals(model, nodes):
    """Drain and source may trade places in an extraction, and so may a MIM's plates' order not."""
    if model.startswith("sg13_"):
        drain, gate, source = nodes[:3]
        return (gate,) + tuple(sorted((drain, source)))
    return tuple(nodes)


def extracted_names(cells, schematic, instance="xcore", cell="core"):
    """Names that the extraction gave the cell's devices (xcore.x21) to schematic paths (xcore.xcsa.XMin).
    A device split into fingers maps every finger to the same path; a drawn dummy maps to 'dummy'."""
    blocks = _subcircuits(cells)
    if cell not in blocks:
        raise NoiseDumpError(f"{cells}: no subcircuit {cell}")
    known = schematic_names(schematic, cell)
    by_terminals, by_gate = {}, {}
    for (model, terminals, w, l), path in known.items():
        by_terminals.setdefault((model, terminals, l), []).append(path)
        by_gate.setdefault((model, terminals[0], w, l), []).append(path)
    names, stacked = {}, {}
    for words in blocks[cell][1]:
        device = _device(words)
        if device is None:
            continue
        model, terminals, w, l = device
        key = (model, _terminals(model, list(terminals)), w, l)
        if len(set(terminals)) == 1:
            path = "dummy"
        elif key in known:
            path = known[key]
        elif len(by_terminals.get(key[:2] + (l,), [])) == 1:
            path = by_terminals[key[:2] + (l,)][0]
        else:
            stacked[words[0].lower()] = (model, key[1][0], w, l)
            continue
        names[f"{instance}.{words[0].lower()}"] = f"{instance}.{path}"

    # The inner nets of a series stack carry no label, so a stacked device is named by what
    # the unmatched members of its stack share, for instance xfeedback.XMkdiode.
    matched = {path.split(".", 1)[1] for path in names.values()}
    for name, key in stacked.items():
        candidates = [path for path in by_gate.get(key, []) if path not in matched]
        path = os.path.commonprefix(candidates) if candidates else "unknown"
        names[f"{instance}.{name}"] = f"{instance}.{path}"
    return names


def contributors(vectors, count=5, names=None):
    """The count largest devices as (instance, e rms), largest first. names maps an extracted
    device to its schematic path; fingers of one device add in power."""
    gain = vectors["gain_uv_per_e"] * 1e-6
    if not gain > 0:
        raise NoiseDumpError(f"charge gain of {gain * 1e6} uV/e")
    totals = devices(vectors)
    if names:
        merged = {}
        for instance, value in totals.items():
            path = names.get(instance.lower(), instance)
            merged[path] = math.sqrt(merged.get(path, 0.0) ** 2 + value**2)
        totals = merged
    summed = math.sqrt(sum(value**2 for value in totals.values()))
    total = vectors["onoise_total"]
    # Correlations between devices are not in the per-device figures, so they add up in power
    # only to within a few percent.
    if abs(summed / total - 1) > 0.05:
        raise NoiseDumpError(f"devices add up to {summed:.4g} V against a total of {total:.4g} V")
    ranked = sorted(totals.items(), key=lambda item: item[1], reverse=True)
    return [(instance, value / gain) for instance, value in ranked[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dump", help="noise_devices.txt written by the noise bench")
    parser.add_argument("--count", type=int, default=5)
    parser.add_argument("--cells", help="the run's cells.spice, whose core may be extracted")
    parser.add_argument("--schematic", help="the core's schematic, to name extracted devices by")
    args = parser.parse_args(argv)
    try:
        names = extracted_names(args.cells, args.schematic) if args.cells and args.schematic else None
        ranked = contributors(read(args.dump), args.count, names)
    except NoiseDumpError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for instance, electrons in ranked:
        print(f"noise_{re.sub(r'[^A-Za-z0-9]+', '_', instance)}_e = {electrons:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

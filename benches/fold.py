#!/usr/bin/env python3
"""Parallel devices of an extracted cell folded into one instance each, with no change to the circuit.

Magic extracts every finger of a transistor and every MIM unit as its own instance, so the drawn DCO
core has 272 transistor fingers and 248 MIM units where its schematic has 96 transistors and 40 MIM
groups. Fingers with the same four nodes (drain and source in either order), the same model and the
same W and L are one device drawn k times: ngspice's m=k on one of them gives the same equations,
and mult=k keeps the kit's mismatch scaling. Drain and source areas and perimeters are linear in the
junction model, so the folded instance takes their mean over the fingers, each finger's pair swapped
where its drain and source are. The extracted wiring capacitors and every other element stay as they
are. The Python benches simulate the folded netlist: on the core bench at tt it gave the same
frequency in 11.2 CPU seconds against 18.2 (doc/notes/extracted-core-in-benches.md).
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

# the kit's devices that fold, with the number of nodes before the model name
FOLDED = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_03v3_nvt": 4,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}
# junction parameters of a transistor, each with its counterpart on the other side
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FoldError(Exception):
    """A netlist the folding can't read."""


def _lines(text):
    """Logical lines: continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _parse(line):
    """An instance of a folded device as (name, nodes, model, parameters), or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word in FOLDED]
    if not models:
        return None
    index = models[0]
    if index != 1 + FOLDED[words[index]]:
        raise FoldError(f"{words[index]} takes {FOLDED[words[index]]} nodes: {line}")
    parameters = OrderedDict()
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise FoldError(f"unreadable parameter {word!r}: {line}")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise FoldError(f"an extracted instance already has a multiplier: {line}")
    for key in ("w", "l"):
        if key not in parameters:
            raise FoldError(f"no {key}: {line}")
    return words[0], words[1:index], words[index], parameters


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise FoldError(f"not a number: {text!r} in {line}") from None


def fold_subckt(body):
    """The lines of one subcircuit's body with its parallel devices folded; returns (lines, before, after)."""
    groups = OrderedDict()
    kept = []
    for line in body:
        parsed = _parse(line)
        if parsed is None:
            kept.append(line)
            continue
        name, nodes, model, parameters = parsed
        nodes = list(nodes)
        if FOLDED[model] == 4 and nodes[2] < nodes[0]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            parameters = OrderedDict((SWAPPED.get(key, key), value) for key, value in parameters.items())
        key = (tuple(nodes), model, parameters["w"], parameters["l"])
        groups.setdefault(key, []).append((name, parameters, line))
        kept.append(key)
    lines = []
    emitted = 0
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        members = groups.pop(item, None)
        if members is None:
            continue
        nodes, model, width, length = item
        count = len(members)
        words = [members[0][0], *nodes, model, f"w={width}", f"l={length}"]
        for key in ("ad", "as", "pd", "ps"):
            values = [_number(parameters[key], line) for _, parameters, line in members if key in parameters]
            if values and len(values) != count:
                raise FoldError(f"{key} is on some fingers of {members[0][0]} and not on others")
            if values:
                words.append(f"{key}={sum(values) / count:.6g}")
        extra = sorted({key for _, parameters, _ in members for key in parameters} - {"w", "l", "ad", "as", "pd", "ps"})
        if extra:
            raise FoldError(f"{members[0][0]} has parameters the folding doesn't know: {', '.join(extra)}")
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
        emitted += 1
    before = sum(len(members) for members in [[item] for item in kept if not isinstance(item, str)])
    return lines, before, emitted


def fold(text, cell):
    """The netlist text with cell's parallel devices folded; returns (text, instances before, after)."""
    lines = _lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise FoldError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise FoldError(f"{cell} has no .ends")
    end = ends[0]
    body, before, after = fold_subckt(lines[start + 1:end])
    if before == 0:
        raise FoldError(f"{cell} holds no device that folds")
    return "\n".join(lines[:start + 1] + body + lines[end:]), before, after


def folded_netlist(path, folder, cell="dco_core"):
    """Write path's netlist with cell folded into folder; returns the new path. A netlist with the
    cell only as a schematic (its subcircuits called by name) is returned as it is."""
    text = Path(path).read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        raise FoldError(f"{path} holds no subcircuit {cell}")
    if re.search(r"^\.subckt\s+cap_bank\s", text, re.I | re.M):
        return str(path)
    folded, before, after = fold(text, cell)
    target = Path(folder) / f"folded_{Path(path).name}"
    header = f"* {path} with the parallel devices of {cell} folded ({before} instances into {after}) by benches/fold.py\n"
    target.write_text(header + folded)
    return str(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fold.py NETLIST FOLDER")
    try:
        print(folded_netlist(sys.argv[1], sys.argv[2]))
    except (FoldError, OSError) as error:
        sys.exit(f"fold: {error}")

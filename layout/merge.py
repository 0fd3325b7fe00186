#!/usr/bin/env python3
"""Merge identical parallel devices of Magic's flat netlist into one instance each."""

import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
COUNTS = ("m", "mult")


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, or NetlistError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def joined_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(nodes, model, {parameter: text}, count) of an X line."""
    words = line.split()
    values = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 3 or any("=" not in word for word in words[1 + len(plain):]):
        raise NetlistError(f"cannot read the device line: {line}")
    parameters = {}
    for word in values:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"cannot read {word!r} in: {line}")
        number(value)
        parameters[key.lower()] = value
    count = number(parameters.pop("m", "1"))
    if "mult" in parameters and number(parameters.pop("mult")) != count:
        raise NetlistError(f"m and mult differ in: {line}")
    if count != int(count) or count < 1:
        raise NetlistError(f"m is no whole count in: {line}")
    return tuple(plain[:-1]), plain[-1], parameters, int(count)


def capacitance(line):
    words = line.split()
    if len(words) < 4:
        raise NetlistError(f"cannot read the capacitor line: {line}")
    return number(words[3])


def ports_of(text, name):
    """The ports of .subckt name in a schematic."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"the schematic has no .subckt {name}")


def merge(text, name=None, ports=None):
    """The merged netlist, with a summary: (text, {devices, instances, capacitors, farads}).

    Where Magic wrote no ports on the .subckt line, ports gives them; each must be a net of the netlist.
    """
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt, found {len(starts)}")
    start = starts[0]
    header = lines[start].split()
    if len(header) < 2 or (name and header[1].lower() != name.lower()):
        raise NetlistError(f"expected .subckt {name}, found: {lines[start]}")
    if len(header) == 2:
        if not ports:
            raise NetlistError(f".subckt {header[1]} has no ports, and none were given")
        header += ports
        lines[start] = " ".join(header)
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends or ends[-1] < start:
        raise NetlistError(".subckt has no .ends")
    end = ends[-1]

    # Devices of one model on the same nodes with the same parameters become one line with
    # m and mult set to their count; capacitors and resistors are kept as they are.
    groups, kept = Counter(), []
    farads, capacitors = 0.0, 0
    for line in lines[start + 1:end]:
        if not line or line.startswith("*"):
            continue
        letter = line[0].upper()
        if letter == "X":
            nodes, model, parameters, count = device(line)
            groups[model, nodes, tuple(sorted(parameters.items()))] += count
        elif letter == "C":
            farads += capacitance(line)
            capacitors += 1
            kept.append(line)
        elif letter == "R":
            kept.append(line)
        else:
            raise NetlistError(f"unexpected line: {line}")
    if not groups:
        raise NetlistError("the netlist has no devices")
    nets = {node for model, nodes, _ in groups for node in nodes}
    nets |= {word for line in kept for word in line.split()[1:3]}
    if missing := [port for port in header[2:] if port not in nets]:
        raise NetlistError(f"ports on no device or capacitor: {' '.join(missing)}")

    # Magic's order changes from run to run, so both parts are sorted
    merged = []
    kept.sort(key=lambda line: (line[0].upper(), line.split()[1:3], line))
    for index, key in enumerate(sorted(groups)):
        model, nodes, parameters = key
        count = groups[key]
        words = [f"Xd{index}", *nodes, model, *(f"{k}={v}" for k, v in parameters), f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    title = f"* {header[1]}, Magic's extraction with identical parallel devices merged (layout/merge.py)"
    body = [title, *lines[1:start], lines[start], *merged, *kept, lines[end]]
    summary = {"devices": sum(groups.values()), "instances": len(groups), "capacitors": capacitors, "farads": farads}
    return "\n".join(body) + "\n", summary


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge.py MAGIC_NETLIST MERGED_NETLIST [SCHEMATIC]", file=sys.stderr)
        return 2
    source, target = map(Path, argv[1:3])
    try:
        ports = ports_of(Path(argv[3]).read_text(), source.stem) if len(argv) == 4 else None
        text, summary = merge(source.read_text(), name=source.stem, ports=ports)
    except (OSError, NetlistError) as error:
        print(f"merge.py: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source} -> {target}: {summary['devices']} devices as {summary['instances']} instances, "
          f"{summary['capacitors']} capacitors, {summary['farads'] * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

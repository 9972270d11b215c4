"""Merge parallel transistors of Magic's extracted dco netlist; this script generated build/extracted/dco_reduced.spice.

Usage: python3 scripts/reduce_parallel.py [EXTRACTED] [REDUCED]

Transistors with the same model, gate, bulk, drain and source (in either order), sizes and parameters become
the first of them with m= their count. Every other line is kept as it was.
"""

import sys
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NOTE = "* parallel transistors merged with m= by scripts/reduce_parallel.py"


class NetlistError(ValueError):
    pass


def statements(text):
    """Each statement as (its original lines, the statement joined into one line)."""
    found = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not found or found[-1][1].startswith("*"):
                raise NetlistError(f"continuation with nothing to continue: {line!r}")
            found[-1][0].append(line)
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([[line], line.strip()])
    return found


def transistor(line):
    """(name, [d, g, s, b], model, [(key, value)]) for a kit transistor line, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    plain = [field for field in fields if "=" not in field]
    if len(plain) < 2 or plain[-1].lower() not in TRANSISTORS:
        return None
    model = plain[-1]
    if len(plain) != 6 or fields[:6] != plain:
        raise NetlistError(f"transistor without four nets before its model and parameters after it: {line!r}")
    parameters = []
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not key or not value:
            raise NetlistError(f"bad parameter {field!r} in {line!r}")
        parameters.append((key.lower(), value))
    if len({key for key, _ in parameters}) != len(parameters):
        raise NetlistError(f"a parameter given twice in {line!r}")
    return fields[0], fields[1:5], model, parameters


def merge_key(nets, model, parameters):
    """Key that equal parallel devices share; drain and source are put in order, with their areas and perimeters."""
    drain, gate, source, bulk = nets
    values = {key: value for key, value in parameters if key != "m"}
    if source < drain:
        drain, source = source, drain
        values = {SWAPPED.get(key, key): value for key, value in values.items()}
    return model.lower(), drain, gate, source, bulk, tuple(sorted(values.items()))


def multiplier(parameters):
    for key, value in parameters:
        if key == "m":
            try:
                count = float(value)
            except ValueError:
                raise NetlistError(f"m={value} is not a number") from None
            if count <= 0 or count != int(count):
                raise NetlistError(f"m={value} is not a positive whole number")
            return int(count)
    return 1


def reduce(text):
    """The netlist with parallel transistors merged, and (devices before, devices after)."""
    parts = statements(text)
    subcircuits = [joined.split()[0].lower() for _, joined in parts if joined.split()[:1]]
    if subcircuits.count(".subckt") != 1 or subcircuits.count(".ends") != 1:
        raise NetlistError("expected exactly one .subckt and one .ends")
    groups = {}
    for index, (_, joined) in enumerate(parts):
        device = transistor(joined)
        if device is None:
            continue
        name, nets, model, parameters = device
        key = merge_key(nets, model, parameters)
        if key not in groups:
            groups[key] = [index, 0, 0]
        groups[key][1] += multiplier(parameters)
        groups[key][2] += 1
    before = sum(count for _, count, _ in groups.values())
    if not before:
        raise NetlistError("no transistors found")

    first = {index: (count, members) for index, count, members in groups.values()}
    lines = []
    for index, (original, joined) in enumerate(parts):
        device = transistor(joined)
        if device is None:
            lines += original
            if index == 0 and joined.startswith("*"):
                lines.append(NOTE)
        elif index in first and first[index][1] == 1:
            lines += original
        elif index in first:
            name, nets, model, parameters = device
            kept = [f"{key}={value}" for key, value in parameters if key != "m"]
            lines.append(" ".join([name, *nets, model, *kept, f"m={first[index][0]}"]))
    if parts and not parts[0][1].startswith("*"):
        lines.insert(0, NOTE)
    return "\n".join(lines) + "\n", before, len(groups)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/dco.spice")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/dco_reduced.spice")
    try:
        reduced, before, after = reduce(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_parallel: {source}: {error}")
    target.write_text(reduced)
    print(f"{target}: {before} transistors as {after} instances")


if __name__ == "__main__":
    main()

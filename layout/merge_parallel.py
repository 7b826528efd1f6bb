"""Simulation netlist of the extracted core: dummies dropped, parallel transistors merged.

Magic writes every finger and every bank unit as a transistor of its own, so the banks alone
give 126 instances of one size on twelve net pairs. A device evaluation costs the same for one
finger as for a device of many, and evaluation is most of the time of a whole-channel run, so
fingers of one size on the same four nets become one instance with m fingers. The kit's models
multiply currents, charges and junction areas by m and scale the mismatch by 1/sqrt(m), so
the diffusion areas and perimeters written are the mean over the fingers.

A finger whose source or drain area Magic gave as zero (a diffusion that it counted on the
neighbour) keeps it, since the model computes its own area for a zero, and is merged only with
fingers that have a zero there too.
"""

import re
import sys

AREAS = ("as", "ad", "ps", "pd")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_dummy(fields):
    return fields[0][0].upper() == "X" and len(fields) > 5 and fields[1] == fields[2] == fields[3] == fields[4]


def transistor(fields):
    """(name, nets, model, parameters) of a kit transistor line, or None for any other line."""
    if not fields or fields[0][0].upper() != "X":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if not any(field.lower() in MOS for field in positional):
        return None
    if len(positional) != 5 or positional[4].lower() not in MOS:
        raise ValueError(f"garbled transistor {fields[0]}")
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text or key.lower() in parameters:
            raise ValueError(f"garbled parameter {field!r} on {fields[0]}")
        parameters[key.lower()] = text
    if fields[1:6] != positional:
        raise ValueError(f"parameters before the model on {fields[0]}")
    return fields[0], positional[:4], positional[4].lower(), parameters


def oriented(nets, parameters):
    """Drain and source in name order, with their areas, so reversed fingers group together."""
    drain, gate, source, body = nets
    if drain <= source:
        return nets, parameters
    swapped = dict(parameters)
    for first, second in (("as", "ad"), ("ps", "pd")):
        if first in parameters or second in parameters:
            swapped[first], swapped[second] = parameters.get(second, "0"), parameters.get(first, "0")
    return [source, gate, drain, body], swapped


def merge(text):
    """The netlist with dummies dropped and parallel fingers merged, and its device counts."""
    out, groups, order = [], {}, []
    kept = dropped = 0
    for line in logical_lines(text):
        fields = line.split()
        if fields and is_dummy(fields):
            dropped += 1
            continue
        device = transistor(fields)
        if device is None:
            out.append(line)
            continue
        kept += 1
        name, nets, model, parameters = device
        nets, parameters = oriented(nets, parameters)
        areas = {key: value(parameters.get(key, "0")) for key in AREAS}
        fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in AREAS + ("m",)))
        zeros = tuple(areas[key] == 0 for key in AREAS)
        key = (model, tuple(nets), fixed, zeros)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "sums": dict.fromkeys(AREAS, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        fingers = value(parameters.get("m", "1"))
        if fingers <= 0 or fingers != int(fingers):
            raise ValueError(f"{name} has m={parameters['m']}")
        group["fingers"] += int(fingers)
        for area in AREAS:
            group["sums"][area] += fingers * areas[area]
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, nets, fixed, _ = item
        group = groups[item]
        fingers = group["fingers"]
        fields = [group["name"], *nets, model]
        fields += [f"{area}={group['sums'][area] / fingers:.6g}" for area in AREAS]
        fields += [f"{key}={text}" for key, text in fixed]
        fields.append(f"m={fingers}")
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", {"transistors": kept, "instances": len(order), "dummies": dropped}


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_parallel.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as source:
            text, counts = merge(source.read())
    except (OSError, ValueError) as failure:
        print(f"merge_parallel: {failure}", file=sys.stderr)
        return 1
    if counts["transistors"] == 0:
        print(f"merge_parallel: no transistor in {arguments[0]}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as target:
        target.write(text)
    print(f"merge_parallel: {counts['dummies']} dummies dropped, {counts['transistors']} transistors "
          f"in {counts['instances']} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

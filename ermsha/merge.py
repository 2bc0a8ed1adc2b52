# ============================================================================
# merge.py  parallel fingers of an extraction into one device
# ============================================================================
"""Merge the parallel MOS fingers of an extracted netlist.

Magic writes one device per finger. Fingers of one model, gate, bulk, width
and length between the same two nets are one device with m equal to their
count, which simulates alike at a fraction of the cost. The kit scales each
device's mismatch with m, so the statistics stay those of the whole device.
A finger drawn with source and drain swapped merges too, with its source and
drain junctions swapped back. Every other line is kept as it is.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
VALUE = re.compile(r"^([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MergeError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """(name, nodes, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    models = [i for i, word in enumerate(words) if word in MOS_MODELS]
    if not models:
        return None
    index = models[0]
    if index != 5:
        raise MergeError(f"a MOS device needs four nodes: {line.strip()}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"cannot read {word!r} in: {line.strip()}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"a MOS device without {key}: {line.strip()}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """Return the netlist with parallel fingers merged, and the device counts."""
    output, groups, order = [], {}, []
    before = 0
    for line in text.splitlines():
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        swapped = drain > source
        if swapped:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in parameters or second in parameters:
                    parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
        fixed = {key: value for key, value in parameters.items() if key not in ("ad", "as", "pd", "ps", "m")}
        key = (model, drain, gate, source, bulk, tuple(sorted(fixed.items())))
        if key not in groups:
            groups[key] = {"name": name, "place": len(output), "members": []}
            order.append(key)
            output.append(None)
        groups[key]["members"].append((number(parameters.get("m", "1")), parameters))

    for key in order:
        group = groups[key]
        model, drain, gate, source, bulk, fixed = key
        count = sum(multiple for multiple, _ in group["members"])
        words = [group["name"], drain, gate, source, bulk, model]
        for junction in ("ad", "as", "pd", "ps"):
            if any(junction in parameters for _, parameters in group["members"]):
                total = sum(multiple * number(parameters.get(junction, "0"))
                            for multiple, parameters in group["members"])
                words.append(f"{junction}={total / count:.6g}")
        words += [f"{parameter}={value}" for parameter, value in fixed]
        words.append(f"m={count:g}")
        output[group["place"]] = " ".join(words)
    return "\n".join(output) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path, help="folder of extracted netlists")
    parser.add_argument("target", type=Path, help="folder for the merged netlists")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    args.target.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        path = args.source / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"merge: no extraction {path}")
        try:
            text, before, after = merge(path.read_text())
        except MergeError as error:
            raise SystemExit(f"merge: {path}: {error}")
        if before == 0:
            raise SystemExit(f"merge: {path} holds no MOS device")
        (args.target / f"{cell}.spice").write_text(text)
        print(f"merge: {cell} {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

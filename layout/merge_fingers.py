"""Merge the parallel fingers of each MOS in an extracted netlist into one multi-finger device.

Magic extracts every finger as its own device. The kit's MOS subcircuits take ng with
explicit as, ad, ps and pd as totals, so fingers that share gate, bulk, length and width,
and whose drain and source connect the same two nets, simulate as one device with the
summed width and junctions. Everything else is copied unchanged.
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS_MODELS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise ValueError(f"{name} already has ng or m: {line.strip()}")
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk, params["l"], params["w"], params.get("pre_layout", ""))
        # junctions of the finger on the side of ends[0] and on the side of ends[1]
        first, second = ("ad", "pd"), ("as", "ps")
        if drain != ends[0]:
            first, second = second, first
        group = groups.setdefault(key, {"name": name, "count": 0, "a0": 0.0, "p0": 0.0, "a1": 0.0, "p1": 0.0, "at": len(out)})
        group["count"] += 1
        group["a0"] += parse_value(params[first[0]])
        group["p0"] += parse_value(params[first[1]])
        group["a1"] += parse_value(params[second[0]])
        group["p1"] += parse_value(params[second[1]])
        if group["count"] == 1:
            out.append(None)
    for (model, ends, gate, bulk, length, width, pre_layout), group in groups.items():
        count = group["count"]
        total = parse_value(width) * count
        text = (f"{group['name']} {ends[0]} {gate} {ends[1]} {bulk} {model} "
                f"ad={group['a0']:.6g} pd={group['p0']:.6g} as={group['a1']:.6g} ps={group['p1']:.6g} "
                f"w={total:.6g} l={length} ng={count}")
        if pre_layout:
            text += f" pre_layout={pre_layout}"
        out[group["at"]] = text + "\n"
    return out


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("* written by layout/merge_fingers.py from the Magic extraction; do not edit\n")
        handle.writelines(merged)


if __name__ == "__main__":
    main()

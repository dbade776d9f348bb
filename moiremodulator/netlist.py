import re
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ["w", "ad", "as", "pd", "ps"]
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    """A SPICE number with an optional scale letter (1.9p, 10.38u, 2.5e-6)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def format_value(value):
    return f"{value:.6g}"


def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge_fingers(text):
    """Merge the finger-by-finger MOS devices of an extracted netlist into multi-finger devices.

    Devices of one model, length, gate and bulk whose drain and source join the same two nets
    become one device with the summed width and junction areas and ng set to the finger count.
    Devices and MIM capacitors with every terminal on one net are dropped, as LVS drops shorted
    dummies. Every other line is kept as it is. Returns (netlist, devices before, devices after).
    """
    out, groups, order = [], OrderedDict(), []
    before = 0
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            before += 1
            name, drain, gate, source, bulk, model = fields[:6]
            params = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise ValueError(f"unexpected field {item!r} in {line!r}")
                key, value = item.split("=", 1)
                params[key.lower()] = value
            if "w" not in params or "l" not in params:
                raise ValueError(f"device without w or l: {line!r}")
            if drain == gate == source == bulk:
                continue
            swap = source < drain
            if swap:
                drain, source = source, drain
            key = (model, params["l"], drain, gate, source, bulk)
            fingers = int(params.get("ng", "1"))
            sums = {}
            for item in SUMMED:
                field = SWAPPED[item] if swap and item in SWAPPED else item
                sums[item] = parse_value(params.get(field, "0"))
            extra = {k: v for k, v in params.items() if k not in SUMMED + ["l", "ng"]}
            if key not in groups:
                groups[key] = {"name": name, "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0), "extra": extra}
                out.append(key)
            group = groups[key]
            if group["extra"] != extra:
                raise ValueError(f"fingers of {group['name']} differ in {sorted(set(extra) ^ set(group['extra']))}")
            group["fingers"] += fingers
            for item in SUMMED:
                group["sums"][item] += sums[item]
            continue
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3] == "cap_cmim" and fields[1] == fields[2]:
            continue
        out.append(line)

    lines = []
    for entry in out:
        if isinstance(entry, tuple):
            group = groups[entry]
            model, length, drain, gate, source, bulk = entry
            sums = group["sums"]
            items = [f"w={format_value(sums['w'])}", f"l={length}", f"ng={group['fingers']}"]
            items += [f"{item}={format_value(sums[item])}" for item in ["ad", "as", "pd", "ps"]]
            items += [f"{key}={value}" for key, value in group["extra"].items()]
            lines.append(" ".join([group["name"], drain, gate, source, bulk, model] + items))
        else:
            lines.append(entry)
    return "\n".join(lines) + "\n", before, len(groups)

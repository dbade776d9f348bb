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


# SUBCIRCUITS

def subcircuit(text, name):
    """(ports, element lines) of .subckt name in a netlist, continuations joined."""
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    body = []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            ports = [field for field in lines[start].split()[2:] if "=" not in field]
            return ports, [line for line in body if line.strip() and not line.lstrip().startswith("*")]
        if fields and fields[0].lower() == ".subckt":
            raise ValueError(f"nested subcircuit inside {name}")
        body.append(line)
    raise ValueError(f"subcircuit {name} has no .ends")


def instance_nodes(line, subcircuits):
    """(name, nodes, model, parameters) of an X line whose model is known from subcircuits."""
    fields = line.split(";")[0].split()
    params = [field for field in fields[1:] if "=" in field]
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        raise ValueError(f"element without nodes: {line!r}")
    return fields[0], positional[:-1], positional[-1], params


def ota_devices(text, ota, instance):
    """The OTA's MOS devices as int1-level nets: {name: (model, l, drain, gate, source, bulk)}.

    instance is the line that places the OTA inside int1, so its port nets map the OTA's own.
    Internal nets become instance_net, as flattening names them.
    """
    ports, body = subcircuit(text, ota)
    name, nodes, _, _ = instance_nodes(instance, [ota])
    if len(nodes) != len(ports):
        raise ValueError(f"{name} has {len(nodes)} nodes for {len(ports)} ports of {ota}")
    outer = dict(zip(ports, nodes))
    devices = {}
    for line in body:
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[5] in MOS_MODELS:
            size = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
            nets = [outer.get(net, f"{name}_{net}") for net in fields[1:5]]
            devices[fields[0]] = (fields[5], size["l"], *nets)
    return devices


def probe_gates(text, cell, nets, ota="ota1", schematic=None):
    """A copy of cell, named cell_probed, in which the OTA's gates on nets are cut from them.

    Each net in nets keeps its wiring and capacitors, while the OTA's devices whose gate sat
    on it move to net_amp. Both ends become ports after the cell's own, in the order of nets
    and then their _amp nets, so a bench can close the loop through a probe. Works on the
    hierarchical schematic (one ota instance inside cell) and on a flat extracted netlist with
    merged fingers; for the latter, schematic holds the cell's and the OTA's schematics, and
    each OTA device is found by its nets and renamed as in the OTA's schematic. Returns
    (subcircuit text, {schematic device name: its path inside the cell}).
    """
    ports, body = subcircuit(text, cell)
    amp = {net: f"{net}_amp" for net in nets}
    lines, paths = [], {}
    placed = [line for line in body if line.split(";")[0].split()[-1].lower() == ota.lower()]
    if len(placed) > 1:
        raise ValueError(f"{cell} places {ota} {len(placed)} times")
    if placed:
        name = placed[0].split()[0]
        for line in body:
            if line is placed[0]:
                fields = line.split(";")[0].split()
                line = " ".join([fields[0]] + [amp.get(field, field) for field in fields[1:-1]] + [fields[-1]])
            lines.append(line)
        for device in ota_devices(text, ota, placed[0]):
            paths[device] = f"{name}.{device}"
    else:
        if schematic is None:
            raise ValueError(f"{cell} is flat, and no schematic names its {ota} devices")
        _, schematic_body = subcircuit(schematic, cell)
        instance = [line for line in schematic_body if line.split(";")[0].split()[-1].lower() == ota.lower()]
        if len(instance) != 1:
            raise ValueError(f"the schematic of {cell} places {ota} {len(instance)} times")
        wanted = {}
        for device, (model, length, drain, gate, source, bulk) in ota_devices(schematic, ota, instance[0]).items():
            key = (model, round(parse_value(length) * 1e9), gate, bulk, frozenset((drain, source)))
            if key in wanted:
                raise ValueError(f"{device} and {wanted[key]} of {ota} share their nets")
            wanted[key] = device
        for line in body:
            fields = line.split()
            if len(fields) >= 6 and fields[5] in MOS_MODELS:
                size = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
                key = (fields[5], round(parse_value(size["l"]) * 1e9), fields[2], fields[4],
                       frozenset((fields[1], fields[3])))
                if key in wanted:
                    device = wanted.pop(key)
                    fields[0] = device
                    paths[device] = device
                if fields[2] in amp:
                    fields[2] = amp[fields[2]]
                line = " ".join(fields)
            lines.append(line)
        if wanted:
            raise ValueError(f"no extracted device for {', '.join(sorted(wanted.values()))} of {ota}")
    if not any(field in amp.values() for line in lines for field in line.split()):
        raise ValueError(f"no gate of {ota} sits on {', '.join(nets)}")
    header = " ".join([".subckt", f"{cell}_probed"] + ports + list(nets) + list(amp.values()))
    return "\n".join([header] + lines + [f".ends {cell}_probed"]) + "\n", paths

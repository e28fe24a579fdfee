import re
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merged_netlist(text):
    """The netlist with each set of parallel kit transistors of one size as one device, whose m is
    their count and whose junctions are their mean, and with transistors that have every terminal
    on one net left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    out, groups, scope = [], {}, 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            scope += 1
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() not in MOS_MODELS:
            out.append(line)
            continue
        drain, gate, source, bulk = fields[1:5]
        if any("=" not in field for field in fields[6:]):
            raise ValueError(f"unreadable transistor: {line}")
        params = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:])}
        if len({drain, gate, source, bulk}) == 1:
            continue
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in params or second in params:
                    params[first], params[second] = params.get(second, "0"), params.get(first, "0")
        count = spice_number(params.pop("m", "1"))
        junctions = {name: spice_number(params.pop(name, "0")) for name in JUNCTIONS}
        key = (scope, fields[5].lower(), drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"index": len(out), "name": fields[0], "count": 0.0,
                           "sums": dict.fromkeys(JUNCTIONS, 0.0)}
            out.append(None)
        group = groups[key]
        group["count"] += count
        for name, value in junctions.items():
            group["sums"][name] += value * count

    for (_, model, drain, gate, source, bulk, params), group in groups.items():
        count = group["count"]
        values = [f"{name}={value}" for name, value in params]
        values += [f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTIONS]
        out[group["index"]] = " ".join([group["name"], drain, gate, source, bulk, model, *values, f"m={count:g}"])
    return "\n".join(out) + "\n"


def merge_file(source, target):
    """Writes the merged netlist of source to target and returns target."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged_netlist(Path(source).read_text(errors="replace")))
    return target

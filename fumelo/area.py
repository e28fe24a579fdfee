from dataclasses import dataclass, field
from pathlib import Path

from fumelo.netlist import spice_number

KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap_cmim"}


@dataclass
class Area:
    """Drawn device area in m2 by kind: gates (w l), rppd bodies (w l), MIM plates (w l) and pnp
    emitters (a)."""
    mos: float = 0.0
    rppd: float = 0.0
    cap_cmim: float = 0.0
    pnp: float = 0.0
    devices: int = 0
    children: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.mos + self.rppd + self.cap_cmim + self.pnp

    def add(self, other, count=1):
        self.mos += count * other.mos
        self.rppd += count * other.rppd
        self.cap_cmim += count * other.cap_cmim
        self.pnp += count * other.pnp
        self.devices += count * other.devices


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """Instance lines of every .subckt in the given netlist texts, by name."""
    bodies, current = {}, None
    for text in texts:
        for line in _logical_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f".subckt {fields[1]} opens inside .subckt {current}")
                current = fields[1].lower()
                if current in bodies:
                    raise ValueError(f".subckt {current} is defined twice")
                bodies[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends with no .subckt open")
                current = None
            elif current is not None and keyword.startswith("x"):
                bodies[current].append(fields)
        if current is not None:
            raise ValueError(f".subckt {current} has no .ends")
    return bodies


def _instance(fields):
    params, names = {}, []
    for word in fields[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            names.append(word.lower())
    if not names:
        raise ValueError(f"instance {fields[0]} names no model or subcircuit")
    return names[-1], params


def _size(fields, params, key):
    if key not in params:
        raise ValueError(f"{fields[0]}: no {key}=")
    try:
        value = spice_number(params[key])
    except ValueError:
        raise ValueError(f"{fields[0]}: {key}={params[key]} is not a number") from None
    if not value > 0:
        raise ValueError(f"{fields[0]}: {key}={params[key]} must be positive")
    return value


def device_area(bodies, name, _path=()):
    """Summed device area of subcircuit name, its own subcircuits included."""
    name = name.lower()
    if name not in bodies:
        raise ValueError(f"subcircuit {name} is not defined")
    if name in _path:
        raise ValueError(f"subcircuit {name} contains itself")
    area = Area()
    for fields in bodies[name]:
        model, params = _instance(fields)
        if model in KINDS:
            count = _size(fields, params, "m") if "m" in params else 1.0
            size = _size(fields, params, "w") * _size(fields, params, "l") * count
            setattr(area, KINDS[model], getattr(area, KINDS[model]) + size)
            area.devices += int(count)
        elif model == "pnpmpa":
            area.pnp += _size(fields, params, "a")
            area.devices += 1
        elif model in bodies:
            if "m" in params:
                raise ValueError(f"{fields[0]}: m= on subcircuit {model}")
            child = device_area(bodies, model, _path + (name,))
            area.add(child)
            area.children[model] = area.children.get(model, 0) + 1
        else:
            raise ValueError(f"{fields[0]}: {model} is neither a kit device nor a subcircuit")
    return area


def block_areas(folder, names):
    """Device area of each named block from the .sp files of folder."""
    texts = [path.read_text() for path in sorted(Path(folder).glob("*.sp"))]
    if not texts:
        raise ValueError(f"{folder}: no .sp files")
    bodies = read_subcircuits(texts)
    return {name: device_area(bodies, name) for name in names}

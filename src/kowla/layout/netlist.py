# ----------------------------------------------------------------------------
# netlist.py    Devices and sizes read from the schematic netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

GRID_NM = 5
FINGER_MIN_NM = 420     # difftap.2
MODELS  = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
SCALES  = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    kind:   str
    width:  int     # total W in nm
    length: int     # nm
    nf:     int

    @property
    def finger(self):
        return self.width // self.nf

    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass(frozen=True)
class Circuit:
    name:    str
    ports:   tuple
    devices: dict

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise LayoutError(f"the netlist has no device {name}") from None


def _nanometres(text, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([unm]?)", text.strip().lower())
    if not match:
        raise LayoutError(f"{what} = '{text}' is not a length in um")
    return float(match[1]) * SCALES[match[2]] * 1000.0


def _on_grid(value_nm, what):
    steps = round(value_nm / GRID_NM)
    if abs(value_nm - steps * GRID_NM) > 1e-6:
        raise LayoutError(f"{what} = {value_nm / 1000:.6g} um is off the {GRID_NM} nm grid")
    return steps * GRID_NM


def _device(words, values, where):
    name, drain, gate, source, body, model = words[0].lower(), *words[1:5], words[5]
    if model not in MODELS:
        raise LayoutError(f"{where}: {name} uses {model}, which the layout generator cannot draw")
    try:
        nf = int(values.get("nf", "1"))
    except ValueError:
        raise LayoutError(f"{where}: {name} has nf = {values['nf']}, not an integer") from None
    if nf < 1:
        raise LayoutError(f"{where}: {name} has nf = {nf}")
    for key in ("w", "l"):
        if key not in values:
            raise LayoutError(f"{where}: {name} has no {key}")
    width = _nanometres(values["w"], f"{name} w")
    length = _on_grid(_nanometres(values["l"], f"{name} l"), f"{name} l")
    finger = _on_grid(width / nf, f"{name} finger width w/nf")
    if finger < FINGER_MIN_NM:
        raise LayoutError(f"{where}: {name} finger width w/nf = {finger / 1000:g} um is below the kit's "
                          f"{FINGER_MIN_NM / 1000:g} um")
    return Device(name, drain.lower(), gate.lower(), source.lower(), body.lower(),
                  MODELS[model], finger * nf, length, nf)


def read(path, cell="comparator"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"netlist {path} does not exist") from None
    text = re.sub(r"\n\s*\+", " ", text)

    ports, devices, inside = None, {}, False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        head = line.split()
        keyword = head[0].lower()
        if keyword == ".subckt" and len(head) > 1 and head[1].lower() == cell:
            ports, inside = tuple(word.lower() for word in head[2:]), True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
            words = re.sub(r"\w+\s*=\s*\S+", "", line).split()
            if len(words) < 6:
                raise LayoutError(f"{path}:{number}: {words[0]} needs four nets and a model")
            device = _device(words, values, f"{path}:{number}")
            devices[device.name] = device

    if ports is None:
        raise LayoutError(f"{path} holds no subcircuit {cell}")
    if not devices:
        raise LayoutError(f"{path}: subcircuit {cell} holds no transistor")
    return Circuit(cell, ports, devices)

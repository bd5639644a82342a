# ----------------------------------------------------------------------------
# spice.py    Batch ngspice runs with kit models and parsed figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import ROOT

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                   r"is not a valid .* line|could not find a valid modelname", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
INCLUDE = re.compile(r"""^(\s*\.include\s+)(["']?)([^"'\s]+)\2""", re.I | re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in data.get("corner", [])}


def model_lines(kit_name, corner, mismatch=False):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    if kit_name == "sky130":
        section = corner.process + ("_mm" if mismatch else "")
        return library_section(Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice", section)
    raise SpiceError(f"no model set for kit '{kit_name}'")


def library_section(path, name):
    """The cards of one section of a model library, with whole paths.

    Through .lib, ngspice spends about 10 s more on a SKY130 corner than when
    the same files are included, so the section is written out.
    """
    text = Path(path).read_text()
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not found:
        raise SpiceError(f"{path} has no section '{name}'")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".lib":
            lines += library_section(Path(path).parent / words[1], words[2])
        elif words[0].lower() == ".include":
            lines.append(f'.include "{Path(path).parent / words[1]}"')
        else:
            lines.append(line.strip())
    return lines


def spiceinit(kit_name):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit_name == "sky130":
        lines.append("set ngbehavior=hsa")
    return "\n".join(lines) + "\n"


def read_bench(path):
    """A bench deck's text, with its relative .include paths made whole, so that it runs from any folder."""
    path = Path(path)

    def whole(match):
        target = Path(match[3])
        if not target.is_absolute():
            target = (path.parent / target).resolve()
        return f'{match[1]}"{target}"'

    return INCLUDE.sub(whole, path.read_text())


def failed_measures(log):
    """Names of the measures that found nothing, in order, each once."""
    names = [match[1] or match[2] for match in map(FAILED.match, log.split("\n")) if match]
    return list(dict.fromkeys(name.lower() for name in names))


def assemble(bench_text, cells, kit_name=None, corner=None, seed=None, params=None):
    """A whole deck: title, models, temperature, cells, the bench body and parameters."""
    lines = bench_text.split("\n")
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = [title]
    if kit_name:
        deck += model_lines(kit_name, corner, seed is not None)
        deck += [f".option seed={seed or 1}", f".temp {corner.temp}"]
    for cell in cells:
        deck.append(f'.include "{Path(cell).resolve()}"')
    deck += body
    if corner:
        deck.append(f".param vdd={corner.vdd}")
    for name, value in (params or {}).items():
        deck.append(f".param {name}={value}")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run(deck_text, folder, kit_name="sky130", timeout_s=1800):
    """Run one deck in its own folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_name))
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish in {timeout_s} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED.match(line)]
    if errors or done.returncode != 0:
        # Errors after a failed measure are mostly its echo in the lines that use it.
        cause = [f"measure {name} failed" for name in failed_measures(log)]
        raise SpiceError(f"ngspice failed in {folder}: {(cause + errors + ['exit code %d' % done.returncode])[0]}")
    return log


def values(log, may_fail=()):
    """{name: [numbers]} of every 'name = number' line. A failed measure not in may_fail, or a non-number, raises."""
    allowed = {name.lower() for name in may_fail}
    failed = [name for name in failed_measures(log) if name not in allowed]
    if failed:
        raise SpiceError(f"measure {failed[0]} failed")
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        text = match[2].rstrip(",")
        if not NUMBER.match(text):
            raise SpiceError(f"'{line.strip()}' is not a number")
        number = float(text)
        if not math.isfinite(number):
            raise SpiceError(f"{match[1]} is not finite")
        found.setdefault(match[1].lower(), []).append(number)
    return found

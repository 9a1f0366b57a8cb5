"""Jinja2 deck rendering and batch ngspice runs for the cahtune benches."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ngspice prints these when a run is worthless, whatever it returns
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|could not find|no such (vector|command)|"
                   r"unknown (subckt|model|parameter)|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27),
    "ss": Corner("ss", "ss", 1.08, 85, "wcs", "wcs"),
    "ff": Corner("ff", "ff", 1.32, -40, "bcs", "bcs"),
    # crossings of the ranges, run outside CI before the corners count as closed
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40, "wcs", "wcs"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.08, 85, "bcs", "bcs"),
    "ss_passive_bcs": Corner("ss_passive_bcs", "ss", 1.08, 85, "bcs", "bcs"),
    "ff_passive_wcs": Corner("ff_passive_wcs", "ff", 1.32, -40, "wcs", "wcs"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under PDK_ROOT={root!r}")
    return Path(root)


def header(corner):
    """Model and temperature lines for a corner, as signoff writes them, for runs outside signoff."""
    models = pdk_root() / MODELS
    return "\n".join([
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]) + "\n"


def render(template, out, search=DECKS, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(search), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template(template).render(**values)
    Path(out).write_text(text)
    return Path(out)


def _spiceinit(folder):
    """A start-up file with the kit's OSDI models and one thread, for runs outside signoff."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, timeout=600):
    """Run a deck in batch in its own folder and return ngspice's output, or raise on any sign of failure."""
    deck = Path(deck).resolve()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(_spiceinit(deck.parent))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                              cwd=deck.parent, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck.name}") from None
    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck.name}")
    if match := FATAL.search(text):
        raise SimulationError(f"ngspice on {deck.name}: {match.group(0).strip()}")
    return text


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(text, names):
    """The last 'name = number' of each name in ngspice output; a name missing or garbled raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise SimulationError(f"no value of {name} in the output")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise SimulationError(f"{name} = {matches[-1]} is not a number")
        found[name] = float(matches[-1])
    return found

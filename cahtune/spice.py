"""Jinja2 deck rendering and batch ngspice runs for the cahtune benches."""

import itertools
import os
import queue
import re
import shutil
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ngspice prints these when a run is worthless, whatever it returns
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|could not find|no such (vector|command)|"
                   r"unknown (subckt|model|parameter)|too (few|many) parameters|"
                   r"vector \S+ is not available", re.I | re.M)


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


LIMITS = ROOT / "signoff" / "cahtune.limits.toml"


def corners(limits=LIMITS):
    """The corners of the specification table, and the crossings of its ranges built from them."""
    try:
        table = tomllib.loads(Path(limits).read_text())["corner"]
        found = {row["name"]: Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                     row.get("res", "typ"), row.get("cap", "typ")) for row in table}
        tt, ss, ff = found["tt"], found["ss"], found["ff"]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"no tt, ss and ff corners in {limits}: {error!r}") from None

    # crossings of the ranges, run outside CI before the corners count as closed
    found["ss_cold"] = replace(ss, name="ss_cold", temp=ff.temp)
    found["ff_hot_low"] = replace(ff, name="ff_hot_low", temp=ss.temp, vdd=ss.vdd)
    found["ss_passive_bcs"] = replace(ss, name="ss_passive_bcs", res=ff.res, cap=ff.cap)
    found["ff_passive_wcs"] = replace(ff, name="ff_passive_wcs", res=ss.res, cap=ss.cap)
    return found


CORNERS = corners()
SPECIFIED = ("tt", "ss", "ff")       # the specification's corners, which corners() requires by name
CROSSINGS = tuple(name for name in CORNERS if name not in SPECIFIED)


def run_folder(where):
    """The folder name that signoff gives a run at a place such as 'ff temp=27' or 'tt sample 3'."""
    return where.replace(" ", "_").replace("=", "_")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under PDK_ROOT={root!r}")
    return Path(root)


def header(corner, sample=None):
    """Model and temperature lines for a corner, as signoff writes them, for runs outside signoff.

    With a sample number the libraries take their mismatch sections and the
    seed is the sample's, as in signoff's headers of a row with samples.
    """
    models = pdk_root() / MODELS
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
        raise SimulationError(f"sample {sample!r} is not a number from 1")
    mismatch = "" if sample is None else "_mismatch"
    lines = [
        f"* {corner.name}" + ("" if sample is None else f" sample {sample}"),
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{mismatch}",
        f".lib {models}/cornerRES.lib res_{corner.res}{mismatch}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{mismatch}",
    ]
    if sample is not None:
        lines.append(f".option seed={sample}")
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def header_vdd(header):
    """VDD of a run from the last '.param vdd=' of its header, for decks that alter sources by number."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise SimulationError(f"no header {header}: {error.strerror}") from None
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    if not found:
        raise SimulationError(f"{header} sets no vdd")
    if not re.fullmatch(NUMBER, found[-1]) or not 0.5 < float(found[-1]) < 2.0:
        raise SimulationError(f"{header} sets vdd to {found[-1]!r}")
    return float(found[-1])


def render(template, out, search=DECKS, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(search), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template(template).render(**values)
    Path(out).write_text(text)
    return Path(out)


def _spiceinit(folder, osdi=()):
    """A start-up file with the kit's OSDI models, any of the project's, and one thread, for runs outside signoff."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    for path in osdi:
        if not Path(path).is_file():
            raise SimulationError(f"no compiled model {path}: run make")
        lines.append(f"osdi {Path(path).resolve()}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def _environment(folder, osdi=()):
    """Under signoff its own start-up file loads the models of [spice] osdi; outside, one is written here."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(_spiceinit(folder, osdi))
    return environment


def run(deck, timeout=600, osdi=()):
    """Run a deck in batch in its own folder and return ngspice's output, or raise on any sign of failure."""
    deck = Path(deck).resolve()
    environment = _environment(deck.parent, osdi)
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


class Session:
    """One ngspice process in pipe mode, for a bench whose later analyses depend on its earlier results.

    The deck holds the circuit and no .control block; command() sends control
    lines and returns their output once ngspice has echoed a mark after them.
    The whole session shares one time-out, and its output goes to the deck's
    .log file.
    """

    def __init__(self, deck, timeout=1800):
        self.deck = Path(deck).resolve()
        environment = _environment(self.deck.parent)
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.marks = itertools.count()
        self.output = []
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        cwd=self.deck.parent, env=environment, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command([])
        except SimulationError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Output of the control lines; ngspice ending, a fatal message or the time-out raises."""
        mark = f"cahtune_mark_{next(self.marks)}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice ended before the commands on {self.deck.name}") from None
        text = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.001))
            except queue.Empty:
                self.process.kill()
                raise SimulationError(f"ngspice ran past {self.timeout} s on {self.deck.name}") from None
            if line is None:
                self.output += text
                raise SimulationError(f"ngspice ended before the commands finished on {self.deck.name}")
            if line.strip() == mark:
                break
            text.append(line)
        self.output += text
        joined = "".join(text)
        if match := FATAL.search(joined):
            raise SimulationError(f"ngspice on {self.deck.name}: {match.group(0).strip()}")
        return joined

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.deck.with_suffix(".log").write_text("".join(self.output))

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


def run_template(template, folder, timeout=600, **values):
    """Render a deck of decks/ into folder under the template's name less .j2, and run it."""
    return run(render(template, Path(folder) / Path(template).stem, **values), timeout)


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

"""ngspice raw files (binary and ASCII), and one ngspice batch run.

A raw file is a sequence of plots. Each plot is a text header

    Title: / Date: / Command: / Plotname: / Flags: / No. Variables: / No. Points:
    Variables:  (one line per variable: index, name, type, optional attributes)

followed by either ``Binary:`` and No. Points records of No. Variables values
(8-byte little-endian doubles; two of them, real and imaginary, for a complex
plot), or ``Values:`` and the same numbers as text, one point per block, the
first line of a block starting with the point index.  The first variable is the
scale (time, frequency, sweep).

Anything that does not fit this form raises `RawError`: a short file, a partial
record, a wrong variable count, a value that is not a finite number, an unknown
flag.  Nothing is repaired or guessed.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["RawError", "Raw", "read_raw", "read_plots", "run_ngspice", "run_transient", "TRAN_MAX_STEPS", "SimError"]

KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option"}


class RawError(Exception):
    """A raw file that is missing, short, or not in ngspice's format."""


class SimError(Exception):
    """An ngspice run that failed (return code, error line, or no output)."""


@dataclass
class Raw:
    """One plot: `names` in file order (lower-case), `data` one array per name."""

    plotname: str
    names: list[str]
    types: list[str]
    data: dict[str, np.ndarray]
    complex: bool = False
    _alias: dict[str, str] = field(default_factory=dict, repr=False)

    def __post_init__(self) -> None:
        self._alias = {}
        for name in self.names:
            for key in _aliases(name):
                self._alias.setdefault(key, name)
        for name in self.names:  # an exact name always wins over an alias
            self._alias[name] = name

    @property
    def scale(self) -> np.ndarray:
        """The first variable (time, frequency or sweep), real."""
        s = self.data[self.names[0]]
        return s.real if self.complex else s

    @property
    def time(self) -> np.ndarray:
        """The time axis; raises if the plot is not a transient one."""
        if self.names[0] != "time":
            raise RawError(f"plot '{self.plotname}' has scale '{self.names[0]}', not time")
        return self.scale

    def resolve(self, name: str) -> str:
        """The stored name for `name`: case-free, with or without v(...), i(x) = x#branch."""
        key = name.strip().lower()
        for k in (key, *_aliases(key)):
            if k in self._alias:
                return self._alias[k]
        raise KeyError(f"'{name}' is not in plot '{self.plotname}'")

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[self.resolve(name)]

    def __contains__(self, name: str) -> bool:
        try:
            self.resolve(name)
            return True
        except KeyError:
            return False

    def __len__(self) -> int:
        return len(self.scale)


def _aliases(name: str) -> list[str]:
    """Other spellings of one vector name: v(x) <-> x, i(v1) <-> v1#branch."""
    out = []
    m = re.fullmatch(r"v\((.*)\)", name)
    if m:
        out.append(m.group(1))
    else:
        out.append(f"v({name})")
    m = re.fullmatch(r"i\((.*)\)", name)
    if m:
        out.append(m.group(1) + "#branch")
    m = re.fullmatch(r"(.*)#branch", name)
    if m:
        out.append(f"i({m.group(1)})")
    return out


def read_plots(path: str | os.PathLike) -> list[Raw]:
    """Every plot of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    buf = path.read_bytes()
    if not buf:
        raise RawError(f"{path}: empty file")
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
    return plots


def read_raw(path: str | os.PathLike, plot: int | str = -1) -> Raw:
    """One plot of a raw file: by index (default the last) or by a Plotname substring."""
    plots = read_plots(path)
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawError(f"{path}: no plot {plot} (file has {len(plots)})") from None
    hits = [p for p in plots if plot.lower() in p.plotname.lower()]
    if len(hits) != 1:
        raise RawError(f"{path}: {len(hits)} plots match '{plot}'")
    return hits[0]


def _next_line(buf: bytes, pos: int, path: Path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header ends without a newline")
    try:
        return buf[pos:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: non-text bytes in the header") from None


def _read_plot(buf: bytes, pos: int, path: Path) -> tuple[Raw, int]:
    head: dict[str, str] = {}
    while True:
        line, pos = _next_line(buf, pos, path)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep or key not in HEADER_KEYS | {"variables"}:
            raise RawError(f"{path}: garbled header line '{line[:60]}'")
        if key == "variables":
            break
        head[key] = value.strip()
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in head:
            raise RawError(f"{path}: header lacks '{need}'")
    flags = head["flags"].lower().split()
    unknown = set(flags) - KNOWN_FLAGS
    if unknown:
        raise RawError(f"{path}: unknown flag(s) {sorted(unknown)}")
    is_complex = "complex" in flags
    nvar = _count(head["no. variables"], "No. Variables", path)
    npts = _count(head["no. points"], "No. Points", path)
    if nvar < 1:
        raise RawError(f"{path}: no variables")

    names, types = [], []
    while True:
        line, pos = _next_line(buf, pos, path)
        s = line.strip()
        if s in ("Binary:", "Values:"):
            break
        parts = s.split()
        if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise RawError(f"{path}: garbled variable line '{s[:60]}'")
        names.append(parts[1].lower())
        types.append(parts[2].lower())
    if len(names) != nvar:
        raise RawError(f"{path}: {len(names)} variables listed, header says {nvar}")
    if len(set(names)) != nvar:
        raise RawError(f"{path}: repeated variable names")

    width = 2 if is_complex else 1
    if s == "Binary:":
        nbytes = npts * nvar * width * 8
        if pos + nbytes > len(buf):
            raise RawError(f"{path}: binary data holds {(len(buf) - pos) / (nvar * width * 8):.2f}"
                           f" of {npts} points (truncated)")
        flat = np.frombuffer(buf, dtype="<f8", count=npts * nvar * width, offset=pos)
        pos += nbytes
    else:
        flat, pos = _ascii_values(buf, pos, npts, nvar, is_complex, path)
    if not np.all(np.isfinite(flat)):
        raise RawError(f"{path}: values that are not finite numbers")
    table = flat.reshape(npts, nvar, width)
    if is_complex:
        table = table[..., 0] + 1j * table[..., 1]
    else:
        table = table[..., 0]
    data = {n: np.array(table[:, k]) for k, n in enumerate(names)}
    return Raw(head["plotname"], names, types, data, is_complex), pos


def _count(text: str, what: str, path: Path) -> int:
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{path}: {what} '{text}' is not a count")
    return int(text)


def _ascii_values(buf: bytes, pos: int, npts: int, nvar: int, is_complex: bool,
                  path: Path) -> tuple[np.ndarray, int]:
    """Values section: per point, 'index value' then nvar-1 'value' lines."""
    lines = buf[pos:].split(b"\n")
    out = np.empty((npts, nvar, 2 if is_complex else 1))
    k = 0
    used = 0
    for p in range(npts):
        for v in range(nvar):
            while k < len(lines) and not lines[k].strip():
                used += len(lines[k]) + 1
                k += 1
            if k >= len(lines):
                raise RawError(f"{path}: ASCII data ends in point {p} of {npts} (truncated)")
            text = lines[k].decode("ascii", "replace").split()
            used += len(lines[k]) + 1
            k += 1
            if v == 0:
                if len(text) != 2 or text[0] != str(p):
                    raise RawError(f"{path}: point {p} starts with '{' '.join(text)[:40]}'")
                text = text[1:]
            if len(text) != 1:
                raise RawError(f"{path}: garbled value line in point {p}")
            out[p, v] = _number(text[0], is_complex, path)
    # the next plot, if any, starts after the blank lines that follow
    while k < len(lines) and not lines[k].strip():
        used += len(lines[k]) + 1
        k += 1
    return out.reshape(-1), min(pos + used, len(buf))


def _number(text: str, is_complex: bool, path: Path) -> list[float]:
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise RawError(f"{path}: value '{text}' has the wrong form")
    try:
        vals = [float(x) for x in parts]
    except ValueError:
        raise RawError(f"{path}: value '{text}' is not a number") from None
    return vals


# ---------------------------------------------------------------- running ngspice

ERROR_PATTERNS = re.compile(
    r"^\s*(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted"
    r"|couldn't be loaded|no such file|unknown subckt|could not find",
    re.IGNORECASE | re.MULTILINE)


def run_ngspice(deck: str, folder: str | os.PathLike, name: str = "deck",
                timeout_s: float | None = None) -> str:
    """Run `deck` text with `ngspice -b` in `folder` with the IHP kit; return the log.

    No wall-clock limit by default: a run's length is set by its record, and the bench's own
    `minutes` in signoff/beglif.toml stops a run that hangs.

    The kit's .spiceinit is copied beside the deck and PDK=ihp-sg13g2 is set for
    the run.  Raises SimError when PDK_ROOT is unset, ngspice is missing, the
    return code is not zero, or the log holds an error line.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimError("PDK_ROOT is not set")
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimError(f"no .spiceinit under PDK_ROOT ({init.parent})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Replace the init file whole, never rewrite it in place: two runs may share a folder (the ageing bench's
    # fresh and aged tones), and ngspice that reads it half-written loads no device models.
    part = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(init, part)
    os.replace(part, folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", f"{name}.cir"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=timeout_s)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice returned {proc.returncode}; see {folder / (name + '.log')}")
    m = ERROR_PATTERNS.search(log)
    if m:
        line = log[log.rfind("\n", 0, m.start()) + 1:log.find("\n", m.end())]
        raise SimError(f"ngspice log reports: {line.strip()}")
    return log


# A whole-filter transient can stop with "timestep too small" at a point that its step sequence happens to
# hit (doc/failures.md); another maximum step gives another sequence. A run is retried, from t = 0, at most
# once for each further step of this list; the figures always come from a run that reached its end.
TRAN_MAX_STEPS = ("10n", "5n", "4n")
STEP_STOP = re.compile(r"timestep too small", re.IGNORECASE)
STOP_AT = re.compile(r"time\s*=\s*(\S+?),\s*timestep\s*=\s*(\S+?)[:\s]", re.IGNORECASE)


def run_transient(deck_for_step, folder: str | os.PathLike, name: str = "deck",
                  max_steps: tuple[str, ...] = TRAN_MAX_STEPS) -> tuple[str, str, list[str]]:
    """Run deck_for_step(max_step) for each maximum step in turn until one run reaches its end.

    Returns (log, the maximum step of that run, a note for each stopped run: where it stopped, and its
    log, which stays in `folder`). A run that fails in any other way raises SimError at once; a stop on
    the last step raises SimError too."""
    if not max_steps:
        raise ValueError("no maximum step to run with")
    notes = []
    for k, step in enumerate(max_steps):
        run_name = name if k == 0 else f"{name}_retry{k}"
        try:
            return run_ngspice(deck_for_step(step), folder, run_name), step, notes
        except SimError as e:
            log_path = Path(folder) / f"{run_name}.log"
            log = log_path.read_text() if log_path.is_file() else ""
            stop = STEP_STOP.search(log)
            if stop is None:
                raise
            at = STOP_AT.search(log)
            where = f"at {at.group(1)} s, its step cut to {at.group(2)} s" if at else "before its end"
            notes.append(f"the run with a {step} maximum step stopped {where} (its log: {run_name}.log)")
    raise SimError(f"{name}: every maximum step {', '.join(max_steps)} stopped: " + "; ".join(notes))

"""ngspice runs for the project's command benches."""

import os
import re
import selectors
import subprocess
import time
from pathlib import Path

import numpy as np

from .measure import MeasurementError

FAILURES = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                      r"could not find a valid modelname|unable to open|undefined parameter|can't find",
                      re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice failed, so no figure of this run may be printed."""


def run(deck, minutes=20):
    """Run a deck in batch mode in its own folder; the log lands beside it."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: ngspice ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or (found := FAILURES.search(text)):
        what = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {what}; see {log}")
    return text


# an interactive ngspice reports a bad command on its own line and carries on
SESSION_FAILURES = re.compile(r"no such command available|is not available or has zero length", re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode, kept open so the kit's models load only once.

    command() sends control lines and returns their output, checked as run() checks a
    log. The whole session's output lands in the deck's .log, also after a failure.
    """

    MARK = "@@session-done"

    def __init__(self, deck, minutes=20):
        self.deck = deck
        self.log = deck.with_suffix(".log")
        self.minutes = minutes
        self.deadline = time.monotonic() + minutes * 60
        self.text = []
        self.pending = b""
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def command(self, *lines):
        self.count += 1
        mark = f"{self.MARK}{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {mark}")).encode())
            self.process.stdin.flush()
        except OSError as error:
            self._fail(f"ngspice stopped taking commands ({error})")
        output = self._read_until(mark)
        if found := FAILURES.search(output) or SESSION_FAILURES.search(output):
            self._fail(found.group(0).strip())
        return output

    def _read_until(self, mark):
        # Read the pipe's bytes directly: a buffered reader would hold lines that
        # select() no longer reports, and the wait would hang.
        stream = self.process.stdout.fileno()
        lines = []
        while True:
            *whole, self.pending = self.pending.split(b"\n")
            for raw in whole:
                line = raw.decode(errors="replace")
                if line.strip() == mark:
                    self.text += lines
                    return "".join(lines)
                lines.append(line + "\n")
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.text += lines
                self._fail(f"ngspice ran past {self.minutes} minutes")
            with selectors.DefaultSelector() as selector:
                selector.register(stream, selectors.EVENT_READ)
                if not selector.select(timeout=left):
                    continue
            data = os.read(stream, 65536)
            if not data:
                self.text += lines
                self._fail(f"ngspice ended with exit code {self.process.wait()}")
            self.pending += data

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write_text("".join(self.text))

    def _fail(self, what):
        self.close()
        raise SimulationError(f"{self.deck.name}: {what}; see {self.log}")


def printed(log, names):
    """Values that a deck printed as 'name = value', for each of names; a missing one fails."""
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            values[name.strip()] = float(value)
    missing = sorted(set(names) - set(values))
    if missing:
        raise MeasurementError(f"the log printed no {', '.join(missing)}")
    return values


def read_wrdata(path, complex_values=False):
    """x and y of a one-vector wrdata file; y is complex where the file holds real and imaginary parts."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    expected = 3 if complex_values else 2
    if table.shape[1] != expected or table.shape[0] < 8:
        raise MeasurementError(f"{path}: expected {expected} columns and 8 rows or more, found {table.shape}")
    if complex_values:
        return table[:, 0], table[:, 1] + 1j * table[:, 2]
    return table[:, 0], table[:, 1]


def distinct_times(time, value):
    """The record without repeated time points; ngspice can write a breakpoint twice.

    A repeat keeps its last value. A time that falls back is left in, so the measurement
    that reads the record still refuses it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("distinct times: need two equal 1-D arrays")
    keep = np.append(np.diff(time) != 0, True)
    return time[keep], value[keep]


def trim_pins(supply="supply"):
    """Each trim pin through 1 kOhm from the supply or 0, by the parameters b2, b1 and b0."""
    return [line for pin in (2, 1, 0)
            for line in (f"vtrim{pin} trimdrive{pin} 0 {{{supply}*b{pin}}}", f"rtrim{pin} trimdrive{pin} trim{pin} 1k")]


def signoff_files():
    """The model header, the cells' netlist and the run folder that signoff hands a command bench."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


def test_pin(supply="supply"):
    """ten through 1 kOhm from the supply or 0, by the parameter ten."""
    return [f"vten tendrive 0 {{{supply}*ten}}", "rten tendrive ten 1k"]


def front_end(header, netlist, root, conditions, supply, drive, ten=0, enable=None):
    """Deck lines of the whole front end with its photodiode, pins, load and the tester at tout.

    conditions are lines placed after the model header (a later .temp or .param wins),
    supply is the source of vdd and drive the lines that make the drive node. ten is the
    test enable, 0 or 1, or an expression of the deck's parameters, and enable the lines
    that drive the pin in place of a steady level.
    """
    return [
        f'.include "{header}"',
        *conditions,
        f'.include "{netlist}"',
        f'.include "{root}/circuits/habfcg.spice"',
        f'.include "{root}/benches/photodiode.spice"',
        f".param ten={ten}",
        supply,
        "xpd vpd 0 in drive photodiode",
        *drive,
        *trim_pins(),
        *(enable or test_pin()),
        "xdut vdd 0 in out trim2 trim1 trim0 ten tout vpd habfcg",
        "xload out 0 la_input",
        "xtester tout 0 tester",
    ]

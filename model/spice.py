"""Running the model's ngspice decks and reading the figures they print."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(
    r"^\s*error\b|fatal|simulation interrupted|timestep too small|singular matrix"
    r"|no convergence|measure.*failed|failed.*measure",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """A block simulation failed, or printed a figure that cannot be read."""


def corner_environment():
    """The signoff variables that every deck of the model needs."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing) + " (run the model through signoff)")
    for name in names:
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def parse_figures(text, names):
    """The figures printed as 'name = number', one each; anything missing, repeated or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no figure for " + ", ".join(missing))
    return found


def check_log(text):
    """Raise on the first line in which ngspice reports a failure."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError("ngspice: " + line.strip())


def deck_text(deck, params=None):
    """A deck with .param lines for the caller's values put after its title line."""
    lines = Path(deck).read_text().splitlines(keepends=True)
    if not lines:
        raise SimulationError(f"empty deck {deck}")
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return lines[0] + extra + "".join(lines[1:])


class Runner:
    """Runs decks one after another in a work folder and keeps their CPU time."""

    def __init__(self, workdir, environment=None):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.environment = dict(os.environ)
        self.environment.update(environment or corner_environment())
        self.environment["ROOT"] = str(ROOT)
        self.cpu_seconds = 0.0

    def run(self, name, text, names, extra_environment=None):
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(text)
        environment = dict(self.environment)
        environment.update(extra_environment or {})
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.workdir, env=environment,
                stdout=out, stderr=subprocess.STDOUT,
            )
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited {result.returncode} on {deck}")
        check_log(output)
        return parse_figures(output, names)

    def run_deck(self, name, deck, names, params=None, extra_environment=None):
        return self.run(name, deck_text(deck, params), names, extra_environment)

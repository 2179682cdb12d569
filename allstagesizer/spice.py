# ngspice runs

import logging
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead
from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"

# A guard against a run that hangs. Runs are bounded by their count of transients, not by this.
TIMEOUT_S = 3600

# KLU only warns where it drops an initial condition, and the run then goes on from a wrong start
ERROR_LINE = re.compile(r"^\s*(error\b|warning: the needed element doesn't exist)", re.IGNORECASE | re.MULTILINE)

logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class NgspiceError(RuntimeError):
    """A run that crashed, timed out or printed an error. The message names the deck."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


class BatchNgspice(NGspiceSimulator):
    """ngspice in batch mode on one thread, with the kit's .spiceinit able to find the kit."""

    spice_exe = ["ngspice"]

    # No name, so that spicelib's clean-up never ends ngspice runs of other processes by their name
    process_name = None
    raw_extension = ".raw"

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
            exe_log=False):
        # Build the command by hand. spicelib's adds -r, and batch ngspice then repeats every dot
        # analysis after the control script to fill the raw file, which doubles a bench run.
        netlist = Path(netlist_file)
        command = [*cls.spice_exe, "-D", "num_threads=1", "-b", netlist.name]
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        with open(netlist.with_suffix(".log"), "w") as log:
            result = subprocess.run(command, cwd=netlist.parent, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=environment, check=False)
        return result.returncode


@dataclass
class Run:
    """The log of one finished run and the raw files that its deck wrote."""

    deck: Path
    log: str
    errors: list = field(default_factory=list)

    def __post_init__(self):
        self.errors = [line.strip() for line in self.log.splitlines() if ERROR_LINE.match(line)]

    def check(self):
        if self.errors:
            raise NgspiceError(f"{self.deck}: ngspice printed {len(self.errors)} error lines, "
                               f"first {self.errors[0]!r}", self.log)
        return self

    def vectors(self, name, wanted):
        """The wanted vectors of a raw file that the deck wrote with `write`, by their ngspice names."""
        path = self.deck.parent / name
        if not path.is_file():
            raise NgspiceError(f"{self.deck}: the run wrote no {name}", self.log)
        try:
            raw = RawRead(str(path), dialect="ngspice", verbose=False)
            names = raw.get_trace_names()
            if missing := [trace for trace in wanted if trace not in names]:
                raise NgspiceError(f"{path}: no vector {', '.join(missing)} among {', '.join(names) or 'none'}",
                                   self.log)
            found = {trace: raw.get_wave(trace) for trace in wanted}
        except NgspiceError:
            raise
        except Exception as error:
            raise NgspiceError(f"{path}: unreadable raw file ({error})", self.log) from None
        if any(len(wave) == 0 for wave in found.values()):
            raise NgspiceError(f"{path}: an empty vector", self.log)
        return found


def kit_setup(folder):
    """Copy the kit's ngspice setup into a run folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    shutil.copy(Path(root) / KIT / "libs.tech/ngspice/.spiceinit", Path(folder) / ".spiceinit")


def run_decks(decks, workers=1, kit=False, timeout=TIMEOUT_S, finished=None):
    """Run decks, each in its own folder, a number of workers at a time, and return their runs in order.

    A deck runs as a numbered copy in its folder (rect_1.sp beside rect.sp), which writes its log beside it.
    finished, when given, is called with the run folder as each run ends, for progress.
    """
    decks = [Path(deck).resolve() for deck in decks]
    folders = [deck.parent for deck in decks]
    if len(set(folders)) != len(folders):
        raise NgspiceError("two decks share a run folder: " + ", ".join(str(deck) for deck in decks))
    for deck in decks:
        if not deck.is_file():
            raise NgspiceError(f"{deck}: no such deck")
        if kit:
            kit_setup(deck.parent)

    runner = SimRunner(simulator=BatchNgspice, parallel_sims=workers, timeout=timeout)
    callback = None
    if finished is not None:
        def callback(raw_file, log_file):
            finished(Path(log_file).parent)
    tasks = [runner.run(deck, timeout=timeout, callback=callback, callback_on_error=True) for deck in decks]
    runner.wait_completion()
    runs = []
    for deck, task in zip(decks, tasks):
        if task is None:
            raise NgspiceError(f"{deck}: the run never started")
        log_path = task.netlist_file.with_suffix(".log")
        if not log_path.exists():
            log_path = task.netlist_file.with_suffix(".fail")
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
        if task.retcode != 0:
            why = task.exception_text or f"exit {task.retcode}"
            first = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)][:2]
            raise NgspiceError(f"{deck}: ngspice failed ({why}) {first}".rstrip(), log)
        runs.append(Run(deck, log))
    return runs


def run_deck(deck, kit=False, timeout=TIMEOUT_S):
    return run_decks([deck], kit=kit, timeout=timeout)[0]


def with_lines(text, lines):
    """A deck with lines placed after every other line, ahead of its .end."""
    if "\n.end" not in text:
        raise ValueError("the deck has no .end line")
    head, tail = text.rsplit("\n.end", 1)
    return f"{head}\n{lines.rstrip()}\n.end{tail}" if lines.strip() else text


def with_params(text, params):
    """A deck with .param lines placed after every other line, so that they win."""
    return with_lines(text, "".join(f".param {name}={value}\n" for name, value in params.items()))

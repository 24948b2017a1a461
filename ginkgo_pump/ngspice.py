"""ngspice runs"""

import dataclasses
import math
import os
import re
import subprocess
import time
from pathlib import Path

DECK = "deck.sp"
LOG = "deck.log"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
# The .spiceinit that signoff writes for sky130, so a deck run here reads its models as signoff does
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
FAILED_MEASURE = re.compile(r"^\s*meas\b.*\bfailed")


class KitError(RuntimeError):
    """The kit's library cannot be found."""


class RunError(RuntimeError):
    """A deck that ngspice could not run, or a figure its log lacks; names the deck and its log."""

    def __init__(self, message, deck, log):
        super().__init__(f"{message} (deck {deck}, log {log})")
        self.deck, self.log = Path(deck), Path(log)


@dataclasses.dataclass(frozen=True)
class Run:
    deck: Path
    log_path: Path
    log: str
    seconds: float

    @property
    def errors(self):
        """Lines where ngspice reported an error or a failed measure; it still exits with 0 after one."""
        return [line.strip() for line in self.log.splitlines()
                if line.lstrip().lower().startswith("error") or FAILED_MEASURE.match(line)]

    def value(self, name):
        """The number printed as 'name = number', or RunError where it is missing or not a finite number."""
        match = re.search(rf"^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", self.log, re.M)
        if not match:
            raise RunError(f"ngspice printed no {name}", self.deck, self.log_path)
        try:
            number = float(match.group(1))
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise RunError(f"ngspice printed {name} = {match.group(1)!r}, not a finite number", self.deck, self.log_path)
        return number


def library():
    """The kit's combined library, which loads faster than the ngspice folder's."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A library cannot be found")
    return Path(root) / LIBRARY


def run(text, folder, deck=DECK, ngspice="ngspice"):
    """Write text as deck in folder and run it in batch on one thread; its log is deck's name with .log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / deck, folder / (Path(deck).stem + ".log")
    log_path.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck_path.write_text(text if isinstance(text, str) else "\n".join(text))

    # Set one thread on the command line and for OpenMP too, not by the init file alone
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    start = time.perf_counter()
    try:
        done = subprocess.run([ngspice, "-b", "-D", "num_threads=1", deck], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        log_path.write_text(f"ngspice executable {ngspice!r} not found\n")
        raise RunError(f"ngspice executable {ngspice!r} not found", deck_path, log_path) from None
    except OSError as error:
        log_path.write_text(f"ngspice executable {ngspice!r} cannot be run: {error.strerror}\n")
        raise RunError(f"ngspice executable {ngspice!r} cannot be run: {error.strerror}", deck_path, log_path) from None
    seconds = time.perf_counter() - start

    # Put stderr after stdout rather than merge the streams, so a warning cannot split a figure line
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:]) or "no output"
        raise RunError(f"ngspice exited with {done.returncode} ({tail})", deck_path, log_path)
    return Run(deck_path, log_path, log, seconds)

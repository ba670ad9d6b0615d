"""ngspice batch runs"""

import re
import subprocess
from pathlib import Path

# lines of a log that void a run
FAILED = re.compile(r"(?im)^\s*(error\b.*|.*\bfailed!.*|.*timestep too small.*"
                    r"|.*simulation\(s\) aborted.*|.*no convergence.*)$")


class NgspiceError(RuntimeError):
    """ngspice failed, printed an error or ran too long."""


def run(deck, folder, minutes):
    """Run a deck in folder, keep its log there as STEM.log, and return the finished process."""
    log_path = Path(folder) / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran longer than {minutes:g} minutes on {deck}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)

    # check the log
    failure = FAILED.search(log)
    if done.returncode != 0 or failure:
        cause = failure.group(1).strip() if failure else f"exit {done.returncode}"
        raise NgspiceError(f"ngspice: {cause}; see {log_path}")
    return done

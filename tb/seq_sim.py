"""Sequencer testbench and reset test in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pelad_seq.sv"
BENCHES = ("pelad_seq_tb", "pelad_seq_reset_tb")
TIMEOUT_S = 120


class SimError(Exception):
    pass


def summary(log, bench):
    """Checks and failures from a bench's log, which must end its run with one summary line."""
    lines = [line for line in log.splitlines() if line.startswith("SEQ_TB_SUMMARY")]
    if len(lines) != 1:
        raise SimError(f"{bench}: {len(lines)} summary lines, not one")
    found = re.fullmatch(r"SEQ_TB_SUMMARY (\w+) checks (\d+) failures (\d+)", lines[0].strip())
    if not found:
        raise SimError(f"{bench}: summary line not understood: {lines[0]!r}")
    name, checks, failures = found.group(1), int(found.group(2)), int(found.group(3))
    if name != bench:
        raise SimError(f"{bench}: the summary names {name}")
    if checks == 0:
        raise SimError(f"{bench}: no check ran")
    listed = sum(1 for line in log.splitlines() if line.startswith("FAIL"))
    if listed != failures:
        raise SimError(f"{bench}: the summary counts {failures} failures and the log lists {listed}")
    return checks, failures


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SimError(f"{name} is not on PATH")
    return path


def run_bench(bench, work, rtl):
    image = work / f"{bench}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(ROOT / "tb" / f"{bench}.sv"), str(rtl)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.stdout or compiled.stderr:
        print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0 or not image.is_file():
        raise SimError(f"{bench}: iverilog failed (exit {compiled.returncode})")

    try:
        done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=work, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimError(f"{bench}: vvp ran longer than {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (work / f"{bench}.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("FAIL", "step:")):
            print(f"{bench}: {line}")
    if done.returncode != 0:
        raise SimError(f"{bench}: vvp exited {done.returncode} (log: {work / bench}.log)")
    return summary(log, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the images and logs (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        print("seq_sim: no work folder: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for bench in BENCHES:
            print(f"seq_sim: {bench}")
            checks, failures = run_bench(bench, work, RTL)
            print(f"seq_sim: {bench} made {checks} checks with {failures} failures")
            total += failures
    except (SimError, subprocess.TimeoutExpired, OSError) as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

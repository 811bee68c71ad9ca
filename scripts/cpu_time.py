#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# ngspice reports its analysis time from getrusage, so it is CPU time, not wall time.
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CpuTimeError(Exception):
    pass


def analysis_seconds(text):
    """CPU seconds of one ngspice run: its last total, which covers every analysis."""
    values = ANALYSIS_TIME.findall(text)
    if not values:
        raise CpuTimeError("the log holds no 'Total analysis time' line")
    try:
        seconds = [float(value) for value in values]
    except ValueError as error:
        raise CpuTimeError(f"garbled analysis time in the log ({error})") from error
    if any(value < 0 for value in seconds):
        raise CpuTimeError("negative analysis time in the log")
    return seconds[-1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cpu_time: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        seconds = analysis_seconds(log.read_text())
    except (OSError, CpuTimeError) as error:
        print(f"cpu_time: {log}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

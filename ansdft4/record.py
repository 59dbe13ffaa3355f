"""Read the columns that an ngspice deck wrote with wrdata (wr_singlescale, wr_vecnames)."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path, wanted):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in wanted}


def run_post(main, name):
    """Run a post script's main; a record that cannot give its figures prints why and exits non-zero."""
    try:
        return main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def run_command(main, name):
    """Run a command bench's main as run_post does, then print the processor time of the simulations it started."""
    code = run_post(main, name)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return code

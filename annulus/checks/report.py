"""Shared parts of the own checks"""

import json
from pathlib import Path


class CannotRun(RuntimeError):
    """The check could not run, which never counts as a pass."""


def box_values(box, dbu):
    box = box.to_dtype(dbu)
    return [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]


def box_text(values):
    left, bottom, right, top = values
    return f"({left:g}, {bottom:g}; {right:g}, {top:g})"


def write(report, path):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report, indent=2) + "\n")
    except OSError as error:
        raise CannotRun(f"report {path} could not be written: {error}") from error

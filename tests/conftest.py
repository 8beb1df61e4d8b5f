"""Listed misses"""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses():
    """Test ids listed as miss:TESTID rows, with their reasons."""
    misses = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("miss:tests/"):
            misses[words[0].removeprefix("miss:")] = words[1].strip() if len(words) > 1 else ""
    return misses


def pytest_collection_modifyitems(config, items):
    # A listed miss must still fail: strict xfail turns a pass into a failure, so the row is dropped once it is met
    misses = listed_misses()
    for item in items:
        # A row cannot hold a space, so spaces in a test id are written as underscores
        key = item.nodeid.replace(" ", "_")
        if key in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[key]}"))

"""Listed misses: test cases that fail today and stay in, read from tests/misses.txt."""

from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.txt")


def listed_misses():
    found = {}
    for number, line in enumerate(MISSES.read_text(encoding="utf-8").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        node, separator, reason = line.partition("  ")
        if not separator or not reason.strip():
            raise pytest.UsageError(f"{MISSES}:{number}: want 'test id  reason'")
        found[node.strip()] = reason.strip()
    return found


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    seen = set()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason is not None:
            seen.add(item.nodeid)
            item.add_marker(pytest.mark.xfail(reason=reason, strict=True))
    files = {item.nodeid.split("::")[0] for item in items}
    unknown = {node for node in set(misses) - seen if node.split("::")[0] in files}
    if unknown and not config.getoption("keyword"):
        raise pytest.UsageError(f"{MISSES} names tests that do not exist: {', '.join(sorted(unknown))}")

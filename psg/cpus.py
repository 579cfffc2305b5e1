"""How many cores a run may use: the cores this process may run on (taskset/affinity, not the host's
count), shared evenly among the pytest-xdist workers when it runs inside a test session."""
from __future__ import annotations

import os


def available() -> int:
    """Cores this process may run on (`taskset -c 0,1` gives 2 whatever the host has)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:                    # no affinity call on this platform
        return os.cpu_count() or 1


def share() -> int:
    """This worker's share of the cores: available() divided by the number of test workers (at least 1)."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1") or 1)
    return max(1, available() // max(1, workers))

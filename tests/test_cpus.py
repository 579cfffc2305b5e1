"""A run's share of the cores (psg/cpus.py): the cores this process may run on, not the host's count,
divided among the test workers."""
import os
import subprocess
import sys

import pytest

from psg import cpus


def test_available_follows_the_affinity_not_the_host():
    if not hasattr(os, "sched_getaffinity"):
        pytest.fail("no sched_getaffinity on this platform: the taskset case cannot be shown")
    r = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", "from psg import cpus; print(cpus.available())"],
                       capture_output=True, text=True, timeout=60, env=dict(os.environ, PYTHONPATH=os.getcwd()),
                       cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert r.returncode == 0 and r.stdout.strip() == "1", r.stdout + r.stderr


@pytest.mark.parametrize("cores,workers,share", [(2, "2", 1), (8, "2", 4), (8, "8", 1), (2, "4", 1), (6, "1", 6)])
def test_share_divides_the_cores_among_workers(monkeypatch, cores, workers, share):
    monkeypatch.setattr(cpus, "available", lambda: cores)
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", workers)
    assert cpus.share() == share


def test_share_outside_a_test_session_is_every_available_core(monkeypatch):
    monkeypatch.setattr(cpus, "available", lambda: 3)
    monkeypatch.delenv("PYTEST_XDIST_WORKER_COUNT", raising=False)
    assert cpus.share() == 3

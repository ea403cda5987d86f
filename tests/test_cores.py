"""Workers of a bench that runs its decks side by side follow the cores it was given"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cores  # noqa: E402


def test_workers_capped_by_affinity(monkeypatch):
    monkeypatch.setattr(cores.os, "sched_getaffinity", lambda pid: {0, 1})
    assert cores.given() == 2
    assert cores.workers(4) == 2
    assert cores.workers(1) == 1


def test_workers_as_asked_on_more_cores(monkeypatch):
    monkeypatch.setattr(cores.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert cores.workers(3) == 3


def test_at_least_one_worker(monkeypatch):
    monkeypatch.setattr(cores.os, "sched_getaffinity", lambda pid: {5})
    assert cores.workers(0) == 1

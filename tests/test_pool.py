# ------------------------------------------------------------------------------
# test_pool.py   Worker count of the job pool
# ------------------------------------------------------------------------------

import pytest

from fortick import jobs
from fortick.jobs import Pool


@pytest.fixture
def two_cores(monkeypatch):
    """An affinity of two cores on a machine that counts many more."""
    monkeypatch.setattr(jobs.os, "sched_getaffinity", lambda pid: {3, 5})
    monkeypatch.setattr(jobs.os, "cpu_count", lambda: 64)


def test_usable_cores_follow_the_affinity(two_cores):
    assert jobs.usable_cores() == 2


def test_pool_sizes_from_the_affinity(two_cores):
    assert Pool(progress=False).workers == 2


@pytest.mark.parametrize("workers", [1, 5])
def test_explicit_worker_count_wins(two_cores, workers):
    assert Pool(workers, progress=False).workers == workers


def test_empty_affinity_leaves_one_worker(monkeypatch):
    monkeypatch.setattr(jobs.os, "sched_getaffinity", lambda pid: set())
    assert Pool(progress=False).workers == 1

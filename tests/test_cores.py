import pytest

from nowmask.cores import MOST, jobs, quota


def test_quota_of_cgroup_v2():
    assert quota("200000 100000\n") == 2
    assert quota("150000 100000") == 1
    assert quota("max 100000\n") is None


def test_quota_of_cgroup_v1():
    assert quota(cfs=("300000\n", "100000\n")) == 3
    assert quota(cfs=("-1\n", "100000\n")) is None
    assert quota() is None


def test_garbled_quota_fails():
    with pytest.raises(ValueError):
        quota("200000\n")
    with pytest.raises(ValueError):
        quota("lots 100000")
    with pytest.raises(ValueError):
        quota(cfs=("100000", "0"))


def test_jobs_take_the_smaller_of_cores_and_quota():
    assert jobs(8, None) == MOST == 4
    assert jobs(8, 2) == 2 and jobs(2, 8) == 2
    assert jobs(1, None) == 1 and jobs(3, None) == 3

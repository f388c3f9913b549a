"""Benches that signoff runs at once: the machine's usable cores, at most four."""

import os
import sys
from pathlib import Path

MOST = 4  # four runs side by side took 1.1 times a lone run's CPU time on eight cores, eight took 1.6
CGROUP_V2 = Path("/sys/fs/cgroup/cpu.max")
CGROUP_V1 = (Path("/sys/fs/cgroup/cpu/cpu.cfs_quota_us"), Path("/sys/fs/cgroup/cpu/cpu.cfs_period_us"))


def quota(cpu_max=None, cfs=None):
    """Whole cores that a control group's CPU quota allows, or None without a quota. cpu_max is the text of
    cgroup v2's cpu.max, cfs the texts of cgroup v1's quota and period."""
    if cpu_max is not None:
        words = cpu_max.split()
        if len(words) != 2:
            raise ValueError(f"cpu.max reads '{cpu_max.strip()}'")
        if words[0] == "max":
            return None
        limit, period = int(words[0]), int(words[1])
    elif cfs is not None:
        limit, period = (int(text.strip()) for text in cfs)
        if limit < 0:
            return None
    else:
        return None
    if limit <= 0 or period <= 0:
        raise ValueError(f"CPU quota {limit} in {period}")
    return max(1, limit // period)


def jobs(available, allowed):
    return max(1, min(MOST, available, allowed or available))


def main():
    cpu_max = CGROUP_V2.read_text() if CGROUP_V2.exists() else None
    cfs = tuple(path.read_text() for path in CGROUP_V1) if all(path.exists() for path in CGROUP_V1) else None
    print(jobs(len(os.sched_getaffinity(0)), quota(cpu_max, cfs)))


if __name__ == "__main__":
    sys.exit(main())

"""CPU time of a bench, for its cpu_minutes figure."""

import resource


def seconds():
    """User and system time of this process and of every child process that it has waited for."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def minutes_line():
    return f"cpu_minutes = {seconds() / 60:.1f}"

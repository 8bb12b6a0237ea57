#!/usr/bin/env python3
"""Prints the CPU seconds of the ngspice run above this process, for a block deck's `shell` line."""

import os
import sys


def stat_fields(text):
    """Command name and the fields after it of a /proc/PID/stat line."""
    # the name may hold spaces and parentheses, so the fields start after its last closing parenthesis
    opened, closed = text.find("("), text.rfind(")")
    if opened < 0 or closed < opened:
        raise ValueError(f"unreadable stat line {text[:60]!r}")
    rest = text[closed + 1:].split()
    if len(rest) < 13:
        raise ValueError(f"stat line with {len(rest)} fields after the name")
    return text[opened + 1:closed], rest


def ngspice_cpu_seconds(pid, proc="/proc", tick=None):
    """User plus system seconds of the nearest ngspice process at or above pid."""
    tick = tick or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"{proc}/{pid}/stat") as stat:
            name, rest = stat_fields(stat.read())
        if name == "ngspice":
            return (int(rest[11]) + int(rest[12])) / tick  # utime and stime
        pid = int(rest[1])  # parent
    raise ValueError("no ngspice process above this one")


def main():
    try:
        seconds = ngspice_cpu_seconds(os.getppid())
    except (OSError, ValueError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

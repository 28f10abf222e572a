"""CPU time of every process of a sign-off run, sampled from /proc, summed by bench and run."""

import os
import re
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
RUN_PATH = re.compile(r"/spec/([^/]+)/([^/]+)/")
FAULT_PATH = re.compile(r"/faults?/([^/]+)/")


class CpuError(Exception):
    pass


def parse_stat(text):
    """Name, start time and user plus system ticks of a process from its /proc stat line."""
    opened, close = text.find("("), text.rfind(")")
    if opened < 0 or close < opened:
        raise CpuError("stat line without a command name: %r" % text[:80])
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise CpuError("stat line with %d fields after the name" % len(fields))
    try:
        return text[opened + 1:close], int(fields[19]), int(fields[11]) + int(fields[12])
    except ValueError:
        raise CpuError("unreadable stat line: %r" % text[:80])


def owner(command):
    """The bench and run that a command line belongs to, or the tool's name."""
    fault = FAULT_PATH.search(command)
    run = RUN_PATH.search(command)
    if run:
        bench = ("fault %s: " % fault.group(1) if fault else "") + run.group(1)
        return bench, run.group(2)
    if command.startswith("["):
        return command, ""
    words = command.split()
    return (os.path.basename(words[0]) if words else "unknown"), ""


def sample(processes, root="/proc", since=0):
    """Adds the newest ticks of every live process that started at or after since (clock ticks after
    boot) to processes, keyed by pid and start time."""
    for name in os.listdir(root):
        if not name.isdigit():
            continue
        try:
            with open(os.path.join(root, name, "stat")) as handle:
                comm, start, ticks = parse_stat(handle.read())
            with open(os.path.join(root, name, "cmdline"), "rb") as handle:
                command = " ".join(handle.read().replace(b"\0", b" ").decode(errors="replace").split())
        except (OSError, CpuError):
            continue
        if start < since:
            continue
        # kernel threads and exited processes have no command line, only their name
        key = (int(name), start)
        known = processes.get(key)
        if known is None:
            processes[key] = (command or "[%s]" % comm, ticks)
        elif ticks > known[1]:
            # an exiting process has lost its command line; keep the one seen before
            processes[key] = (command or known[0], ticks)


def watch(path, interval=1.0):
    """Samples the processes that start after it until SIGTERM or SIGINT, then writes one line a process:
    seconds and command line."""
    own = os.getpid()
    with open("/proc/self/stat") as handle:
        since = parse_stat(handle.read())[1]
    processes = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopped.append(True))
    while not stopped:
        sample(processes, since=since)
        time.sleep(interval)
    sample(processes, since=since)
    with open(path, "w") as handle:
        for (pid, _), (command, ticks) in sorted(processes.items()):
            if pid != own and ticks:
                handle.write("%.2f\t%s\n" % (ticks / TICKS, command))


def read_samples(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        seconds, _, command = line.partition("\t")
        try:
            value = float(seconds)
        except ValueError:
            raise CpuError("line %d: unreadable seconds %r" % (number, seconds))
        if not command or value < 0:
            raise CpuError("line %d: no command or negative time" % number)
        rows.append((value, command))
    if not rows:
        raise CpuError("no processes sampled")
    return rows


def totals(rows):
    """CPU seconds and runs per bench; tools outside a run are summed by name."""
    benches = {}
    for seconds, command in rows:
        bench, run = owner(command)
        entry = benches.setdefault(bench, [0.0, set()])
        entry[0] += seconds
        if run:
            entry[1].add(run)
    return {bench: (seconds, len(runs)) for bench, (seconds, runs) in benches.items()}


def report(path):
    with open(path) as handle:
        rows = read_samples(handle.read())
    lines = ["%-40s %6s %10s" % ("bench", "runs", "cpu min")]
    summed = totals(rows)
    for bench, (seconds, runs) in sorted(summed.items(), key=lambda item: -item[1][0]):
        lines.append("%-40s %6s %10.1f" % (bench, runs or "", seconds / 60))
    lines.append("%-40s %6s %10.1f" % ("all sampled processes", "", sum(value for value, _ in rows) / 60))
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] not in ("watch", "report"):
        print("usage: python3 -m lonmdac.cputime {watch,report} FILE", file=sys.stderr)
        return 2
    if argv[1] == "watch":
        watch(argv[2])
        return 0
    try:
        print("\n".join(report(argv[2])))
    except (OSError, CpuError) as error:
        print("cputime: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

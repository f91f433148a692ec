"""CPU time of each bench's ngspice runs, summed over its points, from a whole `signoff run`.

`run` puts a timed ngspice first on PATH and runs the configurations; `table` reads the log and
writes the reStructuredText table of doc/bench_time.rst.
"""

import collections
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "benchtime")
LOG = os.path.join(FOLDER, "ngspice.log")
SUMMARY = os.path.join(FOLDER, "runs.log")
COMMIT = os.path.join(FOLDER, "commit")

WRAPPER = """#!/bin/sh
exec /usr/bin/time -a -o "{log}" -f "%U %S $PWD" "{ngspice}" "$@"
"""


class TimeError(RuntimeError):
    """A log line that reads as no run, or a configuration that failed."""


def write_wrapper():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TimeError("ngspice is not installed")
    if not os.access("/usr/bin/time", os.X_OK):
        raise TimeError("/usr/bin/time is not installed")
    folder = os.path.join(FOLDER, "bin")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as f:
        f.write(WRAPPER.format(log=LOG, ngspice=ngspice))
    os.chmod(path, 0o755)
    return folder


def run(configs):
    os.makedirs(FOLDER, exist_ok=True)
    for path in (LOG, SUMMARY, COMMIT):
        if os.path.exists(path):
            os.remove(path)
    env = dict(os.environ, PATH=write_wrapper() + os.pathsep + os.environ["PATH"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    with open(COMMIT, "w") as f:
        f.write(commit + "\n")
    failed = []
    for config in configs:
        start_wall, start = time.time(), os.times()
        code = subprocess.run(["signoff", "run", config], cwd=ROOT, env=env).returncode
        end = os.times()
        cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
        with open(SUMMARY, "a") as f:
            f.write(f"{config} {cpu:.1f} {time.time() - start_wall:.1f} {code}\n")
        if code:
            failed.append(config)
    if failed:
        raise TimeError("signoff run failed on " + ", ".join(failed))


def parse_line(line):
    """(user + sys seconds, run folder) of one log line, or None for time's exit-status note."""
    if line.startswith("Command exited with non-zero status") or line.startswith("Command terminated"):
        return None
    fields = line.split(" ", 2)
    if len(fields) != 3:
        raise TimeError(f"unreadable line: {line!r}")
    try:
        seconds = float(fields[0]) + float(fields[1])
    except ValueError:
        raise TimeError(f"unreadable line: {line!r}") from None
    return seconds, fields[2].strip()


def classify(folder):
    """(configuration, part, bench) of a run folder under build/signoff/CONFIG/."""
    parts = folder.split(os.sep)
    if "signoff" not in parts:
        raise TimeError(f"run folder outside build/signoff: {folder}")
    rest = parts[len(parts) - parts[::-1].index("signoff"):]
    if len(rest) < 2:
        raise TimeError(f"run folder without a bench: {folder}")
    config = rest[0]
    if rest[1] == "spec" and len(rest) >= 3:
        return config, "rows", rest[2]
    if rest[1] == "faults" and len(rest) >= 3:
        return config, "faults", rest[2]
    return config, rest[1], rest[2] if len(rest) >= 3 else rest[1]


def read(log):
    totals = collections.defaultdict(lambda: [0.0, 0])
    with open(log) as f:
        for line in f:
            if not line.strip():
                continue
            parsed = parse_line(line)
            if parsed is None:
                continue
            seconds, folder = parsed
            key = classify(folder)
            totals[key][0] += seconds
            totals[key][1] += 1
    if not totals:
        raise TimeError(f"no ngspice run in {log}")
    return totals


def read_summary(path):
    rows = []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if len(fields) != 4:
                raise TimeError(f"unreadable line in {path}: {line!r}")
            rows.append((fields[0], float(fields[1]), float(fields[2]), int(fields[3])))
    return rows


def table(totals, summary, commit="", cores=0):
    lines = ["CPU time of the benches",
             "=======================",
             "",
             "Written by ``make benchtime`` (gloam/benchtime.py), not by hand: every configuration that CI",
             f"runs, on commit {commit or 'unknown'} with {cores or 'an unknown number of'} cores. The CPU time is",
             "user + sys of each ngspice run, summed over the bench's points, corners, samples and",
             "planted faults; the second table gives all of each configuration's CPU time, the command",
             "benches' Python, Magic, netgen and KLayout included.",
             ""]
    rule = "======================  ========  ==========================  ======  ========"
    lines += [rule, "Configuration           Part      Bench                       Runs    CPU (s)", rule]
    for (config, part, bench), (seconds, count) in sorted(totals.items(), key=lambda kv: -kv[1][0]):
        lines.append(f"{config:<22}  {part:<8}  {bench:<26}  {count:>6}  {seconds:>8.0f}")
    lines += [rule, ""]
    rule = "==========================  ==================  ========  ========"
    lines += [rule, "Configuration               All CPU (min)       Wall (s)  Exit", rule]
    for config, cpu, wall, code in summary:
        lines.append(f"{config:<26}  {cpu / 60:>18.1f}  {wall:>8.0f}  {code:>8}")
    lines.append(rule)
    lines.append("")
    lines.append(f"All configurations: {sum(cpu for _, cpu, _, _ in summary) / 60:.1f} CPU minutes.")
    ngspice = sum(seconds for seconds, _ in totals.values())
    lines.append("")
    lines.append(f"ngspice alone: {ngspice / 60:.1f} CPU minutes in {sum(c for _, c in totals.values())} runs.")
    return "\n".join(lines) + "\n"


def main(argv):
    if argv and argv[0] == "run" and len(argv) > 1:
        try:
            run(argv[1:])
        except TimeError as exc:
            print(f"benchtime: {exc}", file=sys.stderr)
            return 1
        return 0
    if argv and argv[0] == "table" and len(argv) == 1:
        try:
            with open(COMMIT) as f:
                commit = f.read().strip()
            print(table(read(LOG), read_summary(SUMMARY), commit, os.cpu_count()), end="")
        except (OSError, TimeError) as exc:
            print(f"benchtime: {exc}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m gloam.benchtime run CONFIG... | table", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

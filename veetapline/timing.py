import argparse
import re
from pathlib import Path

TOOK = re.compile(r"(?m)^\[\S+ +\d+ s\] (\w+) took (\d+) s wall, (\d+) s of CPU$")


def bench_time(log):
    """(bench, wall seconds, CPU seconds) from the last line that a command bench prints about its own time."""
    found = TOOK.findall(log)
    if not found:
        raise ValueError("the log holds no line on the bench's time")
    name, wall, cpu = found[-1]
    return name, int(wall), int(cpu)


def run_times(spec):
    """{(bench, corner or sample): (wall, CPU)} of every command bench in the spec folder of a sign-off run."""
    found = {}
    for log in sorted(Path(spec).glob("*/*/command.log")):
        name, wall, cpu = bench_time(log.read_text())
        if name != log.parent.parent.name:
            raise ValueError(f"{log} reports the time of {name}")
        found[name, log.parent.name] = (wall, cpu)
    if not found:
        raise ValueError(f"{spec} holds no command bench")
    return found


def table(times):
    """Markdown rows of bench, corner, wall and CPU seconds, with the CPU total of each bench."""
    lines = ["| Bench | Corner or sample | Wall (s) | CPU (s) |", "|---|---|---|---|"]
    totals = {}
    for (name, corner), (wall, cpu) in sorted(times.items()):
        lines.append(f"| {name} | {corner} | {wall} | {cpu} |")
        totals[name] = totals.get(name, 0) + cpu
    lines += ["", "| Bench | CPU in all (s) |", "|---|---|"]
    lines += [f"| {name} | {cpu} |" for name, cpu in sorted(totals.items(), key=lambda item: -item[1])]
    lines.append(f"| every bench | {sum(totals.values())} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the wall and CPU time of every command bench of a sign-off run, "
                                                 "as each bench reports it at the end of its log.")
    parser.add_argument("spec", nargs="?", default="build/signoff/veetapline/spec")
    print(table(run_times(parser.parse_args().spec)))


if __name__ == "__main__":
    main()

"""CPU and wall time of every run in a sign-off run folder, read from the runs' own logs.

Each ngspice deck ends with `rusage`, whose 'Total elapsed time' is the single-thread process's own count since its
start (the last one in a log is taken), and each command bench or post script prints a 'cpu NAME: X s' line for
every ngspice run that it made (the model's block runs among them). The wall time of a run is the time from its
command file to the newest file in its folder. A run whose logs print no CPU time (the logic bench and the flow)
is listed with its wall time alone, and a run folder with no log at all makes the script exit non-zero.

    python3 doc/cpu.py build/signoff/trevik
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND_CPU = re.compile(r"^cpu (?!python)[^:]+: ([0-9.]+) s", re.MULTILINE)


def run_times(folder):
    """(CPU seconds or None, wall seconds) of one run folder, or None where it has no log."""
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).exists()]
    commands = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).exists()]
    if not logs or not commands:
        return None
    seconds, printed = 0.0, False
    for log in logs:
        text = log.read_text(errors="replace")
        elapsed = ELAPSED.findall(text)
        spent = COMMAND_CPU.findall(text)
        printed = printed or bool(elapsed or spent)
        seconds += float(elapsed[-1]) if elapsed else 0.0
        seconds += sum(float(value) for value in spent)
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.iterdir())
    return (seconds if printed else None), end - start


def main(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        sys.exit(f"cpu: {spec} is not a run folder's spec folder")
    table, unread = defaultdict(list), []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        times = run_times(folder)
        if times is None:
            unread.append(folder.relative_to(spec))
        else:
            table[folder.parent.name].append((folder.name, *times))
    print("| Bench | Runs | CPU minutes of each run | Wall minutes, longest run |")
    print("|---|---|---|---|")
    total, counted = 0.0, 0
    for bench, runs in sorted(table.items(), key=lambda item: -max(run[2] for run in item[1])):
        printed = [(name, seconds) for name, seconds, _ in runs if seconds is not None]
        if len(printed) > 4:
            spent = sorted(seconds for _, seconds in printed)
            cpu = f"{spent[0] / 60:.1f} to {spent[-1] / 60:.1f} each"
        else:
            cpu = ", ".join(f"{name} {seconds / 60:.1f}" for name, seconds in printed)
        print(f"| {bench} | {len(runs)} | {cpu or 'not printed by the run'} | {max(run[2] for run in runs) / 60:.1f} |")
        total += sum(seconds for _, seconds in printed)
        counted += len(printed)
    print(f"\ntotal: {total / 60:.1f} CPU-minutes printed by {counted} runs")
    for folder in unread:
        print(f"unread: {folder} has no log")
    return 1 if unread else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))

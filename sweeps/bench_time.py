import argparse
import pathlib
import sys


class TimeError(Exception):
    pass


# RUN TIMES
# signoff gives each run a folder of its own under spec/BENCH/, writes the deck or command
# there first and the log last. Every run is one thread, so the span of the folder's file
# times is the run's CPU time as long as no more runs share the machine than it has cores.

def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimeError(f"{folder} holds {len(times)} files, too few to time the run")
    return max(times) - min(times)


def bench_times(output):
    """Runs and summed minutes of each bench in a signoff output folder."""
    spec = output / "spec"
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TimeError(f"{bench} holds no run")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60)
    if not table:
        raise TimeError(f"{spec} holds no bench")
    return table


def markdown(tables):
    """One table over every output folder, costliest bench first."""
    rows = [(name, output, runs, minutes) for output, table in tables.items() for name, (runs, minutes) in table.items()]
    total = sum(row[3] for row in rows)
    lines = ["| Bench | Configuration | Runs | Minutes | Share |", "|---|---|---|---|---|"]
    for name, output, runs, minutes in sorted(rows, key=lambda row: -row[3]):
        lines.append(f"| `{name}` | {output} | {runs:,} | {minutes:.1f} | {minutes / total * 100:.0f}% |")
    lines.append(f"| total | | {sum(row[2] for row in rows):,} | {total:.1f} | 100% |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run time of each bench of a signoff run, summed over its runs.")
    parser.add_argument("outputs", nargs="+", type=pathlib.Path, help="signoff output folders, such as build/signoff/darsa")
    options = parser.parse_args(arguments)
    try:
        tables = {output.name: bench_times(output) for output in options.outputs}
    except (TimeError, OSError) as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    print(markdown(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())

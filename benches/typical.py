# ------------------------------------------------------------------------------
# typical.py    table of the figures of the typical run
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
RUN_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S+(, \w+=\S+)*$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+):")


class RunError(Exception):
    pass


def log_figures(folder, names):
    """Figures of `names` printed as "name = number" in a run's ngspice and post logs."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            if name == "run.log":
                raise RunError(f"{path}: missing")
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}: {match.group(1)} reads '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    return figures


def read_bench(folder, bench):
    """Runs and row verdicts of one `signoff sim` of one bench."""
    status_path = folder / f"{bench}.status"
    output_path = folder / f"{bench}.log"
    if not status_path.is_file() or not output_path.is_file():
        raise RunError(f"{bench}: signoff sim did not run")
    status = status_path.read_text().strip()

    # signoff exits 1 on a missed row as well, so the runs and rows decide
    if status not in ("0", "1"):
        raise RunError(f"{bench}: signoff sim exited {status}, see {output_path}")
    runs, verdicts = {}, {}
    for line in output_path.read_text(errors="replace").splitlines():
        row = ROW_LINE.match(line)
        if row:
            verdicts[row.group(1)] = row.group(2)
            if row.group(2).startswith("not measured"):
                raise RunError(f"{bench}: row {row.group(1)} not measured, see {output_path}")
            continue
        run = RUN_LINE.match(line)
        if run and run.group(1) == bench:
            if not FIGURE_LIST.match(run.group(3)):
                raise RunError(f"{bench} {run.group(2)}: {run.group(3)}")
            runs[run.group(2)] = [item.split("=")[0] for item in run.group(3).split(", ")]
    if not runs:
        raise RunError(f"{bench}: no run reported, see {output_path}")

    # every figure that signoff took from a run must be in that run's logs
    table = []
    for where, names in runs.items():
        run_folder = folder / bench / "spec" / bench / re.sub(r"[ =]", "_", where)
        figures = log_figures(run_folder, names)
        missing = [name for name in names if name not in figures]
        if missing:
            raise RunError(f"{bench} {where}: {', '.join(missing)} not found in {run_folder}")
        table += [(where, name, figures[name]) for name in names]
    return table, verdicts


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/typical.py")
    parser.add_argument("folder", help="folder of the typical run")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/mystic_rail.toml")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)

    # rows of the configuration, by bench and figure
    config = tomllib.loads(Path(options.config).read_text())
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += tomllib.loads(Path(config["include"]).read_text()).get("spec", [])
    configured = {bench["name"] for bench in config.get("bench", [])}
    row_names = {}
    for row in rows:
        row_names.setdefault(row["figure"], []).append(row["name"])

    # one line for each figure of each run
    failures = []
    lines = []
    judged = set()
    for bench in options.benches:
        try:
            table, verdicts = read_bench(folder, bench)
        except RunError as error:
            failures.append(str(error))
            continue
        judged.update(verdicts)
        for where, name, value in table:
            names = [row for row in row_names.get(f"{bench}.{name}", []) if row in verdicts]
            verdict = "; ".join(f"{row} {verdicts[row]}" for row in names)
            lines.append((bench, where, name, f"{value:.6g}", verdict))

    header = ("bench", "where", "figure", "value", "row and verdict")
    widths = [max(len(line[k]) for line in [header, *lines]) for k in range(4)]
    for line in [header, *lines]:
        print("  ".join(text.ljust(width) for text, width in zip(line[:4], widths)) + "  " + line[4])

    # rows that the typical run leaves out
    skipped = [row for row in rows if row["name"] not in judged]
    if skipped:
        print("\nnot run here:")
        for row in skipped:
            bench = row["figure"].split(".")[0]
            if "samples" in row:
                reason = "mismatch samples, left out by --samples 0"
            elif bench not in configured:
                reason = "no such bench in the configuration yet"
            elif bench not in options.benches:
                reason = "bench not in the typical run"
            else:
                reason = "no verdict from signoff"
                failures.append(f"row {row['name']} got no verdict")
            print(f"  {row['name']:<26} {row['figure']:<36} {reason}")

    for failure in failures:
        print(f"typical: {failure}", file=sys.stderr)
    if failures:
        print(f"typical: {len(failures)} failures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

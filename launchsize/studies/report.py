# ----------------------------------------------------------------------
# report.py    provenance, report sections and runs of the studies
# ----------------------------------------------------------------------
import datetime
import math
import re
import shlex
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
RESULT = re.compile(r"^RESULT\s+(\w+)\s+=\s+(\S+)\s*$")


def provenance(module, argv, error):
    """Command, date and commit of a run of a study module."""
    command = shlex.join(["python3", "-m", module, *argv])
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=30, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain",
                                  "--untracked-files=no"], capture_output=True, text=True,
                                 timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError) as failure:
        raise error(f"git cannot name the commit: {failure}") from failure
    state = f"commit {commit}" + (" with uncommitted changes in the work tree" if changed else "")
    return command, datetime.date.today().isoformat(), state


def replace_section(block, path, begin, end, error, title=None):
    """Write block over the generated section between begin and end. A report
    that does not exist is made with title, or refused without one."""
    path = Path(path)
    if title is not None and not path.exists():
        path.write_text(f"{title}\n{'=' * len(title)}\n\n{block}\n")
        return path
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the report: {failure.strerror}") from failure
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise error(f"{path}: no single generated section to replace")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + block + tail)
    return path


def simple_table(header, rows):
    """An RST simple table."""
    cells = [header] + rows
    widths = [max(len(str(row[index])) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def result_lines(log, where, error):
    """Figures printed as 'RESULT name = value'. A garbled or repeated one,
    or one that is not finite, fails."""
    figures = {}
    for line in log.splitlines():
        if not line.lstrip().startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise error(f"{where}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise error(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{where}: {name} = {text}")
        if name in figures:
            raise error(f"{where}: {name} printed twice")
        figures[name] = value
    return figures


def run_parallel(function, work, jobs):
    """function over every item of work, at most jobs at once, results in
    order. The first failure cancels the items not yet started and is raised."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, item) for item in work]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            for future in pending:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]

# ---------------------------------------------------------------------------
# spice.py -- ngspice runs in run folders, one per worker
# ---------------------------------------------------------------------------
"""Run ngspice decks and collect the figures that they echo.

A deck reports each figure on a line of its own that starts with '@', as
'@ NAME VALUE...' from an `echo` in its .control block.  Any error line,
failed measure, missing figure or non-zero exit raises SpiceError, whose
message names the cell, the corner and the deck.
"""

from __future__ import annotations

import os
import queue
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"measure\b.*\bfailed", re.IGNORECASE),
    re.compile(r"\bfailed\b.*\bmeas", re.IGNORECASE),
    re.compile(r"^\s*meas\b.*\bfailed!\s*$", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    """An ngspice run that gave no usable figures."""


@dataclass
class Job:
    """One ngspice deck: its text and where its failures point."""

    name: str
    deck: str
    cell: str
    corner: str
    expect: tuple[str, ...] = ()
    data: dict = field(default_factory=dict)


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def ngspice_env() -> dict:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def parse_figures(text: str) -> dict[str, list[float]]:
    """Collect '@ NAME v1 v2 ...' lines; a name echoed twice keeps both."""
    figures: dict[str, list[float]] = {}
    for line in text.splitlines():
        if not line.startswith("@ "):
            continue
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"figure line without a value: {line!r}")
        try:
            values = [float(v) for v in parts[2:]]
        except ValueError as error:
            raise ValueError(f"unparsed figure line: {line!r}") from error
        figures.setdefault(parts[1], []).extend(values)
    return figures


def find_errors(text: str) -> list[str]:
    hits = []
    for line in text.splitlines():
        if line.startswith("@ "):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            hits.append(line.strip())
    return hits


def run(job: Job, folder: Path) -> dict[str, list[float]]:
    """Run one deck in `folder` and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{job.name}.sp"
    log = folder / f"{job.name}.log"
    deck.write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    where = f"cell {job.cell}, corner {job.corner}, deck {deck}"

    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, env=ngspice_env(), capture_output=True, text=True,
    )
    text = result.stdout + result.stderr
    log.write_text(text)

    errors = find_errors(text)
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed for {where}: {detail} (log {log})")
    try:
        figures = parse_figures(text)
    except ValueError as error:
        raise SpiceError(f"{error} for {where} (log {log})") from error

    missing = [name for name in job.expect if name not in figures]
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)} for {where} (log {log})")
    return figures


def run_pool(jobs: list[Job], root: Path, workers: int | None = None) -> dict[str, dict]:
    """Run jobs on `workers` threads, each with a run folder of its own."""
    workers = max(1, workers or os.cpu_count() or 1)
    folders: queue.Queue[Path] = queue.Queue()
    for index in range(workers):
        folders.put(root / f"worker{index}")

    def one(job: Job):
        folder = folders.get()
        try:
            return job.name, run(job, folder)
        finally:
            folders.put(folder)

    results: dict[str, dict] = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name, figures in pool.map(one, jobs):
            results[name] = figures
    return results


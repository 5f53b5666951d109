import threading
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .sweep import Progress


class Counter:
    """A job's own run count, passed on to the progress that every worker shares."""

    def __init__(self, shared: Progress | None):
        self.shared = shared
        self.runs = 0
        self.lock = threading.Lock()

    def add(self, planned: int) -> None:
        if self.shared:
            self.shared.add(planned)

    def tick(self, runs: int = 1) -> None:
        with self.lock:
            self.runs += runs
        if self.shared:
            self.shared.tick(runs)


@dataclass
class Job:
    """One sweep in its own session and folder, for the pool."""

    label: str
    kind: str                                  # table point, leakage state, capacitance, bisection step
    planned: int
    work: Callable[[Counter], object]
    runs: int = 0
    seconds: float = 0.0
    result: object = None


def run_jobs(jobs: list[Job], workers: int, progress: Progress | None = None) -> None:
    """Run every job in a pool; each job keeps its result, runs and seconds."""
    if progress:
        progress.add(sum(job.planned for job in jobs))

    def run(job: Job) -> None:
        counter = Counter(progress)
        start = time.monotonic()
        job.result = job.work(counter)
        job.seconds = time.monotonic() - start
        job.runs = counter.runs

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for future in [pool.submit(run, job) for job in jobs]:
            future.result()

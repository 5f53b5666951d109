import threading
import time
from collections.abc import Callable
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass

from .. import BuildError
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
    """Run every job in a pool; each job keeps its result, runs and seconds.

    The first failure stops the pool: jobs not yet started are cancelled,
    running ones finish, and the error is raised naming its job.
    """
    if progress:
        progress.add(sum(job.planned for job in jobs))

    def run(job: Job) -> None:
        counter = Counter(progress)
        start = time.monotonic()
        job.result = job.work(counter)
        job.seconds = time.monotonic() - start
        job.runs = counter.runs

    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        futures = [pool.submit(run, job) for job in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
    finally:
        # Queued jobs are dropped at the first failure. Running ones are left to end their
        # ngspice sessions, because a thread cannot be stopped from outside.
        pool.shutdown(cancel_futures=True)

    # first failure
    for job, future in zip(jobs, futures):
        if future in done and future.exception():
            error = future.exception()
            if job.label in str(error):
                raise error
            if isinstance(error, BuildError):
                raise type(error)(f"{job.label}: {error}") from error
            error.add_note(f"in job {job.label}")
            raise error

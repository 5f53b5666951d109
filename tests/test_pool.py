import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from emberkeep import BuildError
from emberkeep.characterise import pool
from emberkeep.characterise.search import BracketError
from emberkeep.characterise.sweep import Progress

WORKERS = 2
JOBS = 40

# Only a guard against a hung test. A job still held when it runs out is a failure of its own,
# and it lets the rest of the queue go at once.
HOLD_S = 30.0


class Starts:
    """Labels of the jobs that began, in order, from every worker."""

    def __init__(self):
        self.labels = []
        self.lock = threading.Lock()

    def add(self, label: str) -> None:
        with self.lock:
            self.labels.append(label)


def held_pool(released: threading.Event) -> type[ThreadPoolExecutor]:
    """A pool whose shutdown deals with the queue as asked, then sets released, and only then waits for its workers."""

    class Held(ThreadPoolExecutor):
        def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
            super().shutdown(wait=False, cancel_futures=cancel_futures)
            released.set()
            super().shutdown(wait=wait)

    return Held


# SUCCESS
def test_jobs_count_every_run_in_the_shared_progress():
    progress = Progress(0)
    jobs = [pool.Job("one", "table point", 2, lambda counter: [counter.tick() for _ in range(2)]),
            pool.Job("two", "leakage state", 1, lambda counter: counter.tick())]
    pool.run_jobs(jobs, 2, progress)
    assert (progress.done, progress.planned) == (3, 3)
    assert [job.runs for job in jobs] == [2, 1]


def test_no_jobs_is_no_work():
    progress = Progress(0)
    pool.run_jobs([], WORKERS, progress)
    assert (progress.done, progress.planned) == (0, 0)


# FAILURE
def test_a_failure_cancels_the_jobs_not_yet_started(monkeypatch):
    # Every job but the first is held until run_jobs shuts the pool down, so no worker frees
    # itself before then. Each worker holds one job at most, and the one whose job failed can take
    # one more before the queue is cancelled, so at most WORKERS + 1 jobs ever start.
    released = threading.Event()
    monkeypatch.setattr(pool, "ThreadPoolExecutor", held_pool(released))
    starts, late = Starts(), Starts()

    def fail(counter: pool.Counter) -> None:
        starts.add("job 0")
        raise BuildError("job 0: no crossing")

    def hold(label: str):
        def work(counter: pool.Counter) -> str:
            starts.add(label)
            if not released.wait(HOLD_S):
                late.add(label)
                released.set()
            counter.tick()
            return label
        return work

    jobs = [pool.Job("job 0", "table point", 1, fail)]
    jobs += [pool.Job(f"job {index}", "table point", 1, hold(f"job {index}")) for index in range(1, JOBS)]
    progress = Progress(0)
    with pytest.raises(BuildError, match="^job 0: no crossing$"):
        pool.run_jobs(jobs, WORKERS, progress)

    assert not late.labels
    assert "job 0" in starts.labels
    assert len(starts.labels) <= WORKERS + 1, starts.labels
    assert {job.label for job in jobs if job.result} == set(starts.labels) - {"job 0"}
    assert progress.done == len(starts.labels) - 1


def test_a_later_job_fails_by_name_and_the_running_one_finishes():
    failed = threading.Event()

    def slow(counter: pool.Counter) -> str:
        if not failed.wait(HOLD_S):
            return "held"
        counter.tick()
        return "finished"

    def fail(counter: pool.Counter) -> None:
        failed.set()
        raise BracketError("default bracket holds no crossing")

    jobs = [pool.Job("CLK rise", "table point", 1, slow), pool.Job("D setup", "bisection step", 1, fail)]
    with pytest.raises(BracketError, match="^D setup: default bracket holds no crossing$"):
        pool.run_jobs(jobs, WORKERS)
    assert (jobs[0].result, jobs[0].runs) == ("finished", 1)


def test_an_error_that_names_its_job_is_raised_as_it_is():
    def fail(counter: pool.Counter) -> None:
        raise BuildError("ek_inv_2: no extracted netlist")

    jobs = [pool.Job("ek_inv_2", "leakage state", 1, fail)]
    with pytest.raises(BuildError, match="^ek_inv_2: no extracted netlist$"):
        pool.run_jobs(jobs, WORKERS)


def test_an_error_of_another_type_keeps_its_type_and_gains_the_job_in_a_note():
    def fail(counter: pool.Counter) -> None:
        raise ValueError("could not convert string to float: 'nan?'")

    jobs = [pool.Job("A fall", "capacitance", 1, fail)]
    with pytest.raises(ValueError, match="nan") as raised:
        pool.run_jobs(jobs, WORKERS)
    assert raised.value.__notes__ == ["in job A fall"]

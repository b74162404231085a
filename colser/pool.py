"""A pool of workers, each with its own run folder"""

import multiprocessing
from pathlib import Path


def run_batches(work, items, build, workers, shared=()):
    """Deal ITEMS in turn to at most WORKERS workers, each in its own folder BUILD/workerN.

    Each worker calls WORK((*SHARED, folder, batch)), where batch is a list of (number, item), and WORK
    returns a list of (number, result, error) with error None or a message. The results come back in
    the order of ITEMS, and the messages of the items that failed in that order too.
    """
    if not items:
        return [], []
    batches = [[] for _ in range(max(1, min(workers, len(items))))]
    for number, item in enumerate(items):
        batches[number % len(batches)].append((number, item))
    jobs = [(*shared, Path(build) / f"worker{index}", batch) for index, batch in enumerate(batches)]
    with multiprocessing.Pool(len(jobs)) as pool:
        parts = pool.map(work, jobs)
    results, failed = [None] * len(items), {}
    for part in parts:
        for number, result, error in part:
            if error:
                failed[number] = error
            else:
                results[number] = result
    return results, [failed[number] for number in sorted(failed)]

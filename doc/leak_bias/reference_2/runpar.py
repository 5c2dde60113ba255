#!/usr/bin/env python3
"""Runs deck/corner/seed jobs through sim.sh, one ngspice per core on cores 2 to 4."""
import subprocess
import sys
import threading
import queue
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ["typical", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run(jobs):
    work = queue.Queue()
    for job in jobs:
        work.put(job)

    def worker(core):
        while True:
            try:
                job = work.get_nowait()
            except queue.Empty:
                return
            subprocess.run(["taskset", "-c", str(core), str(HERE / "sim.sh"), *map(str, job)],
                           stdout=subprocess.DEVNULL, check=False)

    threads = [threading.Thread(target=worker, args=(core,)) for core in (2, 3, 4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def log(deck, corner, seed=None):
    name = Path(deck).stem + "_" + corner + (f"_seed{seed}" if seed else "")
    return (HERE / "run" / (name + ".log")).read_text()


if __name__ == "__main__":
    decks = sys.argv[1:]
    run([(deck, corner) for deck in decks for corner in CORNERS])

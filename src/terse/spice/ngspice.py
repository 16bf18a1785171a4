"""One `ngspice -b` process in a worker's own run folder, and a thin pool of workers.

Each worker owns build/runs/w<N>/ with a .spiceinit that sets one thread
(`set num_threads=1`; ngspice ignores OMP_NUM_THREADS) and the kit's
`ngbehavior=hsa` and `ng_nomodcheck`.  A deck that ngspice reports an error for, or
whose raw file is missing or damaged, fails with the deck's path; nothing is
replaced by a default.  There is no wall-clock limit: ngspice's own step control
ends a run that cannot advance ("timestep too small").
"""

from __future__ import annotations

import os
import queue
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from terse import kit
from terse.spice import cache
from terse.spice.deck import Analysis, Circuit
from terse.spice.raw import RawError, read_raw

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DECK_SIZE = 12          # least analyses a deck where the work allows (model loading costs ~4 s)
_ERROR_RE = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
    r"singular matrix|could not find|unknown subckt|no such vector",
    re.I | re.M)


class SimulationError(Exception):
    """ngspice failed on a deck: the message names the deck's path.

    Runner.run sets `job` and `analyses` (the positions in that job's list) to the
    analyses of the failed deck, so that the caller can name what they were for."""

    job: int | None = None
    analyses: tuple[int, ...] = ()


def build_dir() -> Path:
    return Path(os.environ.get("TERSE_BUILD", "build"))


@lru_cache(maxsize=1)
def version() -> str:
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                             check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise SimulationError(f"ngspice is not runnable: {e}") from e
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n")
    raise SimulationError(f"ngspice --version printed no version line: {out!r}")


def workers() -> int:
    n = os.environ.get("TERSE_JOBS")
    if n:
        return max(1, int(n))
    return max(1, len(os.sched_getaffinity(0)))


_PROCESS_DIR: list[Path] = []


def run_folder(worker: int) -> Path:
    """build/runs/p<pid>/w<N>: one folder a worker, apart from other processes' workers."""
    if not _PROCESS_DIR:
        _PROCESS_DIR.append(build_dir() / "runs" / f"p{os.getpid()}")
    d = _PROCESS_DIR[0] / f"w{worker}"
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    return d


# Lines ngspice prints when a transient ends early for want of a time step; the
# analysis is then run again (see Runner), other errors fail the deck.
STEP_RE = re.compile(r"timestep too small|tran simulation\(s\) aborted|"
                     r"incomplete or empty netlist|no simulations run", re.I)
RETRY_STEP = 0.77       # a transient that ngspice ends early is run again with this x max step
RETRIES = 3


def run_deck(text: str, folder: Path, raw_names: list[str], tstops: list[float],
             stem: str = "deck") -> list[dict | None]:
    """Run one deck in folder; return the vectors of each raw file, in order.

    An analysis that ngspice ended early ("timestep too small") comes back as None:
    its raw file stops short of its stop time.  Any other error fails the deck.
    """
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    for n in raw_names:
        (folder / n).unlink(missing_ok=True)
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    short = bool(re.search(r"timestep too small", out, re.I))
    bad = [m.group(0) for m in _ERROR_RE.finditer(out) if not (short and STEP_RE.search(
        out[out.rfind("\n", 0, m.start()) + 1: out.find("\n", m.end())]))]
    if proc.returncode != 0 and not short or bad:
        what = bad[0].strip() if bad else f"exit code {proc.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({what}); log in {log}")
    result: list[dict | None] = []
    for n, tstop in zip(raw_names, tstops, strict=True):
        try:
            vec = read_raw(folder / n)
        except RawError as e:
            raise SimulationError(f"{deck}: {e}") from e
        (folder / n).unlink(missing_ok=True)
        end = float(vec["time"][-1])
        if abs(end - tstop) > 1e-6 * tstop:
            if not short:
                raise SimulationError(f"{deck}: {n} ends at {end:.6g} s, not at {tstop:.6g} s")
            result.append(None)
        else:
            result.append(vec)
    return result


@dataclass
class Job:
    """A batch of analyses on one circuit."""

    circuit: Circuit
    analyses: list[Analysis]
    section: str


class Runner:
    """Runs jobs over N workers, one run folder each, serving hits from the cache."""

    def __init__(self, jobs: int | None = None, progress: bool = True):
        self.n = jobs or workers()
        self._free: queue.Queue[int] = queue.Queue()
        for w in range(self.n):
            self._free.put(w)
        self.progress = progress
        self.stats = {"analyses": 0, "hits": 0, "simulated": 0, "decks": 0}
        self._lock = threading.Lock()

    def _key(self, circuit: Circuit, a: Analysis, section: str) -> str:
        return cache.key(circuit.analysis_key_text(a), version(), str(kit.model_path()),
                         section, kit.model_sha256(section))

    def run(self, jobs: list[Job]) -> list[list[dict[str, np.ndarray]]]:
        """Vectors for every analysis of every job, in order."""
        results: list[list[dict | None]] = []
        todo: list[tuple[int, Circuit, str, list[tuple[int, Analysis, str]]]] = []
        for j, job in enumerate(jobs):
            res: list[dict | None] = []
            miss = []
            for i, a in enumerate(job.analyses):
                k = self._key(job.circuit, a, job.section)
                v = cache.get(k)
                res.append(v)
                if v is None:
                    miss.append((i, a, k))
            results.append(res)
            self.stats["analyses"] += len(job.analyses)
            self.stats["hits"] += len(job.analyses) - len(miss)
            # Split the misses into decks of at least DECK_SIZE analyses (one deck
            # when there are fewer), no more decks than workers, as even as the count
            # allows: each deck loads the models once.
            for chunk in _chunks(miss, DECK_SIZE, self.n):
                todo.append((j, job.circuit, job.section, chunk))
        if not todo:
            return results  # type: ignore[return-value]
        total = sum(len(c) for *_, c in todo)
        done = [0]

        def work(item):
            j, circuit, section, chunk = item
            failed = tuple(i for i, _, _ in chunk)
            w = self._free.get()
            try:
                folder = run_folder(w)
                names = [f"a{n}.raw" for n in range(len(chunk))]
                todo_a = [a for _, a, _ in chunk]
                text = circuit.deck(todo_a, names)
                vecs = run_deck(text, folder, names, [a.tstop for a in todo_a])
                # Analyses that ngspice ended early run again, alone, with a smaller
                # max step (a fixed rule, so a rebuild repeats it exactly).
                for n, v in enumerate(vecs):
                    a = todo_a[n]
                    failed = (chunk[n][0],)
                    tries = 0
                    while v is None:
                        tries += 1
                        if tries > RETRIES:
                            raise SimulationError(
                                f"{folder / 'retry.sp'}: timestep too small at max steps down "
                                f"to {a.tmax * RETRY_STEP ** RETRIES:.3g} s")
                        a = Analysis(a.params, a.tstop, a.tmax * RETRY_STEP, a.probes)
                        [v] = run_deck(circuit.deck([a], ["r0.raw"]), folder, ["r0.raw"],
                                       [a.tstop], stem="retry")
                        with self._lock:
                            self.stats["retried"] = self.stats.get("retried", 0) + 1
                    vecs[n] = v
            except SimulationError as e:
                e.job, e.analyses = j, failed
                raise
            finally:
                self._free.put(w)
            for (i, _, k), v in zip(chunk, vecs, strict=True):
                cache.put(k, v)
                results[j][i] = {n: x.astype(np.float32).astype(np.float64) for n, x in v.items()}
            with self._lock:
                done[0] += len(chunk)
                self.stats["simulated"] += len(chunk)
                self.stats["decks"] += 1
                if self.progress:
                    print(f"[terse] simulated {done[0]}/{total} analyses", file=sys.stderr,
                          flush=True)

        with ThreadPoolExecutor(max_workers=self.n) as ex:
            for f in [ex.submit(work, item) for item in todo]:
                f.result()
        return results  # type: ignore[return-value]


def _chunks(items: list, size: int, most: int | None = None) -> list[list]:
    """items in n even chunks of at least `size` (one chunk when there are fewer), and
    at most `most` chunks."""
    if not items:
        return []
    n = max(1, len(items) // size)
    if most is not None:
        n = max(1, min(n, most))
    q, r = divmod(len(items), n)
    out, k = [], 0
    for c in range(n):
        m = q + (1 if c < r else 0)
        out.append(items[k:k + m])
        k += m
    return out

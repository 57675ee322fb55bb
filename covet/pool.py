import hashlib
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache, partial
from pathlib import Path

from joblib import Memory, Parallel, delayed

from . import kit as kits
from .errors import RunError
from .interrupt import die_with_parent

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

MEASURE = re.compile(r"^\s*([a-z][a-z0-9]*(?:_[a-z0-9]+)*_c\d+)\s*=\s*(\S+)(.*)$")
LOOKS_LIKE_MEASURE = re.compile(r"^\s*[a-z][a-z0-9_]*_c\d+\s*=")
QUALIFIER = re.compile(r"^(\s+(targ|trig|at|from|to)=\s*\S+)*\s*$")
# warnings count too: ngspice 45 drops a malformed element with only a warning
ERROR = re.compile(r"error|warning|fatal|abort|too small|singular|not converge|ignored", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*Error: measure\s+(\S+)\s")
MEASURE_FAILED_ECHO = re.compile(r"^\s*meas\S*\s+\S+\s+(\S+)\s.*failed!\s*$")
LOAD_TIME = re.compile(r"^\s*Netlist loading time\s*=\s*(\S+)")


@dataclass
class Deck:
    text: str
    files: list
    required: list
    may_fail: list = field(default_factory=list)
    label: str = ""


@dataclass
class Result:
    values: dict
    key: str
    cached: bool
    seconds: float = 0.0
    load_seconds: float = 0.0
    cases: int = 0


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise RunError("ngspice is not on PATH")
    return path


@lru_cache(maxsize=None)
def simulator_identity() -> str:
    binary = ngspice()
    version = subprocess.run([binary, "--version"], capture_output=True, text=True).stdout
    return version + "\n" + kits.file_digest(binary)


@lru_cache(maxsize=None)
def _file_digest(path: str, size: int, mtime: float) -> str:
    return kits.file_digest(path)


def file_digest(path) -> str:
    status = os.stat(path)
    return _file_digest(str(path), status.st_size, status.st_mtime_ns)


def deck_key(deck: Deck, identity: str | None = None) -> str:
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    digest.update(SPICEINIT.encode())
    for path in sorted(str(p) for p in deck.files):
        digest.update(path.encode())
        digest.update(file_digest(path).encode())
    digest.update((identity if identity is not None else simulator_identity()).encode())
    return digest.hexdigest()


def parse_log(text: str, required, may_fail, folder) -> tuple[dict, float]:
    values = {}
    failed = set()
    load_seconds = 0.0
    may_fail = set(may_fail)

    for line in text.splitlines():
        load = LOAD_TIME.match(line)
        if load:
            load_seconds = float(load.group(1))
            continue

        missing = MEASURE_FAILED.match(line) or MEASURE_FAILED_ECHO.match(line)
        if missing:
            name = missing.group(1).lower()
            if name not in may_fail:
                raise RunError(f"measurement {name} failed in {folder}: {line.strip()}")
            failed.add(name)
            continue

        if ERROR.search(line):
            raise RunError(f"ngspice error in {folder}: {line.strip()}")

        if not LOOKS_LIKE_MEASURE.match(line):
            continue
        match = MEASURE.match(line)
        if match is None or not QUALIFIER.match(match.group(3)):
            raise RunError(f"unparsed measurement line in {folder}: {line.strip()}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"unparsed measurement line in {folder}: {line.strip()}") from None
        if name in values:
            raise RunError(f"measurement {name} printed twice in {folder}")
        values[name] = value

    absent = [name for name in required if name not in values]
    if absent:
        raise RunError(f"missing measurement {absent[0]} in {folder} ({len(absent)} in all)")
    unexpected = failed & set(values)
    if unexpected:
        raise RunError(f"measurement {sorted(unexpected)[0]} both failed and printed in {folder}")
    return values, load_seconds


def simulate(deck: Deck, folder: Path) -> Result:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    start = time.monotonic()
    process = subprocess.run(
        [ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"}, preexec_fn=partial(die_with_parent, os.getpid()),
    )
    seconds = time.monotonic() - start
    log = process.stdout + "\n" + process.stderr
    (folder / "deck.out").write_text(log)

    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode} in {folder}")
    values, load_seconds = parse_log(log, deck.required, deck.may_fail, folder)
    return Result(values, folder.name, False, seconds, load_seconds)


def _run_one(key: str, deck: Deck, runs: str) -> Result:
    folder = Path(runs) / key
    result = simulate(deck, folder)
    shutil.rmtree(folder, ignore_errors=True)
    return result


class Pool:
    def __init__(self, build: Path, jobs: int, cache: bool = True):
        self.build = Path(build)
        self.jobs = max(1, int(jobs))
        self.cache = cache
        self.runs = self.build / "runs"
        self.memory = Memory(str(self.build / "cache"), verbose=0)
        self.cached_run = self.memory.cache(_run_one, ignore=["deck", "runs"])
        self.decks_run = 0
        self.cache_hits = 0
        self.seconds = 0.0
        self.load_seconds = 0.0
        # simulator and loading time by deck kind, the last word of a deck's label
        self.kinds = {}

    def run(self, decks: list[Deck]) -> list[Result]:
        identity = simulator_identity()
        keys = [deck_key(deck, identity) for deck in decks]

        hits = set()
        if self.cache:
            for index, key in enumerate(keys):
                if self.cached_run.check_call_in_cache(key, decks[index], str(self.runs)):
                    hits.add(index)

        function = self.cached_run if self.cache else _run_one
        try:
            results = Parallel(n_jobs=self.jobs, backend="loky")(
                delayed(function)(key, deck, str(self.runs)) for key, deck in zip(keys, decks)
            )
        except RunError:
            raise
        except Exception as error:
            raise RunError(f"deck pool failed: {error}") from error

        # times are those of the run that made each result, cached or not
        for index, result in enumerate(results):
            result.cached = index in hits
            self.seconds += result.seconds
            self.load_seconds += result.load_seconds
            kind = self.kinds.setdefault(decks[index].label.rsplit(" ", 1)[-1], [0.0, 0.0])
            kind[0] += result.seconds
            kind[1] += result.load_seconds
        self.decks_run += len(decks) - len(hits)
        self.cache_hits += len(hits)
        return results

    @property
    def load_share(self) -> float:
        return self.load_seconds / self.seconds if self.seconds > 0 else float("nan")

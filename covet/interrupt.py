import ctypes
import os
import signal
import time
from multiprocessing import resource_tracker as standard_tracker
from pathlib import Path

from joblib.externals.loky.backend import resource_tracker as loky_tracker

SIGNALS = (signal.SIGINT, signal.SIGTERM)
PR_SET_PDEATHSIG = 1

_libc = ctypes.CDLL(None, use_errno=True)
_caught = []


class Interrupted(BaseException):
    def __init__(self, number: int):
        self.signal = signal.Signals(number)
        super().__init__(self.signal.name)

    @property
    def status(self) -> int:
        return 128 + self.signal.value


# process table

def read_stat(text: str, name: str = "stat") -> tuple[str, int, int]:
    # the command name is in parentheses and may itself hold spaces and parentheses
    head, bracket, tail = text.rpartition(")")
    fields = tail.split()
    if not bracket or "(" not in head or len(fields) < 20:
        raise ValueError(f"garbled process status in {name}: {text[:80]!r}")
    try:
        return fields[0], int(fields[1]), int(fields[19])
    except ValueError:
        raise ValueError(f"garbled process status in {name}: {text[:80]!r}") from None


def status(pid: int, proc: Path = Path("/proc")) -> tuple[str, int, int] | None:
    path = Path(proc) / str(pid) / "stat"
    try:
        text = path.read_text()
    except OSError:
        return None
    return read_stat(text, str(path))


def alive(pid: int, start: int, proc: Path = Path("/proc")) -> bool:
    found = status(pid, proc)
    return found is not None and found[0] not in "ZX" and found[2] == start


def descendants(root: int, proc: Path = Path("/proc"), spare=()) -> dict[int, int]:
    children = {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        found = status(int(entry.name), proc)
        if found is None or found[0] in "ZX":
            continue
        _, parent, start = found
        children.setdefault(parent, []).append((int(entry.name), start))

    starts = {}
    waiting = [root]
    while waiting:
        for pid, start in children.get(waiting.pop(), []):
            if pid not in starts and pid not in spare:
                starts[pid] = start
                waiting.append(pid)
    return starts


def trackers() -> set[int]:
    return {pid for module in (standard_tracker, loky_tracker)
            if (pid := getattr(module._resource_tracker, "_pid", None)) is not None}


def stop_descendants(root: int | None = None, polls: int = 200, interval: float = 0.01, spare=None) -> list[int]:
    # The resource trackers are spared. They leave by themselves once this
    # process has gone, and loky starts a new one with a warning when a tracker
    # dies before that.
    root = os.getpid() if root is None else root
    spare = trackers() if spare is None else spare

    # Every process is stopped before any is killed. A stopped process can
    # neither fork nor write, and its children keep it as their parent, so
    # walking the tree again finds every process forked during the last walk.
    frozen = {}
    for _ in range(polls):
        fresh = {pid: start for pid, start in descendants(root, spare=spare).items() if pid not in frozen}
        if not fresh:
            break
        for pid in fresh:
            _signal(pid, signal.SIGSTOP)
        frozen.update(fresh)

    for pid in frozen:
        _signal(pid, signal.SIGKILL)

    # wait for the kills to land
    running = list(frozen)
    for _ in range(polls):
        running = [pid for pid in running if alive(pid, frozen[pid])]
        if not running:
            break
        time.sleep(interval)
    return sorted({*running, *descendants(root, spare=spare)})


def _signal(pid: int, number: int) -> None:
    try:
        os.kill(pid, number)
    except ProcessLookupError:
        pass


# signal handling

def _handle(number, frame):
    if _caught:
        return
    _caught.append(number)
    for each in SIGNALS:
        signal.signal(each, signal.SIG_IGN)
    stop_descendants()
    raise Interrupted(number)


def trap() -> dict:
    _caught.clear()
    return {number: signal.signal(number, _handle) for number in SIGNALS}


def release(previous: dict) -> None:
    for number, handler in previous.items():
        signal.signal(number, handler)


def die_with_parent(parent: int) -> None:
    # The parent can die between fork and prctl, and then no signal would ever
    # come, so a child that is already an orphan leaves before exec.
    _libc.prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL))
    if os.getppid() != parent:
        os._exit(1)

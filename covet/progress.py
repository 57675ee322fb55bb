import sys
import time


class Progress:
    """Lines on stderr that name the phase of a run with its cases run and open."""

    def __init__(self, pool, label: str):
        self.pool = pool
        self.label = label
        self.started = time.monotonic()

    def __call__(self, phase: str, run: int, open_count: int, unit: str = "cases") -> None:
        print(f"{self.label} {phase}: {run} cases run, {open_count} {unit} open "
              f"({self.pool.decks_run} decks run, {self.pool.cache_hits} from the cache, "
              f"{time.monotonic() - self.started:.0f} s)", file=sys.stderr, flush=True)


def quiet(phase: str, run: int, open_count: int, unit: str = "cases") -> None:
    pass

import os
import signal
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

import pytest

from covet import interrupt
from covet.interrupt import Interrupted, alive, descendants, die_with_parent, read_stat, status, stop_descendants

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = {**os.environ, "PYTHONPATH": str(ROOT)}
RUN = ["constrain", "--cells", "dfxtp_1", "--corner", "tt", "--vdd", "1.8", "--temp", "25", "--netlist", "plain",
       "--jobs", "2"]
POLLS = 400
INTERVAL = 0.05

STAT = "4242 (ngspice) S 4200 4242 4100 0 -1 4194560 900 0 0 0 12 3 0 0 20 0 1 0 777123 9000000 1200 18446744073709551615"


def stat_line(pid, parent, state="S", name="python"):
    return f"{pid} ({name}) {state} {parent} {pid} 1 0 -1 0 0 0 0 0 0 0 0 0 20 0 1 0 {1000 + pid} 0 0"


def fake_proc(path, rows):
    for pid, text in rows.items():
        (path / str(pid)).mkdir()
        if text is not None:
            (path / str(pid) / "stat").write_text(text + "\n")
    return path


def poll(condition, polls=POLLS):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(INTERVAL)
    return condition()


# process status lines

def test_read_stat():
    assert read_stat(STAT) == ("S", 4200, 777123)


def test_read_stat_odd_name():
    assert read_stat(STAT.replace("(ngspice)", "(a) b (c))")) == ("S", 4200, 777123)


@pytest.mark.parametrize("text", [
    "",
    STAT.replace("(", "").replace(")", ""),
    " ".join(STAT.split()[:10]),
    STAT.replace(" 4200 ", " x4200 "),
    STAT.replace("777123", "777.5"),
], ids=["empty", "no name", "short", "parent", "start"])
def test_read_stat_garbled(text):
    with pytest.raises(ValueError, match="garbled"):
        read_stat(text)


def test_read_stat_just_long_enough():
    fields = STAT.split()
    assert read_stat(" ".join(fields[:22]))[2] == 777123
    with pytest.raises(ValueError, match="garbled"):
        read_stat(" ".join(fields[:21]))


# process tree

def test_descendants(tmp_path):
    proc = fake_proc(tmp_path, {
        100: stat_line(100, 1), 101: stat_line(101, 100), 102: stat_line(102, 101, name="ngspice"),
        103: stat_line(103, 100, state="Z"), 104: stat_line(104, 100), 200: stat_line(200, 1),
        105: None,
    })
    (proc / "self").mkdir()
    assert descendants(100, proc) == {101: 1101, 102: 1102, 104: 1104}
    assert descendants(101, proc) == {102: 1102}
    assert descendants(102, proc) == {}
    assert descendants(100, proc, spare={101}) == {104: 1104}
    assert status(105, proc) is None
    assert status(999, proc) is None


def test_descendants_garbled(tmp_path):
    proc = fake_proc(tmp_path, {100: stat_line(100, 1), 101: "101 python S"})
    with pytest.raises(ValueError, match="101"):
        descendants(100, proc)


def test_alive(tmp_path):
    proc = fake_proc(tmp_path, {100: stat_line(100, 1), 101: stat_line(101, 100, state="Z")})
    assert alive(100, 1100, proc)
    assert not alive(100, 1099, proc)
    assert not alive(101, 1101, proc)
    assert not alive(102, 1102, proc)


@pytest.fixture
def shell():
    process = subprocess.Popen(["sh", "-c", "sleep 30 & sleep 30 & wait"], start_new_session=True)
    yield process
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def test_stop_descendants(shell):
    assert poll(lambda: len(descendants(shell.pid)) == 2)
    children = descendants(shell.pid)

    assert stop_descendants(shell.pid, polls=0, spare=set()) == sorted(children)
    assert stop_descendants(shell.pid, spare=set()) == []
    assert not any(alive(pid, start) for pid, start in children.items())
    assert shell.wait(timeout=10) == 0


def test_stop_descendants_spares(shell):
    assert poll(lambda: len(descendants(shell.pid)) == 2)
    (kept, kept_start), (killed, killed_start) = sorted(descendants(shell.pid).items())

    assert stop_descendants(shell.pid, spare={kept}) == []
    assert alive(kept, kept_start)
    assert not alive(killed, killed_start)


# children of a worker

def test_child_dies_with_its_parent():
    script = ("import os, subprocess, time\n"
              "from functools import partial\n"
              "from covet.interrupt import die_with_parent\n"
              "child = subprocess.Popen(['sleep', '30'], preexec_fn=partial(die_with_parent, os.getpid()))\n"
              "print(child.pid, flush=True)\n"
              "time.sleep(30)\n")
    parent = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True, env=ENVIRONMENT)
    try:
        child = int(parent.stdout.readline())
        start = status(child)[2]
    finally:
        parent.kill()
        parent.communicate()
    assert poll(lambda: not alive(child, start), polls=40)


def test_orphan_child_never_runs(tmp_path):
    marker = tmp_path / "ran"
    done = subprocess.run(["touch", str(marker)], preexec_fn=partial(die_with_parent, -1))
    assert done.returncode == 1
    assert not marker.exists()


# signal handlers

def test_trap_and_release():
    before = {number: signal.getsignal(number) for number in interrupt.SIGNALS}
    previous = interrupt.trap()
    try:
        assert all(signal.getsignal(number) is interrupt._handle for number in interrupt.SIGNALS)
    finally:
        interrupt.release(previous)
    assert {number: signal.getsignal(number) for number in interrupt.SIGNALS} == before


def test_exit_status():
    assert Interrupted(signal.SIGINT).status == 130
    assert Interrupted(signal.SIGTERM).status == 143
    assert str(Interrupted(signal.SIGTERM)) == "SIGTERM"


# real runs stopped by their pid

def session(leader):
    members = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        fields = text.rpartition(")")[2].split()
        if fields[0] not in "ZX" and int(fields[3]) == leader:
            members[int(entry.name)] = command
    return members


def worker(command):
    return "loky" in command and "resource_tracker" not in command


def cache_files(build):
    folder = build / "plain" / "cache"
    return sorted((str(path), path.stat().st_size, path.stat().st_mtime_ns) for path in folder.rglob("*"))


@pytest.mark.parametrize("number, code, trigger", [
    (signal.SIGTERM, 143, "ngspice"),
    (signal.SIGINT, 130, "ngspice"),
    (signal.SIGTERM, 143, "worker"),
], ids=["SIGTERM", "SIGINT", "SIGTERM at startup of the pool"])
def test_interrupted_run(tmp_path, number, code, trigger):
    process = subprocess.Popen(
        [sys.executable, "-m", "covet", *RUN, "--build", str(tmp_path)], cwd=ROOT, env=ENVIRONMENT,
        start_new_session=True, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
    )
    seen = {}
    try:
        def started():
            commands = session(process.pid)
            for pid, start in descendants(process.pid).items():
                command = commands.get(pid, "")
                if "ngspice" in command or worker(command):
                    seen[pid] = start
                    if trigger == "ngspice" and "ngspice" in command or trigger == "worker" and worker(command):
                        return True
            return process.poll() is not None

        assert poll(started)
        assert process.poll() is None, "the run ended before it was interrupted"
        os.kill(process.pid, number)
        _, err = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    # workers and ngspice gone at the exit
    assert process.returncode == code, err
    assert "Traceback" not in err
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"covet: interrupted by {signal.Signals(number).name}")
    assert lines[0].endswith("workers and ngspice runs stopped")
    assert seen
    assert not [pid for pid, start in seen.items() if alive(pid, start)]
    # a resource tracker can still be on its way out, with an empty command line
    remaining = {pid: command for pid, command in session(process.pid).items()
                 if worker(command) or "ngspice" in command or "-m covet" in command}
    assert not remaining

    # nothing left behind later
    cached = cache_files(tmp_path)
    assert poll(lambda: not session(process.pid), polls=40), session(process.pid)
    for _ in range(10):
        time.sleep(INTERVAL)
        assert not session(process.pid)
        assert cache_files(tmp_path) == cached

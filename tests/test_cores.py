# =============================================================================
# test_cores.py    Machine-wide core slots
# =============================================================================

import contextlib
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
import types

import pytest

from lonar import cores


def test_slots_bound_the_simulators_at_once(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "3")
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        with cores.held():
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(12)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 3
    assert not os.listdir(cores.folder() / "queue")


def test_a_better_priority_goes_first(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "1")
    order = []
    gate = threading.Event()

    def first():
        with cores.held():
            gate.wait(5)

    def later(name, priority, delay):
        time.sleep(delay)
        with cores.held(priority):
            order.append(name)

    threads = [threading.Thread(target=first),
               threading.Thread(target=later, args=("normal", cores.NORMAL, 0.05)),
               threading.Thread(target=later, args=("lane", cores.LANE, 0.15))]
    for thread in threads:
        thread.start()
    time.sleep(0.5)
    gate.set()
    for thread in threads:
        thread.join()
    assert order == ["lane", "normal"]


def test_slots_are_shared_between_processes(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "1")
    script = ("import time\nfrom lonar import cores\n"
              "with cores.held():\n    print(time.time(), flush=True)\n    time.sleep(0.3)\n    print(time.time())\n")
    env = dict(os.environ, PYTHONPATH=str(cores.Path(__file__).resolve().parent.parent))
    runs = [subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True, env=env)
            for _ in range(3)]
    spans = sorted(tuple(map(float, run.communicate()[0].split())) for run in runs)
    assert all(run.returncode == 0 for run in runs)
    for before, after in zip(spans, spans[1:]):
        assert after[0] >= before[1]


def test_a_dead_waiter_leaves_the_queue(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "1")
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                          capture_output=True, text=True).stdout.strip()
    (cores.folder() / "queue" / f"00-{0:020d}-{int(dead):08d}-{1:08d}").touch()
    with cores.held():
        pass
    assert not os.listdir(cores.folder() / "queue")


def test_a_nested_hold_keeps_its_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "1")
    with cores.held():
        with cores.held():
            pass


# -----------------------------------------------------------------------------
# Watch
# -----------------------------------------------------------------------------
ROOT = """
import subprocess, sys
fake = sys.argv[1]
child = subprocess.Popen([fake, "30"])
shell = subprocess.Popen(["sh", "-c", '"$0" 30 & echo $!; wait', fake], stdout=subprocess.PIPE, text=True)
print(child.pid, shell.stdout.readline().strip(), flush=True)
sys.stdin.read()
"""


def _running(pid, name="ngspice"):
    deadline = time.monotonic() + 5
    while time.monotonic() < deadline:
        if cores.Path(f"/proc/{pid}/comm").read_text().strip() == name:
            return
        time.sleep(0.01)
    raise AssertionError(f"process {pid} never became {name}")


@pytest.fixture
def tree(tmp_path):
    """A root with a fake ngspice as its child and another under a shell,
    and a third fake ngspice of the test's own, outside that tree."""
    fake = tmp_path / "ngspice"
    shutil.copy("/bin/sleep", fake)
    root = subprocess.Popen([sys.executable, "-c", ROOT, str(fake)], stdin=subprocess.PIPE,
                            stdout=subprocess.PIPE, text=True, start_new_session=True)
    outside = subprocess.Popen([str(fake), "30"])
    try:
        child, grandchild = map(int, root.stdout.readline().split())
        for pid in (child, grandchild, outside.pid):
            _running(pid)
        yield types.SimpleNamespace(root=root.pid, child=child, grandchild=grandchild,
                                    outside=outside.pid, kill=lambda: _end(root))
    finally:
        _end(root)
        outside.kill()
        outside.wait()


def _end(root):
    # the session holds the root, its shell and both fakes
    with contextlib.suppress(ProcessLookupError):
        os.killpg(root.pid, signal.SIGKILL)
    root.wait()


def _watch(out, root):
    env = dict(os.environ, PYTHONPATH=str(cores.Path(__file__).resolve().parent.parent))
    return subprocess.Popen([sys.executable, "-m", "lonar.cores", "watch", str(out), "--root", str(root)],
                            env=env, stderr=subprocess.PIPE, text=True)


def test_a_simulator_under_the_root_is_counted(tree):
    assert tree.child in cores.simulators(tree.root)


def test_a_simulator_two_levels_down_is_counted(tree):
    assert tree.grandchild in cores.simulators(tree.root)


def test_a_simulator_outside_the_root_is_not_counted(tree):
    assert cores.simulators(tree.root) == {tree.child, tree.grandchild}
    assert tree.outside in cores.simulators(os.getpid())


def test_watch_counts_the_roots_simulators(tree, tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES", "2")
    out = tmp_path / "watch.txt"
    watcher = _watch(out, tree.root)
    time.sleep(1.5)
    watcher.terminate()
    assert watcher.wait(10) == 0
    text = out.read_text()
    assert int(text.split("samples = ")[1].split()[0]) >= 1
    assert "most_simulators = 2\n" in text and "slots = 2\n" in text
    assert "samples_over_slots = 0\n" in text and f"root = {tree.root}\n" in text


def test_watch_fails_without_its_root(tmp_path):
    missing = int(cores.Path("/proc/sys/kernel/pid_max").read_text()) + 1
    out = tmp_path / "watch.txt"
    out.write_text("samples_over_slots = 0\n")
    watcher = _watch(out, missing)
    assert watcher.wait(10) != 0
    assert f"no process {missing}" in watcher.stderr.read()
    assert not out.exists()


def test_watch_fails_when_its_root_ends(tree, tmp_path):
    out = tmp_path / "watch.txt"
    watcher = _watch(out, tree.root)
    deadline = time.monotonic() + 5
    while not out.exists() and time.monotonic() < deadline:
        time.sleep(0.01)
    tree.kill()
    try:
        assert watcher.wait(5) != 0
        assert "ended during the watch" in watcher.stderr.read()
    finally:
        watcher.kill()
        watcher.wait()


def test_tickets_sort_by_priority_then_process_start(monkeypatch):
    monkeypatch.setattr(cores, "_STARTED", 500)
    late = cores._ticket(cores.NORMAL)
    monkeypatch.setattr(cores, "_STARTED", 20)
    early, again = cores._ticket(cores.NORMAL), cores._ticket(cores.NORMAL)
    lane = cores._ticket(cores.LANE)
    assert sorted([late, again, early, lane]) == [lane, early, again, late]


def test_held_at_least_takes_the_free_slots_up_to_its_maximum(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("LONAR_CORES", "6")
    release, taken = threading.Event(), threading.Event()

    def busy():
        with cores.held():
            taken.set()
            release.wait(5)

    other = threading.Thread(target=busy)
    other.start()
    taken.wait(5)
    with cores.held_at_least(2, 8) as held:
        assert held == 5
    with cores.held_at_least(2, 3) as held:
        assert held == 3
    release.set()
    other.join()
    with cores.held_at_least(1, 8) as held:
        assert held == 6

# =============================================================================
# test_cores.py    Machine-wide core slots
# =============================================================================

import os
import subprocess
import sys
import threading
import time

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


def test_watch_counts_simulators(tmp_path, monkeypatch):
    monkeypatch.setenv("LONAR_CORES", "2")
    out = tmp_path / "watch.txt"
    env = dict(os.environ, PYTHONPATH=str(cores.Path(__file__).resolve().parent.parent))
    watcher = subprocess.Popen([sys.executable, "-m", "lonar.cores", "watch", str(out)], env=env)
    time.sleep(1.5)
    watcher.terminate()
    assert watcher.wait(10) == 0
    text = out.read_text()
    assert "slots = 2" in text and "samples_over_slots = " in text
    assert int(text.split("samples = ")[1].split()[0]) >= 1


def test_tickets_sort_by_priority_then_process_start(monkeypatch):
    monkeypatch.setattr(cores, "_STARTED", 500)
    late = cores._ticket(cores.NORMAL)
    monkeypatch.setattr(cores, "_STARTED", 20)
    early, again = cores._ticket(cores.NORMAL), cores._ticket(cores.NORMAL)
    lane = cores._ticket(cores.LANE)
    assert sorted([late, again, early, lane]) == [lane, early, again, late]

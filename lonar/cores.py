# =============================================================================
# cores.py    Machine-wide core slots for simulator processes
# =============================================================================

import contextlib
import fcntl
import hashlib
import os
import subprocess
import tempfile
import threading
import time
from pathlib import Path

# Every ngspice and Icarus process of every bench on the machine holds one
# slot while it runs, so that no more simulators than cores share the
# machine however many benches signoff starts together. Waiters queue by
# priority, then by the start of their process, then by arrival.

FLOW      = 0                # the logic's flow, the longest single job of a sign-off run
LANE      = 1                # the lane's characterisation, training and PRBS transient
LONG      = 2                # the delay bench's capture decks
NORMAL    = 3

HEAD_POLL  = 0.05            # s, between tries of a waiter near the head
QUEUE_POLL = 0.25            # s, between looks of the others

_local = threading.local()
_lock = threading.Lock()
_waited = [0.0]
_sequence = [0]


def count():
    """Slots: LONAR_CORES, else the cores this process may run on."""
    if "LONAR_CORES" in os.environ:
        return max(1, int(os.environ["LONAR_CORES"]))
    return len(os.sched_getaffinity(0))


def folder():
    """One slot folder for each set of cores, so that runs pinned to other
    cores (taskset) keep slots of their own."""
    mask = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    key = hashlib.sha1(f"{mask}/{count()}".encode()).hexdigest()[:12]
    path = Path(os.environ.get("LONAR_CORES_DIR", tempfile.gettempdir())) / f"lonar-cores-{key}"
    (path / "queue").mkdir(parents=True, exist_ok=True)
    return path


def set_priority(priority):
    """Priority of every later slot of this process and of the processes it
    starts."""
    os.environ["LONAR_PRIORITY"] = str(priority)


def default_priority():
    return int(os.environ.get("LONAR_PRIORITY", NORMAL))


def waited_minutes():
    """Minutes that this process's threads spent waiting for a slot."""
    return _waited[0] / 60.0


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _process_start():
    """Start of this process in clock ticks since boot, so that at one
    priority the runs of a bench that started earlier go first and a bench
    of several stages does not queue behind later benches at each stage."""
    try:
        return int(Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()[19])
    except (OSError, ValueError, IndexError):
        return 0


_STARTED = _process_start()


def _ticket(priority):
    with _lock:
        _sequence[0] += 1
        sequence = _sequence[0]
    return f"{priority:02d}-{_STARTED:020d}-{os.getpid():08d}-{sequence:08d}"


_seen = {}


def _live(pid):
    """Liveness of a process, looked up at most once a second."""
    now = time.monotonic()
    known = _seen.get(pid)
    if known is None or now - known[1] > 1.0:
        known = (pid == os.getpid() or _alive(pid), now)
        _seen[pid] = known
    return known[0]


_listing = {"key": None, "turns": {}, "read": 0.0}


def _turns(queue, slots):
    """Tickets that may try for a slot now: those among the first `slots`
    live tickets with no better priority ahead of them. The tickets of dead
    processes are removed on the way."""
    turns, rank, best = {}, 0, None
    for name in sorted(os.listdir(queue)):
        try:
            pid = int(name.split("-")[2])
        except (IndexError, ValueError):
            continue
        if not _live(pid):
            with contextlib.suppress(FileNotFoundError):
                os.unlink(queue / name)
            continue
        best = name[:2] if best is None else best
        turns[name] = rank < slots and name[:2] == best
        rank += 1
    return turns


def _turn(queue, ticket, slots):
    """Whether a ticket may try for a slot now. The queue is read again only
    when its folder has changed, a second has passed, or the last reading
    lacks the ticket."""
    with _lock:
        key = os.stat(queue).st_mtime_ns
        now = time.monotonic()
        if (key != _listing["key"] or now - _listing["read"] > 1.0
                or ticket not in _listing["turns"]):
            _listing.update(key=key, turns=_turns(queue, slots), read=now)
        return _listing["turns"].get(ticket, False)


def _try_slots(base, slots):
    for index in range(slots):
        handle = open(base / f"slot-{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def held(priority=None):
    """Hold one core slot for the body. A thread that already holds one
    (a nested call) keeps it. The lock is the kernel's, so a slot is freed
    when its process dies."""
    if getattr(_local, "depth", 0):
        _local.depth += 1
        try:
            yield
        finally:
            _local.depth -= 1
        return

    base = folder()
    slots = count()
    queue = base / "queue"
    ticket = _ticket(default_priority() if priority is None else priority)
    (queue / ticket).touch()
    started = time.monotonic()
    handle = None
    try:
        while handle is None:
            if _turn(queue, ticket, slots):
                handle = _try_slots(base, slots)
                if handle is None:
                    time.sleep(HEAD_POLL)
            else:
                time.sleep(QUEUE_POLL)
    finally:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(queue / ticket)
    with _lock:
        _waited[0] += time.monotonic() - started

    _local.depth = 1
    try:
        yield
    finally:
        _local.depth = 0
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


@contextlib.contextmanager
def held_many(number, priority=None):
    """Hold `number` slots for the body, for one tool that runs that many
    threads. Each slot is taken by a thread of its own, so the queue treats
    them as separate waiters."""
    taken = threading.Barrier(number + 1)
    release = threading.Event()

    def hold():
        with held(priority):
            taken.wait()
            release.wait()

    threads = [threading.Thread(target=hold, daemon=True) for _ in range(number)]
    for thread in threads:
        thread.start()
    taken.wait()
    try:
        yield
    finally:
        release.set()
        for thread in threads:
            thread.join()


@contextlib.contextmanager
def held_at_least(minimum, maximum, priority=None):
    """Hold `minimum` slots, waiting for them, and as many more that are
    free at that moment as bring the count to `maximum`; the body gets the
    count held. A threaded tool started with that many threads then never
    leaves slots idle while it waits for more."""
    with held_many(minimum, priority):
        extra = []
        base, slots = folder(), count()
        try:
            while minimum + len(extra) < maximum:
                handle = _try_slots(base, slots)
                if handle is None:
                    break
                extra.append(handle)
            yield minimum + len(extra)
        finally:
            for handle in extra:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()


def run(command, priority=None, **options):
    """subprocess.run of a simulator on a slot."""
    with held(priority):
        return subprocess.run(command, **options)


# -----------------------------------------------------------------------------
# Watch
# -----------------------------------------------------------------------------
SIMULATORS = {"ngspice", "vvp", "ivl"}


def _stat(pid):
    """Name, parent PID and start tick of a process, or None when it has
    ended. A zombie counts as ended, because its children have already gone
    to init."""
    try:
        head, tail = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)
        fields = tail.split()
        if fields[0] in "ZX":
            return None
        return head.split("(", 1)[1], int(fields[1]), int(fields[19])
    except (OSError, ValueError, IndexError):
        return None


def simulators(root):
    """PIDs of the simulators that descend from the process root: ngspice,
    vvp and Icarus's compiler proper (the iverilog driver only waits for it).
    A simulator whose parent exits first is adopted by init and drops out."""
    names, children = {}, {}
    for entry in os.scandir("/proc"):
        if entry.name.isdigit():
            stat = _stat(entry.name)
            if stat is not None:
                names[int(entry.name)] = stat[0]
                children.setdefault(stat[1], []).append(int(entry.name))

    # walk down from the root
    found, seen, pending = set(), {root}, [root]
    while pending:
        for child in children.get(pending.pop(), ()):
            if child in seen:
                continue
            seen.add(child)
            pending.append(child)
            if names[child] in SIMULATORS:
                found.add(child)
    return found


def watch(path, root, interval=1.0):
    """Sample the simulators under root until stopped, keeping in a file the
    samples taken, the most at once and how many samples saw more than the
    slots. Other runs and benches on the host are not counted. A root that
    is missing at the start, or ends before the watch is stopped, raises
    ProcessLookupError, because a watch that cannot count must not report
    zero."""
    import signal

    born = _stat(root)
    if born is None:
        Path(path).unlink(missing_ok=True)
        raise ProcessLookupError(f"no process {root} to watch")

    stop = threading.Event()
    signal.signal(signal.SIGTERM, lambda *_: stop.set())
    samples, most, over = 0, 0, 0
    slots = count()
    while not stop.is_set():
        found = len(simulators(root))

        # the tree is whole only while the same root lives
        now = _stat(root)
        if now is None or now[2] != born[2]:
            raise ProcessLookupError(f"process {root} ended during the watch")

        samples += 1
        most = max(most, found)
        over += found > slots
        Path(path).write_text(f"samples = {samples}\nmost_simulators = {most}\nslots = {slots}\n"
                              f"samples_over_slots = {over}\nroot = {root}\n")
        stop.wait(interval)


if __name__ == "__main__":
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m lonar.cores")
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch", help="sample the simulators under one process")
    watcher.add_argument("file", help="file that keeps the counts")
    watcher.add_argument("--root", type=int, required=True, help="PID whose descendants are counted")
    arguments = parser.parse_args()
    try:
        watch(arguments.file, arguments.root)
    except ProcessLookupError as error:
        sys.exit(f"lonar.cores watch: {error}")

"""The runner's machine-wide process limit (benches/zq.py, zq.slot): however
many threads or processes ask, no more than slot_count() hold a slot at once,
and every one of them gets one in the end.  Run on a folder of its own with
a limit of 2, so it does not touch the machine's real slots."""
import select
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq  # noqa: E402


def test_threads_never_exceed_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(zq, "SLOT_DIR", tmp_path)
    monkeypatch.setattr(zq, "slot_count", lambda: 2)
    monkeypatch.setattr(zq, "SLOT_WAIT", 0.01)
    now, most, done = [0], [0], []
    lock = threading.Lock()

    def work(i):
        with zq.slot():
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.05)
            with lock:
                now[0] -= 1
        done.append(i)

    ts = [threading.Thread(target=work, args=(i,)) for i in range(7)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert most[0] == 2
    assert sorted(done) == list(range(7))


def test_processes_share_the_limit(tmp_path):
    """Two other processes holding both slots of a limit of 2 keep a third
    waiting until one of them ends (the kernel drops a dead holder's lock)."""
    hold = ("import sys, time; sys.path.insert(0, sys.argv[1]); import zq; "
            "zq.SLOT_DIR = __import__('pathlib').Path(sys.argv[2]); zq.slot_count = lambda: 2\n"
            "print('waiting', flush=True)\n"
            "with zq.slot():\n    print('held', flush=True); time.sleep(float(sys.argv[3]))")

    def start(secs):
        return subprocess.Popen([sys.executable, "-c", hold, str(ROOT / "benches"), str(tmp_path), secs],
                                stdout=subprocess.PIPE, text=True)
    a, b = start("60"), start("60")
    third = None
    try:
        for p in (a, b):
            assert p.stdout.readline().strip() == "waiting"
            assert p.stdout.readline().strip() == "held"
        third = start("0")
        assert third.stdout.readline().strip() == "waiting"
        ready, _, _ = select.select([third.stdout], [], [], 1.0)
        assert not ready, "a third process got a slot while both were held"
        a.kill()
        a.wait()
        ready, _, _ = select.select([third.stdout], [], [], 20.0)
        assert ready and third.stdout.readline().strip() == "held"
    finally:
        for p in (a, b, third):
            if p is not None:
                p.kill()
                p.wait()

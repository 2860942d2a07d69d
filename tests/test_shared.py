import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.conftest import Shared


def test_each_run_made_once_for_threads_that_ask_together(tmp_path):
    made = []
    lock = threading.Lock()

    def slow(folder):
        with lock:
            made.append(folder.name)
        time.sleep(0.2)
        return folder.name

    shared = Shared(tmp_path, {"one": slow, "two": slow})
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(shared.get, ["one", "two", "one", "two", "one", "one"]))
    assert results == ["one", "two", "one", "two", "one", "one"]
    assert sorted(made) == ["one", "two"]


def test_a_failed_run_fails_every_caller_and_is_not_made_again(tmp_path):
    calls = []

    def broken(folder):
        calls.append(folder)
        raise RuntimeError("ngspice failed")

    shared = Shared(tmp_path, {"broken": broken})
    for _ in range(2):
        with pytest.raises(RuntimeError, match="ngspice failed"):
            shared.get("broken")
    assert len(calls) == 1


def test_unknown_run_fails(tmp_path):
    with pytest.raises(KeyError):
        Shared(tmp_path, {}).get("nokit")

"""The loop bench's lock rule (benches/loop.py first_lock): inwin sampled at
the reference's falling edges, lock at the first of n samples in a row."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def test_lock_at_the_nth_sample_in_a_row():
    t = [4e-9 * k for k in range(100)]
    flag = [False] * 10 + [True] * 31 + [False] + [True] * 40 + [False] * 18
    # the run of 31 is one short; the run of 40 reaches 32 at index 42 + 31
    assert loop.first_lock(t, flag, 32) == pytest.approx(t[42 + 31])


def test_no_lock_when_no_run_is_long_enough():
    flag = ([True] * 31 + [False]) * 4
    t = list(range(len(flag)))
    assert loop.first_lock(t, flag, 32) is None
    assert loop.max_run(flag) == 31


def test_lengths_must_match():
    with pytest.raises(ValueError):
        loop.first_lock([0.0, 1.0], [True], 1)

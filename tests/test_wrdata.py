import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wrdata  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_paired_columns_by_name(tmp_path):
    path = write(tmp_path, " time v(a) time v(b)\n 0 1 0 5\n 1e-9 2 1e-9 4\n")
    vectors = wrdata.read(path, ["v(a)", "v(b)"])
    assert list(vectors["scale"]) == [0, 1e-9]
    assert list(vectors["v(a)"]) == [1, 2]
    assert list(vectors["v(b)"]) == [5, 4]


def test_single_scale_keeps_its_name(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 1 5\n1 2 4\n")
    vectors = wrdata.read(path, ["time", "v(b)"], single_scale=True)
    assert list(vectors["v(b)"]) == [5, 4]


def test_headerless_columns_by_position(tmp_path):
    path = write(tmp_path, "10 1 10 3\n20 2 20 4\n")
    vectors = wrdata.read(path)
    assert list(vectors[1]) == [1, 2]
    assert list(vectors[2]) == [3, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n", "rows"),
    (" time v(a) time v(b)\n 0 1 0 5\n 1 2 1\n", "header"),
    (" time v(a)\n 0 1\n 1 x\n", "unreadable"),
    (" time v(a)\n 0 1\n 1 nan\n", "finite"),
    (" time v(a) time v(b)\n 0 1 0 5\n 1 2 2 4\n", "unequal scales"),
    (" time v(a)\n 1 1\n 0 2\n", "backwards"),
    (" time v(a) v(b)\n 0 1 2\n 1 2 3\n", "pairs"),
    (" time v(a)\n 0 1\n 1 2\n", "missing: v\\(c\\)"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.read(write(tmp_path, text), ["v(c)"] if "v\\(c" in message else ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.DataError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")

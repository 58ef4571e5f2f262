import os
import subprocess
from datetime import datetime, timezone

import pytest

from fulcra.datasheet_benches import check_stamp, stamp
from fulcra.datasheet_runs import DatasheetError, tree_commit
from fulcra.datasheet_text import origin


# Tree and bench-run commits

def _git(root, *args):
    env = {**os.environ, "GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@example.com",
           "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@example.com"}
    return subprocess.run(["git", "-C", str(root), *args], env=env, check=True,
                          capture_output=True, text=True).stdout.strip()


@pytest.fixture
def tree(tmp_path):
    for name in ["bench/line.sp", "doc/datasheet.md"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("first\n")
    _git(tmp_path, "init", "-q")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_tree_commit_clean(tree):
    assert tree_commit(tree) == _git(tree, "rev-parse", "--short", "HEAD")
    (tree / "doc" / "datasheet.md").write_text("rewritten\n")
    (tree / "notes.txt").write_text("outside the sources\n")
    assert tree_commit(tree) == _git(tree, "rev-parse", "--short", "HEAD")


def test_tree_commit_refuses_changes(tree):
    (tree / "bench" / "line.sp").write_text("changed\n")
    with pytest.raises(DatasheetError, match="uncommitted changes in bench/line.sp"):
        tree_commit(tree)
    _git(tree, "checkout", "bench/line.sp")
    (tree / "fulcra").mkdir()
    (tree / "fulcra" / "new.py").write_text("")
    with pytest.raises(DatasheetError, match="fulcra/new.py"):
        tree_commit(tree)


def test_tree_commit_not_a_repository(tmp_path):
    with pytest.raises(DatasheetError, match="git rev-parse"):
        tree_commit(tmp_path)


def test_bench_stamp(tmp_path):
    with pytest.raises(DatasheetError, match="no commit stamp"):
        check_stamp(tmp_path, "abc1234")
    stamp(tmp_path, "abc1234")
    check_stamp(tmp_path, "abc1234")
    with pytest.raises(DatasheetError, match="made at commit abc1234, not 1234abc"):
        check_stamp(tmp_path, "1234abc")


def test_origin():
    date = datetime(2027, 1, 5, tzinfo=timezone.utc)
    text = " ".join(origin("python3 -m fulcra.datasheet", date, "abc1234", "PASS", []))
    assert "on 2027-01-05 at commit abc1234 by `python3 -m fulcra.datasheet`" in text
    assert "SIGNOFF PASS, whose inputs match this commit." in text
    assert "/" not in text.replace("`bench/datasheet.toml`", "").replace("`signoff run signoff/fulcra.toml`", "")
    stale = " ".join(origin("python3 -m fulcra.datasheet", date, "abc1234", "PASS", ["spice/startup.sp"]))
    assert "differ from this commit in `spice/startup.sp`" in stale
    assert "match this commit" not in stale

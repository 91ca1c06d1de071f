import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def fresh_tree(tmp_path):
    """The tracked files of the working tree, without build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = tmp_path / "tree" / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return tmp_path / "tree"


def dry_run(tree, *targets):
    result = subprocess.run(["make", "-n", *targets], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first_index(lines, text):
    return next(i for i, line in enumerate(lines) if text in line)


@pytest.mark.parametrize("targets", [("test",), ()], ids=["make test", "make"])
def test_venv_is_made_first(fresh_tree, targets):
    assert not (fresh_tree / "build").exists()
    lines = dry_run(fresh_tree, *targets)
    venv = first_index(lines, "-m venv build/venv")
    install = first_index(lines, "pip install")
    later = first_index(lines, "-m pytest" if targets else "signoff run")
    assert venv < install < later
    assert all("build/venv/bin/python" in line for line in lines if "-m pytest" in line or "-m walp" in line)


def test_venv_is_kept_when_current(fresh_tree):
    (fresh_tree / "build" / "venv").mkdir(parents=True)
    (fresh_tree / "build" / "venv" / "ready").touch()
    lines = dry_run(fresh_tree, "test")
    assert not any("-m venv" in line for line in lines)


def test_garbled_requirement_leaves_no_venv(fresh_tree):
    (fresh_tree / "requirements.txt").write_text("gdstk==1.0.3\nnumpy ==2.4.6 ((\n")
    result = subprocess.run(["make", "venv"], cwd=fresh_tree, capture_output=True, text=True)
    assert result.returncode != 0
    assert "Invalid requirement" in result.stderr, result.stderr
    assert not (fresh_tree / "build" / "venv").exists()
    assert any("-m venv" in line for line in dry_run(fresh_tree, "test"))


def test_missing_python_is_named(fresh_tree):
    result = subprocess.run(
        ["make", "venv", "PYTHON311=python3.11-absent"], cwd=fresh_tree, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "python3.11-absent not found" in result.stderr
    assert "Python 3.11" in result.stderr


def test_other_python_is_refused(fresh_tree, tmp_path):
    impostor = tmp_path / "python-impostor"
    impostor.write_text("#!/bin/sh\nexit 1\n")
    impostor.chmod(0o755)
    result = subprocess.run(["make", "venv", f"PYTHON311={impostor}"], cwd=fresh_tree, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not Python 3.11" in result.stderr
    assert not (fresh_tree / "build" / "venv").exists()

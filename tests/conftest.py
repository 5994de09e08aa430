import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Package and step generator imports
sys.path[:0] = [str(REPO), str(CASES)]


def run_module(module, folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", f"muldiv.{module}"],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60,
    )


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.fixture
def failed():
    return assert_failed


@pytest.fixture
def run():
    return run_module


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def repo():
    return REPO

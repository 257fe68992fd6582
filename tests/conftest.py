"""Shared test fixtures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
if str(PROJECT_ROOT) not in sys.path:
    sys.path.insert(0, str(PROJECT_ROOT))


@pytest.fixture
def run_measure():
    """Run `python -m measure.NAME` from the project root with this interpreter."""

    def run(name, *options, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run(
            [sys.executable, "-m", f"measure.{name}", *[str(option) for option in options]],
            cwd=PROJECT_ROOT,
            env=environment,
            capture_output=True,
            text=True,
        )

    return run

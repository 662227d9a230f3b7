"""Shared helpers for the tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_ngspice(deck_text, folder, name="deck.sp"):
    """Run ngspice in batch on a deck written into folder; fail the test if it can't run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = Path(folder) / name
    deck.write_text(deck_text)
    print(f"running ngspice on {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "HOME": str(folder)})
    return result


@pytest.fixture
def ngspice(tmp_path):
    def runner(deck_text, name="deck.sp"):
        return run_ngspice(deck_text, tmp_path, name)
    runner.folder = tmp_path
    return runner

"""Shared fixtures: ngspice runs of the decks in tests/cases."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Run each case deck once with ngspice and return its folder."""
    folder = tmp_path_factory.mktemp("cases")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file cases can't be made")
    for deck in sorted(CASES.glob("*.sp")):
        print(f"ngspice: {deck.name}", flush=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "rror" in done.stdout:
            pytest.fail(f"ngspice failed on {deck.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder

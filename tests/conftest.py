import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


@pytest.fixture(scope="session")
def run_case(ngspice):
    """Run a deck of tests/cases in a folder of its own; a failed run fails the test."""
    def run(deck_name, folder):
        deck = CASES / deck_name
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout}\n{result.stderr}")
        return folder
    return run


@pytest.fixture(scope="session")
def attenuator_runs(run_case, tmp_path_factory):
    """Run the 10 dB attenuator decks once, at 290 K and 358.15 K."""
    return {name: run_case(f"attenuator_{name}.sp", tmp_path_factory.mktemp(name)) for name in ("290k", "358k")}

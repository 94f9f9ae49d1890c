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
def attenuator_runs(ngspice, tmp_path_factory):
    """Run the 10 dB attenuator decks once, at 290 K and 358.15 K."""
    runs = {}
    for name in ("290k", "358k"):
        folder = tmp_path_factory.mktemp(name)
        deck = CASES / f"attenuator_{name}.sp"
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout}\n{result.stderr}")
        runs[name] = folder
    return runs

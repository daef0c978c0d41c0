"""Records that the tests simulate once a session, rather than keep as committed waveforms."""
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def stress_raw(tmp_path_factory):
    """ngspice's binary record of tests/cases/stress_tran.cir."""
    folder = tmp_path_factory.mktemp("stress")
    shutil.copy(CASES / "stress_tran.cir", folder)
    subprocess.run(["ngspice", "-b", "stress_tran.cir"], cwd=folder, check=True, capture_output=True, timeout=120)
    record = folder / "stress_tran.raw"
    assert record.stat().st_size > 0, "ngspice wrote an empty stress record"
    return record

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "cpu_time.sh"

# burns 0.6 s of its own cpu time, then waits to be read
BUSY = """
import time
while time.process_time() < 0.6:
    pass
print("ready", flush=True)
time.sleep(60)
"""


def cpu_figure(pid):
    result = subprocess.run(["sh", str(SCRIPT), str(pid)], capture_output=True, text=True, check=True)
    name, equals, value = result.stdout.split()
    assert (name, equals) == ("cpu_s", "=")
    return float(value)


def test_busy_process():
    child = subprocess.Popen([sys.executable, "-c", BUSY], stdout=subprocess.PIPE, text=True)
    try:
        assert child.stdout.readline().strip() == "ready"
        assert 0.55 <= cpu_figure(child.pid) <= 0.9
    finally:
        child.kill()
        child.wait()


def test_idle_process():
    child = subprocess.Popen(["sleep", "60"])
    try:
        assert cpu_figure(child.pid) < 0.1
    finally:
        child.kill()
        child.wait()


@pytest.mark.parametrize("pid", ["", "999999999", "nokit"])
def test_missing_process_fails(pid):
    result = subprocess.run(["sh", str(SCRIPT), pid], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout

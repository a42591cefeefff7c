"""Makefile targets parse"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def phony_targets():
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^\.PHONY:(.*)$", text, re.M)
    assert found, "the Makefile names no .PHONY targets"
    return found[1].split()


@pytest.mark.parametrize("target", phony_targets())
def test_every_phony_target_is_defined_and_parses(target):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    done = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    print(target, done.stdout[-300:], done.stderr[-300:])
    assert done.returncode == 0, done.stderr

# ------------------------------------------------------------------------
# planted.py  Copies of the package with a deliberate test bug
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "planted"


def patched_copy(tmp_path, name):
    """A copy of walc/ with tests/cases/planted/NAME applied; returns the folder holding it.

    The patch is written against the package as 'walc/...' with one leading
    folder (patch -p1). A patch that does not apply fails the test, so a
    planted case can never pass unseen after the code it targets has moved.
    """
    patch = CASES / name
    if not patch.is_file():
        pytest.fail(f"planted case {name} is missing")
    if not shutil.which("patch"):
        pytest.fail("patch is not on the PATH")
    top = tmp_path / "planted"
    shutil.copytree(ROOT / "walc", top / "walc", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch",
                              "-d", str(top), "-i", str(patch)], capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"planted case {name} does not apply:\n{applied.stdout}{applied.stderr}")
    return top


def run_python(top, code, *arguments, timeout=600):
    """Run Python code with the copy at top ahead of the installed package, from the project root.

    -P keeps the project root itself off sys.path, where the real package lies.
    """
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(
        [str(top)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]))
    return subprocess.run([sys.executable, "-P", "-c", code, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=timeout)

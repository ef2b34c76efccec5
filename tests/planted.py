# ------------------------------------------------------------------------
# planted.py  Copies of the package with a deliberate test bug
# ------------------------------------------------------------------------

import json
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


# A test function is called in a subprocess that imports the patched
# package ahead of the installed one, and prints its answer as JSON.
CALL = """
import importlib
import json
import sys
sys.path.insert(0, sys.argv[1])
import walc
module = importlib.import_module(sys.argv[2])
answer = getattr(module, sys.argv[3])(*json.loads(sys.argv[4]))
print(json.dumps({"package": walc.__file__, "answer": answer}))
"""


def in_copy(top, function, *arguments):
    """function(*arguments) of a test module, run on the patched package at top."""
    given = [str(value) if isinstance(value, Path) else value for value in arguments]
    done = run_python(top, CALL, ROOT / "tests", function.__module__, function.__name__,
                      json.dumps(given))
    lines = done.stdout.strip().splitlines()
    if done.returncode != 0 or not lines:
        pytest.fail(f"{function.__name__} on the planted copy failed:\n{done.stderr[-3000:]}")
    reply = json.loads(lines[-1])
    if not Path(reply["package"]).resolve().is_relative_to(Path(top).resolve()):
        pytest.fail(f"the planted copy imported walc from {reply['package']}")
    return reply["answer"]

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def planted_copy(folder, relative, patch):
    """A copy of one project file under folder, with a deliberate test bug from tests/cases applied."""
    copy = folder / relative
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / relative, copy)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy

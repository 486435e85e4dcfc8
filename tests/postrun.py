"""Post script runs for tests"""

import os
import subprocess
import sys

from robgyra import sizing


def run_post(bench, folder):
    """Run a bench's post script on a folder, as signoff starts it."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "robgyra.post", bench],
        cwd=sizing.ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found

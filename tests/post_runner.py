# ----------------------------------------------------------------------------
# post_runner.py     Runs a post script on a written case
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")


def run_post(script, folder, env=None):
    """Exit code, printed figures and standard error of a post script run in `folder`."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **(env or {}))
    result = subprocess.run(
        [sys.executable, os.path.join(BENCH, script)],
        capture_output=True, text=True, env=environment, cwd=BENCH,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr

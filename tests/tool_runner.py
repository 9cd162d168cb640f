"""Run a figure script on files in a scratch folder, as signoff's post step does."""

import os
import subprocess
import sys


def run_in_folder(tool, folder, files=None):
    """Write {name: text} into folder, then run tool with SIGNOFF_DIR set to it."""
    for name, text in (files or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return subprocess.run([sys.executable, tool], env={**os.environ, "SIGNOFF_DIR": folder},
                          capture_output=True, text=True)

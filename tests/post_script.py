import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, folder, **environment):
    """Exit status and printed figures of a bench's post script run on folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}

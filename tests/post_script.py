# ---------------------------------------------------------------------------
# post_script.py  runs a bench's post script on a synthetic run folder
# ---------------------------------------------------------------------------
import subprocess
import sys


def run(script, environment):
    """Exit code and the 'name = value' figures that a post script prints."""
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures

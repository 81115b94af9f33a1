"""One bench deck run at several corners at once, for the tests that read its figures."""

import shutil
import subprocess
import sys
from pathlib import Path

from benches import spicerun

ROOT = Path(__file__).resolve().parent.parent


class CornerRuns:
    """Starts the deck at every corner the first time a corner is asked for, one ngspice each,
    and gives each corner's printed figures once its run has ended."""

    def __init__(self, deck, folder, corners):
        self.deck, self.folder, self.corners = Path(deck), Path(folder), list(corners)
        self.runs = {}

    def start(self):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        for corner in self.corners:
            folder = self.folder / corner
            print(f"\nrunning {self.deck.name} at {corner} in {folder}", flush=True)
            self.runs[corner] = subprocess.Popen([sys.executable, "-m", "benches.rundeck", str(self.deck), "--corner", corner,
                                                  "--folder", str(folder), "--minutes", "15"],
                                                 cwd=ROOT, text=True, stdout=subprocess.PIPE,
                                                 stderr=subprocess.PIPE)

    def figures(self, corner):
        """The corner's figures; fails when ngspice is absent or the run fails."""
        if not self.runs:
            self.start()
        run = self.runs[corner]
        stdout, stderr = run.communicate()
        assert run.returncode == 0, f"rundeck failed:\n{stdout}\n{stderr}"
        found = spicerun.measures(stdout)
        print(f"read {len(found)} figures at {corner}", flush=True)
        return found


def figure(found, name):
    assert name in found, f"figure {name} is missing from the deck's output"
    return found[name]

"""Project decks run on stand-in circuits."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OPTIONS = "method=gear reltol=1e-4 gmin=1e-15"


def run_deck(tmp_path, deck, header, replace=None):
    """Run DECK with HEADER after its title, as signoff supplies options and parameters.

    REPLACE maps text of the deck to what stands in for it. Returns the exit code and the log.
    """
    title, body = deck.read_text().split("\n", 1)
    for old, new in (replace or {}).items():
        body = body.replace(old, new)
    path = tmp_path / deck.name
    path.write_text(f"{title}\n.options {OPTIONS}\n{header}" + body.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr

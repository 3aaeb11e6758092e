import os
from pathlib import Path


def run_log(given):
    """The ngspice log a post script reads: the one given, else $SIGNOFF_DIR/run.log, else None."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "run.log" if folder else None

"""Run a plain bench deck at one corner."""

import argparse
import os
import sys
from pathlib import Path

from benches import spicerun


def prepare(folder):
    """Write the corner's header.spice, the blocks' cells.spice and the feedback stage's stand-in into a run
    folder."""
    name, vdd, header = spicerun.context()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(spicerun.cells_netlist())
    (folder / "fb_stage.spice").write_text((spicerun.ROOT / "benches/fb_stage.spice").read_text())
    return name, vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a deck that includes header.spice and cells.spice")
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/DECK_CORNER)")
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    deck = Path(args.deck)
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt_1v20_25c")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/{deck.stem}_{corner}")

    # Run the deck beside its header and cells
    prepare(folder)
    cells = (folder / "cells.spice").read_text()
    source = spicerun.source(cells, spicerun.deck_blocks(deck.read_text(), cells))
    print(f"rundeck: {deck.name} at {corner} in {folder}, figures from {source}", flush=True)
    try:
        log = spicerun.run(deck.read_text(), folder, deck.stem, args.minutes)
    except spicerun.SimulationError as error:
        print(f"rundeck: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if spicerun.MEASURE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

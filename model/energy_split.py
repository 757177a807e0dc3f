#!/usr/bin/env python3
"""Model energy per search against the number of words that match segment one, for a record outside CI."""

import argparse
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import energy  # noqa: E402

SEED = 1622
SEARCHES = 24
MATCHING_WORDS = (0, 4, 8, 16)
FIRST = 0b10110


def read_energies(path):
    """Event energies in joules from the lines NAME_fj = VALUE of a model_energy run."""
    energies = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*(?:model_energy\.)?(\w+)_fj\s*=\s*(\S+)\s*$", line)
        if found:
            energies[found.group(1)] = float(found.group(2)) * 1e-15
    missing = [name for name in energy.event_names() if name not in energies]
    if missing:
        raise energy.ModelError(f"{path} lacks the energies of {', '.join(missing)}")
    return energies


def stream(matching, rng):
    """Stored words of which `matching` share segment one with every key; the rest and the keys'
    segments two and three are random."""
    others = [value for value in range(1 << energy.SEGMENT_BITS) if value != FIRST]
    pattern = []
    for index in range(energy.WORDS):
        first = FIRST if index < matching else rng.choice(others)
        pattern.append(first | rng.randrange(1 << (energy.BITS - energy.SEGMENT_BITS)) << energy.SEGMENT_BITS)
    keys = {edge: FIRST | rng.randrange(1 << (energy.BITS - energy.SEGMENT_BITS)) << energy.SEGMENT_BITS
            for edge in range(1, SEARCHES + 1)}
    return pattern, keys


def split(energies):
    """(matching words, pJ a search) over the steady cycles, after the pipeline has filled."""
    rows = []
    for matching in MATCHING_WORDS:
        pattern, keys = stream(matching, random.Random(SEED + matching))
        counts = energy.count_events(pattern, keys, 3, SEARCHES)
        rows.append((matching, energy.total_energy(counts, energies) / (SEARCHES - 2) * 1e12))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output of a model_energy run (its command.log)")
    arguments = parser.parse_args(argv)
    try:
        energies = read_energies(arguments.run)
    except (OSError, ValueError, energy.ModelError) as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1
    print("words matching segment one, model pJ a search")
    for matching, picojoules in split(energies):
        print(f"{matching:2d} {picojoules:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

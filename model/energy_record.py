#!/usr/bin/env python3
"""Record energy_record, outside CI: the model's energy per search against the macro's for 0, 4, 8 and 16
stored words that match segment one of every key."""

import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from model import energy, energy_bench, energy_split  # noqa: E402
import cases  # noqa: E402
import measure  # noqa: E402

RECORD = "energy_record"
# each stream's seed is this plus its number of matching words
SEED = energy_split.SEED
SEARCHES = energy_bench.REFERENCE_SEARCHES


def record_stream(matching):
    """energy_split's stored words and keys for `matching` words, searched back to back from the wake edge."""
    pattern, keys = energy_split.stream(matching, random.Random(SEED + matching))
    timeline = cases.Timeline()
    cases.startup(timeline)
    searches = [cases.search_record(timeline, pattern, keys[edge]) for edge in sorted(keys)[:SEARCHES]]
    timeline.add(1)
    return timeline, pattern, searches


def worst_agreement(rows):
    """The largest agreement figure of {matching: (model, transistor)}."""
    if not rows:
        raise energy.ModelError("no stream was run")
    return max(energy.agreement_pct(model, transistor) for model, transistor in rows.values())


def main():
    folder, header, netlist, vdd, vddl, corner = energy_bench.signoff_environment()
    streams = {matching: record_stream(matching) for matching in energy_split.MATCHING_WORDS}
    with ThreadPoolExecutor(max_workers=energy_bench.WORKERS) as pool:
        references = {matching: energy_bench.submit_reference(pool, folder / f"matching{matching}", header, netlist,
                                                              stream, SEED + matching)
                      for matching, stream in streams.items()}
        columns, clock = energy_bench.submit_blocks(pool, folder, header, netlist)
        energies, _ = energy_bench.collect_blocks(columns, clock, vdd, vddl)
        runs = {matching: job.result() for matching, job in references.items()}
    rows = {}
    for matching, (waves, _) in runs.items():
        model, transistor, _, cycles = energy_bench.compare(energies, streams[matching], waves, vdd)
        rows[matching] = (model, transistor)
        print(f"model_pj_m{matching} = {model / cycles * 1e12:.6g}")
        print(f"transistor_pj_m{matching} = {transistor / cycles * 1e12:.6g}")
        print(f"agreement_pct_m{matching} = {energy.agreement_pct(model, transistor):.6g}")
    print(f"agreement_pct_worst = {worst_agreement(rows):.6g}")
    print(f"{RECORD}: {corner}, {SEARCHES} searches a stream, seeds {SEED} plus the matching words; model from "
          f"block runs, transistors on the macro with the extracted segment and receiver", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (energy_bench.BenchError, energy.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"{RECORD}: {error}", file=sys.stderr)
        sys.exit(1)

"""Energy per search of the cam16x15 macro, summed from counted events and their block energies."""

from collections import Counter
from dataclasses import dataclass, field

WORDS = 16
BITS = 15
SEGMENT_BITS = 5
SEGMENTS = 3


class ModelError(Exception):
    pass


def segment_value(word, segment):
    return (word >> (SEGMENT_BITS * (segment - 1))) & ((1 << SEGMENT_BITS) - 1)


def ones(value):
    return bin(value).count("1")


# event names, one energy each, per segment where the column's wiring differs
PER_SEGMENT_EVENTS = (
    "line_toggle",             # one global search-line pair changes side: key buffer, driver, both lines
    "driver_idle",             # one driver through a cycle, toggling or not
    "receiver_evaluation",     # one enabled receiver resolves and drives its local line
    "receiver_idle",           # one disabled receiver through a clock cycle
    "receiver_enable_toggle",  # rxen of the column rises or falls: gates, wire and five receivers
    "column_clock",            # the column's precharge clock pulses: gate, buffer, wire, 16 pre inputs
    "column_idle",             # the column's precharge gate with rxen low, clock input only
    "match_line_charge",       # an enabled match line precharged from low
    "sense_match",             # an enabled segment that matches, match line already high
    "sense_miss",              # an enabled segment that misses, match line already high
    "segment_idle",            # a disabled segment through a cycle
    "enable_toggle",           # one word's segment enable rises or falls
)
MACRO_EVENTS = (
    "array_clock",             # the gated array clock: gate, buffer, wire, 15 receivers and 3 gates
    "write_column",            # one column's bit lines driven for a write and restored
    "write_driver_idle",       # one write driver through a cycle
)


def event_names():
    names = [f"{name}_s{segment}" for name in PER_SEGMENT_EVENTS for segment in range(1, SEGMENTS + 1)]
    return names + list(MACRO_EVENTS)


@dataclass
class State:
    """What the controller and the array hold between two clock edges."""
    drive_key: list = field(default_factory=lambda: [0] * SEGMENTS)
    rxen: list = field(default_factory=lambda: [False] * SEGMENTS)
    enables: list = field(default_factory=lambda: [[False] * WORDS for _ in range(SEGMENTS)])
    line_high: list = field(default_factory=lambda: [[False] * WORDS for _ in range(SEGMENTS)])


def pipeline(pattern, searches, first_edge, last_edge):
    """Yields (edge, previous state, state) for every cycle from first_edge to last_edge.

    searches maps a clock edge to the key taken there. A search taken at edge n drives segment one in
    cycle n. Segment two runs in cycle n+1 for the words that matched segment one, with its key
    registered only if some word did (en2 = hit1), and segment three likewise in n+2 (en3 = hit2).
    """
    if len(pattern) != WORDS:
        raise ModelError(f"the pattern holds {len(pattern)} words, not {WORDS}")
    state = State()
    hits = {}
    for edge in range(min([first_edge] + list(searches)), last_edge + 1):
        previous = state
        state = State(drive_key=list(previous.drive_key))

        # segment one
        if edge in searches:
            state.drive_key[0] = segment_value(searches[edge], 1)
            state.rxen[0] = True
            state.enables[0] = [True] * WORDS

        # segments two and three, from the hits of the cycle before
        for segment in (2, 3):
            source = edge - (segment - 1)
            if source not in searches:
                continue
            words = hits.get((source, segment - 1), [False] * WORDS)
            if any(words):
                state.drive_key[segment - 1] = segment_value(searches[source], segment)
                state.rxen[segment - 1] = True
            state.enables[segment - 1] = list(words)

        # evaluation
        for segment in range(1, SEGMENTS + 1):
            enabled = state.enables[segment - 1]
            key = state.drive_key[segment - 1]
            matched = [enabled[word] and segment_value(pattern[word], segment) == key for word in range(WORDS)]
            state.line_high[segment - 1] = matched
            source = edge - (segment - 1)
            if source in searches:
                hits[(source, segment)] = matched

        if edge >= first_edge:
            yield edge, previous, state


def count_events(pattern, searches, first_edge, last_edge, writes=0):
    """Event counts over the cycles that start at first_edge to last_edge, both included."""
    if last_edge < first_edge:
        raise ModelError(f"no cycle between edges {first_edge} and {last_edge}")
    counts = Counter({name: 0 for name in event_names()})
    for _, previous, state in pipeline(pattern, searches, first_edge, last_edge):
        counts["array_clock"] += 1
        counts["write_driver_idle"] += BITS
        for segment in range(1, SEGMENTS + 1):
            index = segment - 1
            suffix = f"_s{segment}"

            toggles = ones(state.drive_key[index] ^ previous.drive_key[index])
            counts["line_toggle" + suffix] += toggles
            counts["driver_idle" + suffix] += SEGMENT_BITS

            if state.rxen[index]:
                counts["receiver_evaluation" + suffix] += SEGMENT_BITS
                counts["column_clock" + suffix] += 1
            else:
                counts["receiver_idle" + suffix] += SEGMENT_BITS
                counts["column_idle" + suffix] += 1
            counts["receiver_enable_toggle" + suffix] += state.rxen[index] != previous.rxen[index]

            for word in range(WORDS):
                enabled = state.enables[index][word]
                counts["enable_toggle" + suffix] += enabled != previous.enables[index][word]
                if not enabled:
                    counts["segment_idle" + suffix] += 1
                    continue
                if not previous.line_high[index][word]:
                    counts["match_line_charge" + suffix] += 1
                if state.line_high[index][word]:
                    counts["sense_match" + suffix] += 1
                else:
                    counts["sense_miss" + suffix] += 1
    counts["write_column"] += writes * BITS
    return counts


def total_energy(counts, energies):
    """Sum of count times energy over every event; energies in any one unit."""
    missing = [name for name, count in counts.items() if count and name not in energies]
    if missing:
        raise ModelError(f"no energy for the events {', '.join(sorted(missing))}")
    return sum(count * energies[name] for name, count in counts.items() if count)


def agreement_pct(model, transistor):
    if transistor <= 0:
        raise ModelError(f"the transistor reference drew {transistor:.4g}, not a positive energy")
    return abs(model - transistor) / transistor * 100


def split_by_event(counts, energies):
    """{event: energy} summed over the segments, in the unit of energies, largest first."""
    parts = {}
    for name, count in counts.items():
        if not count:
            continue
        if name not in energies:
            raise ModelError(f"no energy for the event {name}")
        event = name.rsplit("_s", 1)[0] if name[-3:-1] == "_s" else name
        parts[event] = parts.get(event, 0.0) + count * energies[name]
    return dict(sorted(parts.items(), key=lambda item: -item[1]))

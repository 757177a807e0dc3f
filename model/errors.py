"""Wrong match bits over a long random record, from the sensing margin of one segment."""

import math

import numpy

WORDS = 16
SEGMENTS = 3
SEGMENT_BITS = 5

# random record of searches
RECORD_SEARCHES = 1_000_000
RECORD_SEED = 1615

# searches over which the row counts wrong bits
PROJECTED_SEARCHES = 1e9


class ModelError(Exception):
    pass


# statistics

def q_function(x):
    """Upper tail of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def margin_statistics(margins):
    """Mean and sample sigma of one side's margins, in volts."""
    margins = [float(margin) for margin in margins]
    if len(margins) < 2:
        raise ModelError(f"{len(margins)} margin samples, at least 2 are needed for a sigma")
    if not all(math.isfinite(margin) for margin in margins):
        raise ModelError(f"a margin sample is not a number: {margins}")
    margin_mean = sum(margins) / len(margins)
    margin_sigma = math.sqrt(sum((margin - margin_mean) ** 2 for margin in margins) / (len(margins) - 1))
    return margin_mean, margin_sigma


def supply_sensitivity(margin_raised, margin_lowered, supply_step):
    """dmargin/dvdd from the mean margins with the supply one step above and one step below."""
    return (margin_raised - margin_lowered) / (2.0 * supply_step)


def supply_loss(margin_nominal, margin_raised, margin_lowered):
    """Margin lost to a supply step in its worse direction, never below zero."""
    return max(0.0, margin_nominal - margin_raised, margin_nominal - margin_lowered)


def error_probability(margin_mean, margin_sigma, margin_loss, noise_rms):
    """Probability that one sensed segment lands on the wrong side of its trip point."""
    spread = math.hypot(margin_sigma, noise_rms)
    if spread <= 0.0:
        raise ModelError("neither mismatch nor noise spreads the margin, so no tail can be taken")
    return q_function((margin_mean - margin_loss) / spread)


# search record

def search_record(searches=RECORD_SEARCHES, seed=RECORD_SEED):
    """Matches, one-bit misses and wider misses a search at each segment of the pipeline.

    Every search draws a 15-bit key and 16 stored words. Segment one is sensed for every word, and a
    later segment only for the words that matched every segment before it."""
    if searches < 1:
        raise ModelError(f"a record of {searches} searches")
    generator = numpy.random.default_rng(seed)
    keys = generator.integers(0, 1 << (SEGMENTS * SEGMENT_BITS), size=(searches, 1), dtype=numpy.int64)
    stored = generator.integers(0, 1 << (SEGMENTS * SEGMENT_BITS), size=(searches, WORDS), dtype=numpy.int64)
    difference = keys ^ stored

    record = []
    sensed = numpy.ones(difference.shape, dtype=bool)
    field = (1 << SEGMENT_BITS) - 1
    for segment in range(SEGMENTS):
        bits = (difference >> (segment * SEGMENT_BITS)) & field
        distance = numpy.zeros(bits.shape, dtype=numpy.int64)
        for bit in range(SEGMENT_BITS):
            distance += (bits >> bit) & 1
        record.append({
            "matches": int(numpy.count_nonzero(sensed & (distance == 0))) / searches,
            "near_misses": int(numpy.count_nonzero(sensed & (distance == 1))) / searches,
            "wide_misses": int(numpy.count_nonzero(sensed & (distance > 1))) / searches,
        })
        sensed &= distance == 0
    return record


# projection

def wrong_bits_per_search(record, match_probability, miss_probability):
    """Every wrongly sensed match or one-bit miss is counted as a wrong match bit.

    This overstates segments one and two, where a later segment can still reject a word that was
    wrongly passed on. Misses of two or more bits pull the line down through at least two stacks, far
    below any margin sampled here, and are left out."""
    return sum(segment["matches"] * match_probability + segment["near_misses"] * miss_probability
               for segment in record)


def project(match_margins, miss_margins, supply_margins, supply_step, noise_rms, record,
            searches=PROJECTED_SEARCHES):
    """The model's figures from the measured margins.

    match_margins and miss_margins are per-segment margins at the nominal supply, in volts.
    supply_margins holds, for each side, the mean margins at nominal, raised and lowered supply."""
    sides = {}
    for side, margins in (("match", match_margins), ("miss", miss_margins)):
        margin_mean, margin_sigma = margin_statistics(margins)
        nominal, raised, lowered = supply_margins[side]
        margin_loss = supply_loss(nominal, raised, lowered)
        sides[side] = {
            "margin_mean": margin_mean,
            "margin_sigma": margin_sigma,
            "supply_sensitivity": supply_sensitivity(raised, lowered, supply_step),
            "margin_loss": margin_loss,
            "probability": error_probability(margin_mean, margin_sigma, margin_loss, noise_rms),
        }
    per_search = wrong_bits_per_search(record, sides["match"]["probability"], sides["miss"]["probability"])
    return sides, per_search * searches


def worse_side(sides):
    """The side with the larger error probability, or on a tie the smaller margin."""
    return max(sides, key=lambda side: (sides[side]["probability"], -sides[side]["margin_mean"]))

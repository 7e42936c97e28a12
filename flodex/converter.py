# ------------------------------------------------------------------------------
# converter.py  Codes, comparator slack and phase gaps of converter runs
# ------------------------------------------------------------------------------

import numpy as np

from flodex.waveform import crossings, value_at

CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]
DAC_BITS = [f"dp{bit}" for bit in range(7, -1, -1)]

# Hand-overs that move charge: the first phase must have fallen before the
# second one rises (break before make), or, for bottom-plate sampling, before
# the second one falls. The residue read must also be over before the
# reference rails open and before any DAC bit moves.
HANDOVERS = [
    ("rst_top", "fb", "rise"),
    ("int", "fb", "rise"),
    ("fb", "trk", "fall"),
    ("trk", "conv", "rise"),
    ("conv", "trk", "rise"),
    ("frst", "rs", "rise"),
    ("rs", "int", "rise"),
    ("rs", "rst_top", "rise"),
    ("rs", "conv", "fall"),
    ("rs", "dp", "both"),
]

# A bit that keeps its level through a record has no edge of its own, so the
# DAC bits are judged together.
GROUPS = {"dp": DAC_BITS}

EDGES = {"rise": [True], "fall": [False], "both": [True, False]}


def codes_at_valid(table, vdd, strobe_delay=2e-9):
    """Offset-binary codes read shortly after each rising edge of valid."""
    time = table["time"]
    strobes = crossings(time, table["valid"], vdd / 2, rising=True) + strobe_delay
    strobes = strobes[strobes <= time[-1]]
    codes = np.zeros(strobes.size, dtype=int)
    for name in CODE_BITS:
        bits = value_at(time, table[name], strobes) > vdd / 2
        codes = 2 * codes + bits
    return codes


def comparator_slack(table, vdd, start=0.0):
    """Worst time from a comparator decision to the falling clock edge that captures it.

    A pulse with no decision before the next comparator pulse counts as deciding
    at that next pulse, so it reads as a negative slack.
    """
    time = table["time"]
    pulses = crossings(time, table["cmp_clk"], vdd / 2, rising=True)
    pulses = pulses[pulses >= start]
    captures = crossings(time, table["clk"], vdd / 2, rising=False)
    decisions = np.sort(np.concatenate([
        crossings(time, table["outp"], vdd / 2, rising=True),
        crossings(time, table["outn"], vdd / 2, rising=True),
    ]))
    if pulses.size == 0:
        raise ValueError("no comparator pulse in the record")
    worst = np.inf
    for index, pulse in enumerate(pulses):
        later = captures[captures > pulse]
        if later.size == 0:
            continue
        capture = later[0]
        limit = pulses[index + 1] if index + 1 < pulses.size else time[-1]
        decided = decisions[(decisions > pulse) & (decisions < limit)]
        decision = decided[0] if decided.size else limit
        worst = min(worst, capture - decision)
    if not np.isfinite(worst):
        raise ValueError("no comparator pulse is followed by a capture edge")
    return worst


def phase_gaps(table, vdd, handovers=HANDOVERS, start=0.0):
    """Smallest gap from each phase's falling edge to the edge of the phase after it.

    The edge is "rise", "fall" or "both", and the second phase may name a group
    of signals whose edges count together. An edge of the second phase while the
    first is still high is an overlap and gives a negative gap: the time the
    first phase still has to fall.
    """
    time = table["time"]
    gaps = {}
    for first, second, edge in handovers:
        falls = crossings(time, table[first], vdd / 2, rising=False)
        if edge not in EDGES:
            raise ValueError(f"hand-over {first} to {second}: unknown edge {edge!r}")
        moves = np.sort(np.concatenate([crossings(time, table[name], vdd / 2, rising=rising)
                                        for name in GROUPS.get(second, [second])
                                        for rising in EDGES[edge]]))
        worst = np.inf
        for move in moves[moves >= start]:
            if value_at(time, table[first], move) > vdd / 2:
                after = falls[falls > move]
                gap = -(after[0] - move) if after.size else -(time[-1] - move)
            else:
                before = falls[falls <= move]
                if before.size == 0:
                    continue
                gap = move - before[-1]
            worst = min(worst, gap)
        if not np.isfinite(worst):
            raise ValueError(f"no hand-over from {first} to {second} in the record")
        gaps[f"{first}>{second}"] = worst
    return gaps


def decisions(table, vdd, start=0.0, lead=0.1e-9):
    """Each comparator pulse's input and the decision that the logic captures.

    The input is topp - topn just before the pulse's rising edge. The logic
    takes outp high with outn low at the falling clock edge that ends the
    pulse as "DAC above the input" and anything else as the opposite, so a
    late or balanced latch counts as a negative decision, as it does in the
    SAR register.
    """
    time = table["time"]
    pulses = crossings(time, table["cmp_clk"], vdd / 2, rising=True)
    pulses = pulses[pulses >= start]
    captures = crossings(time, table["clk"], vdd / 2, rising=False)
    if pulses.size == 0:
        raise ValueError("no comparator pulse in the record")
    kept, inputs, positive = [], [], []
    for pulse in pulses:
        later = captures[captures > pulse]
        if later.size == 0:
            continue
        capture = later[0] - lead
        outp = value_at(time, table["outp"], capture) > vdd / 2
        outn = value_at(time, table["outn"], capture) > vdd / 2
        kept.append(pulse)
        inputs.append(value_at(time, table["topp"] - table["topn"], pulse - lead))
        positive.append(outp and not outn)
    if not kept:
        raise ValueError("no comparator pulse is followed by a capture edge")
    return np.array(kept), np.array(inputs), np.array(positive)


def wrong_decisions(table, vdd, margin=0.5e-3, start=0.0):
    """Decisions that go against the sign of the comparator input by more than margin."""
    _, inputs, positive = decisions(table, vdd, start)
    return int(np.sum(positive & (inputs < -margin)) + np.sum(~positive & (inputs > margin)))


def conversion_windows(table, vdd, steps=8, settle=4e-9):
    """Code, first bit trial and settled end of each conversion with a valid code.

    A valid code belongs to the last steps comparator pulses before its edge,
    and its residue has settled settle after the capture edge of the last one.
    """
    time = table["time"]
    codes = codes_at_valid(table, vdd)
    edges = crossings(time, table["valid"], vdd / 2, rising=True)[:codes.size]
    pulses = crossings(time, table["cmp_clk"], vdd / 2, rising=True)
    captures = crossings(time, table["clk"], vdd / 2, rising=False)
    starts, ends = [], []
    for edge in edges:
        trials = pulses[pulses < edge][-steps:]
        if trials.size != steps:
            raise ValueError(f"code valid at {edge * 1e9:.1f} ns: {trials.size} comparator pulses before it, need {steps}")
        last = captures[captures > trials[-1]]
        if last.size == 0 or last[0] + settle > edge:
            raise ValueError(f"code valid at {edge * 1e9:.1f} ns: no settled residue before it")
        starts.append(trials[0])
        ends.append(last[0] + settle)
    return codes, np.array(starts), np.array(ends)


def conversion_readings(table, vdd, lead=0.1e-9):
    """Code, first trial input and final residue voltage of each conversion with a valid code.

    The top plates are read at the first comparator pulse, where the DAC holds
    0x80, and once the last bit trial has settled.
    """
    codes, starts, ends = conversion_windows(table, vdd)
    top = table["topp"] - table["topn"]
    return codes, value_at(table["time"], top, starts - lead), value_at(table["time"], top, ends)


def lowest_plates(table, vdd):
    """Lowest voltage of either top plate from the first bit trial to the residue reading."""
    _, starts, ends = conversion_windows(table, vdd)
    time = table["time"]
    plates = np.minimum(table["topp"], table["topn"])
    lowest = []
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        lowest.append(min(plates[inside].min(initial=np.inf),
                          *value_at(time, plates, [start, end])))
    return np.array(lowest)

# ------------------------------------------------------------------------------
# words.py    Word histories and load spacing of the logic bench
# ------------------------------------------------------------------------------

# A history holds one entry a clk125 edge: the sequencer's state, the railed
# flag it sees, and the names of the events that fire in that word.

# deser loads on the clk250 edge half way between two clk125 edges, 4 ns from
# each less the 50 ps by which the two clocks differ
LOAD_SPACING = 4000            # ps
LOAD_SLACK   = 100             # ps


def runs(history):
    """[state, words, index of the first word] of each run of one state."""
    result = []
    for index, (state, _, _) in enumerate(history):
        if result and result[-1][0] == state:
            result[-1][1] += 1
        else:
            result.append([state, 1, index])
    return result


def run_lengths(history, state):
    return [words for name, words, _ in runs(history) if name == state]


def event_words(history, state, event):
    """Words in `state` from its entry, or from the event before, to each `event`."""
    lengths, count = [], 0
    for name, _, fired in history:
        count = count + 1 if name == state else 0
        if name == state and event in fired:
            lengths.append(count)
            count = 0
    return lengths


def low_before_exit(history, state):
    """Low railed words in a row that end the last run of `state`."""
    count, previous = 0, None
    for name, railed, _ in history:
        if name == state:
            count = 0 if railed or previous != state else count
            count += not railed
        previous = name
    return count


def longest(history, state, railed):
    """Most words in a row in `state` with the flag at `railed`."""
    best = count = 0
    for name, flag, _ in history:
        count = count + 1 if name == state and flag == railed else 0
        best = max(best, count)
    return best


def deser_load(distances, cycles):
    """Verdict and detail from each load edge's distance to the nearest clk125
    edge, in ps, over `cycles` clk250 cycles: one load a word, each half way."""
    faults = []
    if abs(len(distances) - cycles // 2) > 1:
        faults.append(f"{len(distances)} loads in {cycles} clk250 cycles, not one a word")
    near = [distance for distance in distances if abs(distance - LOAD_SPACING) > LOAD_SLACK]
    if near:
        faults.append(f"{len(near)} loads as near as {min(near):.0f} ps to a clk125 edge, "
                      f"not {LOAD_SPACING} +- {LOAD_SLACK} ps")
    if not distances:
        return False, "; ".join(faults) or "no load"
    return not faults, "; ".join(faults) or (f"{len(distances)} loads in {cycles} clk250 cycles, "
                                             f"{min(distances):.0f} to {max(distances):.0f} ps from clk125")

# ==============================================================================
# logic.py  -  stimulus for the logic bench and its per-word log check
# ==============================================================================
"""Files shared with the Icarus harness and the replay of its per-word log.

The log holds one line per clk62 cycle, after the edge that decided the word:

    w cycle state mode pd restart pre post h1 h2 dlev term cal_code cal_en
      cal_swap cal_clk status errors codes_valid pd_now word codes

state, mode, pd and restart are taken before that edge, the rest after it.
A dump adds 'r cycle address value' lines, and the file ends with 'end N'.
"""

import os

import numpy as np

from model import equaliser as eq

# ------------------------------------------------------------------------------
# Sequencer of rx_logic
# ------------------------------------------------------------------------------
STATES        = {0: "RESET", 1: "CAL", 2: "RANGE", 3: "ADAPT", 4: "FROZEN", 5: "FAIL"}
ADAPT, FROZEN = 3, 4
MODE_ADAPT    = 0
CHECK_WORDS   = 64          # clean PRBS words that end a pass
LOSS_FLIPS    = 6           # checker flips in one word that lose the lock
CAL_TIMEOUT   = 1024        # clk62 cycles of each step
RANGE_TIMEOUT = 1024
ADAPT_TIMEOUT = 4160
WORD_NS       = 16.0
TABLE_LINES   = 128
CODES         = 64
LOG_FIELDS    = 22
CLEAR_BIT     = 3           # control register, clear the error count
ADDR_CONTROL  = 1


# ------------------------------------------------------------------------------
# Replica decision table and code files
# ------------------------------------------------------------------------------
def decision_table(threshold, offset=0, rref_open=False, stuck=None):
    """cal_out at each cal_code, cal_swap 0 then 1.

    The replica reads above rref at codes up to `threshold`. The comparator
    offset moves the unswapped search up by `offset` codes and the swapped
    one down. An open rref reads as an infinite reference.
    """
    if stuck is not None:
        return [int(stuck)] * TABLE_LINES
    if rref_open:
        return [0] * CODES + [1] * CODES
    plain = [int(code <= threshold + offset) for code in range(CODES)]
    swapped = [int(code > threshold - offset) for code in range(CODES)]
    return plain + swapped


def write_lines(path, values):
    with open(path, "w") as handle:
        handle.write("".join(f"{int(value)}\n" for value in values))


def read_digits(path, allowed, what, count=None):
    """One integer a line from `allowed`; anything else fails."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: {what} file not found")
    with open(path) as handle:
        lines = handle.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    values = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text.isdigit() or int(text) not in allowed:
            raise ValueError(f"{path}:{number}: '{line}' is not a {what} value")
        values.append(int(text))
    if not values:
        raise ValueError(f"{path}: empty {what} file")
    if count is not None and len(values) != count:
        raise ValueError(f"{path}: {len(values)} lines, expected {count}")
    return values


def read_table(path):
    return read_digits(path, (0, 1), "decision table", TABLE_LINES)


def read_codes(path):
    return read_digits(path, range(eq.CODE_MAX + 1), "code")


# ------------------------------------------------------------------------------
# Per-word log
# ------------------------------------------------------------------------------
def read_log(path):
    """Word lines as integer rows, register dumps and the final cycle."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: log file not found")
    words, dumps, end = [], [], None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if end is not None:
                raise ValueError(f"{path}:{number}: text after the end line")
            try:
                if fields[0] == "w" and len(fields) == LOG_FIELDS:
                    row = [int(v) for v in fields[1:-2]]
                    row += [int(fields[-2], 16), int(fields[-1], 16)]
                    words.append(row)
                elif fields[0] == "r" and len(fields) == 4:
                    dumps.append(tuple(int(v) for v in fields[1:]))
                elif fields[0] == "end" and len(fields) == 2:
                    end = int(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled line '{line.strip()}'") from None
    if end is None:
        raise ValueError(f"{path}: no end line, the simulation stopped early")
    if not words:
        raise ValueError(f"{path}: no word lines")
    cycles = [row[0] for row in words]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise ValueError(f"{path}: word lines skip a cycle")
    return np.array(words, dtype=np.int64), dumps, end


# column of each log field in the rows of read_log
COLUMN = {name: index for index, name in enumerate(
    ("cycle", "state", "mode", "pd", "restart", "pre", "post", "h1", "h2", "dlev", "term",
     "cal_code", "cal_en", "cal_swap", "cal_clk", "status", "errors", "codes_valid",
     "pd_now", "word", "codes"))}


def word_codes(packed):
    return [(int(packed) >> (3 * i)) & 7 for i in range(eq.WORD)]


def word_bits(packed):
    return [(int(packed) >> i) & 1 for i in range(eq.WORD)]


def read_clears(path):
    """Cycles of the action file that write the clear-errors bit."""
    clears = set()
    if path is None:
        return clears
    if not os.path.isfile(path):
        raise ValueError(f"{path}: actions file not found")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: garbled action '{line.strip()}'")
            if fields[1] == "write" and int(fields[2]) == ADDR_CONTROL \
                    and int(fields[3]) >> CLEAR_BIT & 1:
                clears.add(int(fields[0]) + 1)
    return clears


# ------------------------------------------------------------------------------
# PRBS7 checker of rx_prbs
# ------------------------------------------------------------------------------
def prbs_replay(words, count_enable, clears):
    """Lock before each word, clean words and the saturating error count."""
    previous, clean_before, locked = 0, False, False
    errors = 0
    clean, counts = [], []
    for index, packed in enumerate(words):
        bits = word_bits(previous) + word_bits(packed)
        flips = sum(bits[16 + n] ^ bits[10 + n] ^ bits[9 + n] for n in range(eq.WORD))
        quiet = int(packed) == 0
        clean.append(locked and flips == 0 and not quiet)
        if clears[index]:
            errors = 0
        elif count_enable[index] and locked:
            errors = min(errors + flips, 0xFFFF)
        counts.append(errors)
        if clean_before and flips == 0 and not quiet:
            locked = True
        elif flips > LOSS_FLIPS or quiet:
            locked = False
        clean_before = flips == 0 and not quiet
        previous = int(packed)
    return clean, counts


# ------------------------------------------------------------------------------
# Replay of the log against the model's equaliser
# ------------------------------------------------------------------------------
SKIP_LINES = 8      # words before the converter pipeline is filled after reset


def align(logged, sent):
    """Offset of the logged codes in the codes sent, or None."""
    key = logged[:48]
    sent = np.asarray(sent)
    for start in range(0, len(sent) - len(logged) + 1):
        if np.array_equal(sent[start:start + len(key)], key) \
                and np.array_equal(sent[start:start + len(logged)], logged):
            return start
    return None


def segment_schedule(rows):
    """LMS step of each word of a segment, from the state before its edge."""
    steps, adapt_words = [], 0
    for row in rows:
        state = row[COLUMN["state"]]
        if state == ADAPT:
            steps.append(eq.adapt_step(adapt_words) if adapt_words < eq.ADAPT_WORDS
                         else eq.SLOW_STEP)
            adapt_words += 1
        elif state == FROZEN and row[COLUMN["mode"]] == MODE_ADAPT and not row[COLUMN["pd"]]:
            steps.append(eq.SLOW_STEP)
        else:
            steps.append(0)
    return steps


def check(rows, sent, clears=()):
    """Mismatch counts of the log against the model; 0 everywhere passes."""
    result = {"words_checked": 0, "decision_mismatches": 0, "tap_mismatches": 0,
              "code_mismatches": 0, "pass_mismatches": 0, "prbs_mismatches": 0,
              "segments": 0}

    # codes through retiming and deserialiser
    logged = [code for row in rows[SKIP_LINES:] for code in word_codes(row[COLUMN["codes"]])]
    if align(logged, sent) is None:
        result["code_mismatches"] += 1

    # checker and error count
    clear_lines = [row[COLUMN["restart"]] == 1 or row[COLUMN["cycle"]] in clears for row in rows]
    enable = [row[COLUMN["state"]] == FROZEN for row in rows]
    clean, counts = prbs_replay(rows[:, COLUMN["word"]], enable, clear_lines)
    result["prbs_mismatches"] += int(np.sum(np.array(counts) != rows[:, COLUMN["errors"]]))

    starts = [int(i) for i in np.nonzero(rows[:, COLUMN["restart"]] == 1)[0]]
    for number, first in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(rows) - 1
        segment = rows[first + 1:stop + 1]
        if len(segment) < 1:
            continue
        result["segments"] += 1
        start_taps = eq.Taps(*(int(rows[first][COLUMN[n]]) for n in ("pre", "post", "h1", "h2", "dlev")))
        codes = [c for row in segment for c in word_codes(row[COLUMN["codes"]])]
        lookahead = word_codes(rows[stop + 1][COLUMN["codes"]])[0] if stop + 1 < len(rows) else None
        if lookahead is None:
            segment = segment[:-1]
            codes = codes[:-eq.WORD] + codes[-eq.WORD:][:1]
        else:
            codes.append(lookahead)
        steps = segment_schedule(segment)
        model = eq.run(codes, start_taps, lambda k: steps[k] if k < len(steps) else 0)

        # decisions and taps word for word
        for k, row in enumerate(segment):
            decided = model.decisions[eq.WORD * k:eq.WORD * (k + 1)].tolist()
            result["words_checked"] += 1
            result["decision_mismatches"] += int(decided != word_bits(row[COLUMN["word"]]))
            if first + 1 + k == stop and number + 1 < len(starts):
                continue
            taps = tuple(int(row[COLUMN[n]]) for n in ("pre", "post", "h1", "h2", "dlev"))
            result["tap_mismatches"] += int(taps != tuple(model.history[k + 1].as_dict().values()))

        # each pass ends by CHECK_WORDS clean words, or repeats
        adapt = [k for k, row in enumerate(segment) if row[COLUMN["state"]] == ADAPT]
        if adapt and adapt[0] == 0:
            result["pass_mismatches"] += int(start_taps != eq.RESET_TAPS)
        for end in range(eq.ADAPT_WORDS - 1, len(adapt), eq.ADAPT_WORDS):
            line = first + 1 + adapt[end]
            good = all(clean[line - CHECK_WORDS + 1:line + 1])
            after = rows[line + 1][COLUMN["state"]] if line + 1 < len(rows) else None
            if after is not None:
                result["pass_mismatches"] += int((after == FROZEN) != good)
    return result


def training_cycles(rows):
    """clk62 cycles from reset to the first FROZEN state, or None."""
    frozen = np.nonzero((rows[:, COLUMN["status"]] & 7) == FROZEN)[0]
    return int(rows[frozen[0], COLUMN["cycle"]]) if frozen.size else None

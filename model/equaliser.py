# ==============================================================================
# equaliser.py  -  bit-exact FFE, DFE and sign-sign LMS
# ==============================================================================
"""Integer copy of the logic's equaliser, word by word.

Word k holds symbols 16k .. 16k+15, symbol 0 the oldest. The pre-cursor tap of
symbol 16k+15 needs the first code of word k+1, so word k is equalised only
once word k+1 has arrived (one symbol of look-ahead, one word of latency).
Taps are held inside a word and take one LMS step after it.
"""

from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Number formats
# ------------------------------------------------------------------------------
CODE_MAX   = 7              # 3-bit flash, x = 2 c - 7
MAIN       = 16             # fixed main tap
PRE_RANGE  = (-32, 31)      # signed 6-bit
POST_RANGE = (-32, 31)      # signed 6-bit
H_RANGE    = (-64, 63)      # signed 7-bit, h1 and h2
DLEV_RANGE = (0, 255)       # unsigned 8-bit
WORD       = 16             # symbols a word

# ------------------------------------------------------------------------------
# Reset state and adaptation schedule
# ------------------------------------------------------------------------------
RESET_PRE      = 0
RESET_POST     = 0
RESET_H1       = 0
RESET_H2       = 0
RESET_DLEV     = 64         # a cursor of four codes above mid scale
RESET_CODE     = 3          # code history before symbol 0 (x = -1)
RESET_BIT      = 0          # decision history before symbol 0 (b = -1)
FAST_STEP      = 4          # first gear
FAST_WORDS     = 64         # words in the first gear
SLOW_STEP      = 1          # second gear
ADAPT_WORDS    = 1024       # ADAPT length, 16.4 us at 1 GBd
SYMBOL_NS      = 1.0


@dataclass(frozen=True)
class Taps:
    pre:  int = RESET_PRE
    post: int = RESET_POST
    h1:   int = RESET_H1
    h2:   int = RESET_H2
    dlev: int = RESET_DLEV

    def as_dict(self):
        return {"pre": self.pre, "post": self.post, "h1": self.h1, "h2": self.h2,
                "dlev": self.dlev}

    def check(self):
        for name, value, (low, high) in (("pre", self.pre, PRE_RANGE),
                                          ("post", self.post, POST_RANGE),
                                          ("h1", self.h1, H_RANGE),
                                          ("h2", self.h2, H_RANGE),
                                          ("dlev", self.dlev, DLEV_RANGE)):
            if int(value) != value or not low <= value <= high:
                raise ValueError(f"tap {name} = {value} outside [{low}, {high}]")
        return self


RESET_TAPS = Taps()


def adapt_step(word_index):
    """LMS step size for word `word_index` of ADAPT (0 once ADAPT has ended)."""
    if word_index < FAST_WORDS:
        return FAST_STEP
    if word_index < ADAPT_WORDS:
        return SLOW_STEP
    return 0


def training_us():
    return ADAPT_WORDS * WORD * SYMBOL_NS / 1000.0


def sign(value):
    return (value > 0) - (value < 0)


def saturate(value, limits):
    return min(max(value, limits[0]), limits[1])


# ------------------------------------------------------------------------------
# Word engine
# ------------------------------------------------------------------------------
@dataclass
class Result:
    decisions: np.ndarray       # d_n, 0 or 1, one per decided symbol
    y:         np.ndarray       # DFE output
    error:     np.ndarray       # error sign s_n
    taps:      Taps             # taps after the last word
    history:   list             # taps in force for each word, then the final taps


def codes_to_x(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise ValueError("codes must be one-dimensional")
    if codes.size and (codes.min() < 0 or codes.max() > CODE_MAX
                       or np.any(codes != np.round(codes))):
        raise ValueError(f"codes must be integers 0..{CODE_MAX}")
    return [2 * int(c) - CODE_MAX for c in codes]


def run(codes, taps=RESET_TAPS, schedule=None):
    """Equalise a code stream from reset history.

    `schedule(word_index)` gives the LMS step of each word (None keeps the taps
    frozen). Every symbol that has a successor is decided, and only whole words
    adapt, so the last code of the stream is look-ahead only.
    """
    taps = taps.check()
    x = codes_to_x(codes)
    count = len(x) - 1
    decisions = np.zeros(max(count, 0), dtype=np.uint8)
    y_out = np.zeros(max(count, 0), dtype=np.int64)
    s_out = np.zeros(max(count, 0), dtype=np.int8)
    history = []

    x_prev = 2 * RESET_CODE - CODE_MAX
    b1 = 2 * RESET_BIT - 1
    b2 = 2 * RESET_BIT - 1

    pre, post, h1, h2, dlev = taps.pre, taps.post, taps.h1, taps.h2, taps.dlev
    word_index = 0
    for start in range(0, max(count, 0), WORD):
        history.append(Taps(pre, post, h1, h2, dlev))
        stop = min(start + WORD, count)
        vote_pre = vote_post = vote_h1 = vote_h2 = vote_dlev = 0

        for n in range(start, stop):
            # FFE and DFE
            z = pre * x[n + 1] + MAIN * x[n] + post * x_prev
            y = z - h1 * b1 - h2 * b2
            b = 1 if y >= 0 else -1

            # error sign against the data level
            s = 1 if y - dlev * b >= 0 else -1

            vote_pre += s * sign(x[n + 1])
            vote_post += s * sign(x_prev)
            vote_h1 += s * b1
            vote_h2 += s * b2
            vote_dlev += s * b

            decisions[n] = (b + 1) // 2
            y_out[n] = y
            s_out[n] = s
            x_prev = x[n]
            b2, b1 = b1, b

        # one step a word, whole words only
        step = schedule(word_index) if schedule is not None else 0
        if step and stop - start == WORD:
            pre = saturate(pre - step * sign(vote_pre), PRE_RANGE)
            post = saturate(post - step * sign(vote_post), POST_RANGE)
            h1 = saturate(h1 + step * sign(vote_h1), H_RANGE)
            h2 = saturate(h2 + step * sign(vote_h2), H_RANGE)
            dlev = saturate(dlev + step * sign(vote_dlev), DLEV_RANGE)
        word_index += 1

    final = Taps(pre, post, h1, h2, dlev)
    history.append(final)
    return Result(decisions, y_out, s_out, final, history)


def train(codes, taps=RESET_TAPS):
    """ADAPT from `taps` over the stream; it needs ADAPT_WORDS whole words."""
    needed = ADAPT_WORDS * WORD + 1
    if len(codes) < needed:
        raise ValueError(f"training needs {needed} codes, got {len(codes)}")
    return run(codes[:needed], taps, adapt_step)


def frozen(codes, taps):
    return run(codes, taps, None)

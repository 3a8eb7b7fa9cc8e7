import numpy as np

WORD_BITS = 16
FULL = (1 << WORD_BITS) - 1


class StreamError(RuntimeError):
    pass


def pack(bits):
    """A word from WORD_BITS bits in time order; bit 0 is the earliest."""
    bits = np.asarray(bits)
    if bits.shape != (WORD_BITS,) or not np.all((bits == 0) | (bits == 1)):
        raise StreamError(f"a word takes {WORD_BITS} bits of 0 and 1, got {bits!r}")
    return int(np.dot(bits.astype(np.int64), 1 << np.arange(WORD_BITS)))


def unpack(word):
    if not 0 <= int(word) <= FULL:
        raise StreamError(f"{word} is not a {WORD_BITS}-bit word")
    return ((int(word) >> np.arange(WORD_BITS)) & 1).astype(np.uint8)


def word_table(decisions):
    """Every word a periodic stream can give: entry s starts at bit s."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1:
        raise StreamError("a stream is one row of decisions")
    return word_tables(decisions[None])[0]


def word_tables(decisions):
    """word_table of each row."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.size == 0:
        raise StreamError("a stream needs at least one decision")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise StreamError("a stream holds a value other than 0 and 1")

    # each word from its two halves, each half from its quarters, and so on down to single bits
    size = decisions.shape[1]
    words = decisions[:, np.arange(size + WORD_BITS - 1) % size].astype(np.int64)
    width = 1
    while width < WORD_BITS:
        words = words[:, :-width] | words[:, width:] << width
        width *= 2
    return words


def prbs7_clean(decisions):
    """Whether a periodic stream is PRBS7 at some alignment, with no error.

    Every bit must follow b[n] = b[n-6] xor b[n-7] around the period, and the
    stream must not be all zeros, which satisfies the recursion too.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1:
        raise StreamError("a stream is one row of decisions")
    return bool(prbs7_clean_rows(decisions[None])[0])


def prbs7_clean_rows(decisions):
    """prbs7_clean of each row."""
    decisions = np.asarray(decisions).astype(np.uint8)
    if decisions.ndim != 2 or decisions.shape[1] % 127:
        raise StreamError(f"a PRBS7 stream is a whole number of periods long, got {decisions.shape[-1]} bits")
    wrapped = np.concatenate([decisions[:, -7:], decisions], axis=1)
    predicted = wrapped[:, 1:-6] ^ wrapped[:, :-7]
    return decisions.any(axis=1) & np.all(predicted == decisions, axis=1)


MASK64 = (1 << 64) - 1


def noise(seed, edges):
    """Fixed pseudo-random words, one for each edge (splitmix64, low bits)."""
    words = []
    for edge in edges:
        value = (int(edge) * 0xBF58476D1CE4E5B9 + seed * 0x9E3779B97F4A7C15 + 0x94D049BB133111EB) & MASK64
        value = ((value ^ (value >> 30)) * 0xBF58476D1CE4E5B9) & MASK64
        value = ((value ^ (value >> 27)) * 0x94D049BB133111EB) & MASK64
        words.append((value ^ (value >> 31)) & FULL)
    return np.array(words, dtype=np.int64)


class DqStream:
    """A running bit pointer into the decided stream of one DQ.

    The DRAM pattern runs without a break, so the bit at time n reads entry
    n mod period of the current stream, and the word at core edge k starts at
    bit WORD_BITS * k + phase. The phase is the deserialiser's word boundary at
    power-up (it has no reset). A new stream or a slip takes over at a later
    edge; the words before it are noise from a fixed seed, as the delay line and
    the word boundary settle. words() changes nothing, so words can be read ahead
    and read again after a change.
    """

    def __init__(self, phase=0, seed=0):
        self.phase = int(phase)
        self.seed = int(seed)
        self.table = None
        self.pending = None          # (table, phase, due edge, noise word)
        self.held = None

    def _settle(self, edge):
        if self.pending is not None and edge >= self.pending[2]:
            self.table, self.phase = self.pending[:2]
            self.pending = None

    def latest(self):
        """The stream and phase that hold once every change has settled."""
        return self.pending[:2] if self.pending else (self.table, self.phase)

    def set_stream(self, table, edge, latency):
        """Words from edge + latency on come from table; those before are noise."""
        table = np.asarray(table)
        if table.ndim != 1 or table.size == 0:
            raise StreamError("an empty word table")
        if latency < 0:
            raise StreamError("latency must not be negative")
        if self.table is None and self.pending is None:
            self.table = table
            return
        self._settle(edge)
        self.pending = (table, self.latest()[1], edge + latency, int(noise(self.seed, [edge + latency])[0]))

    def slip(self, edge, latency):
        """The word boundary moves one bit later from edge + latency on."""
        if self.table is None:
            raise StreamError("no stream set")
        self._settle(edge)
        table, phase = self.latest()
        self.pending = (table, phase + 1, edge + latency, int(noise(self.seed, [edge + latency])[0]))

    def hold(self, level):
        """Stick the DQ at 0 or 1, as a short at the pad would."""
        if level not in (None, 0, 1):
            raise StreamError(f"a DQ holds 0 or 1, not {level!r}")
        self.held = level

    def word(self, edge):
        return int(self.words(edge, 1)[0])

    def words(self, first, count):
        """The words at edges first .. first + count - 1."""
        if self.held is not None:
            return np.full(count, FULL if self.held else 0, dtype=np.int64)
        if self.table is None:
            raise StreamError("no stream set")
        starts = WORD_BITS * np.arange(count)
        if self.pending is None:
            return self.table[(starts + WORD_BITS * first + self.phase) % self.table.size]

        # One noise word holds until the change settles: the core ignores these words, and a
        # still input keeps Icarus from evaluating the checkers on them.
        table, phase, due, settling = self.pending
        settled = min(max(due - first, 0), count)
        found = np.full(count, settling, dtype=np.int64)
        found[settled:] = table[(starts[settled:] + WORD_BITS * first + phase) % table.size]
        return found

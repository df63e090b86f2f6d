# ============================================================================
# prbs.py    PRBS7 stream, PAM4 Gray mapping and demux words
# ============================================================================

PRBS7_PERIOD = 127

SYMBOLS_PER_PHASE = 4
PHASES = 2
SLICERS = 3
SYMBOLS_PER_WORD = PHASES * SYMBOLS_PER_PHASE
SYMBOLS_PER_OUTPUT_WORD = 2 * SYMBOLS_PER_WORD

GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {level: bits for bits, level in GRAY_TO_LEVEL.items()}


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

def prbs7_bits(n, state=0x7F):
    """Bits b[k] = b[k-6] xor b[k-7]; state bit 0 holds b[-1], bit 6 holds b[-7]."""
    if not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be a nonzero 7-bit value, got {state:#x}")
    history = [(state >> (6 - k)) & 1 for k in range(7)]
    bits = []
    for _ in range(n):
        bit = history[-6] ^ history[-7]
        history = history[1:] + [bit]
        bits.append(bit)
    return bits


def pam4_symbols(n, state=0x7F):
    """PAM4 levels from consecutive PRBS7 bit pairs, first bit as Gray MSB."""
    bits = prbs7_bits(2 * n, state)
    return [gray_to_level(bits[2 * k], bits[2 * k + 1]) for k in range(n)]


# ----------------------------------------------------------------------------
# Gray map and thermometer
# ----------------------------------------------------------------------------

def gray_to_level(msb, lsb):
    return GRAY_TO_LEVEL[(msb, lsb)]


def level_to_gray(level):
    return LEVEL_TO_GRAY[level]


def thermometer(level):
    """Slicer decisions (t0, t1, t2) against the low, middle and high thresholds."""
    if level not in LEVEL_TO_GRAY:
        raise ValueError(f"PAM4 level must be 0..3, got {level}")
    return (int(level >= 1), int(level >= 2), int(level >= 3))


def thermometer_to_gray(t0, t1, t2):
    """Gray bits (MSB, LSB); any single slicer flip changes exactly one bit."""
    return (t1, t0 ^ t2)


def thermometer_to_level(t0, t1, t2):
    return gray_to_level(*thermometer_to_gray(t0, t1, t2))


# ----------------------------------------------------------------------------
# Demux words at 250 MHz
# ----------------------------------------------------------------------------

def therm_index(phase, slicer, d):
    return phase * 12 + slicer * 4 + d


def symbol_slot(j):
    """(phase, d) of symbol j of a word, oldest first."""
    return j % PHASES, j // PHASES


def demux_word(levels):
    """Thermometer word therm[23:0] holding eight levels, oldest first."""
    if len(levels) != SYMBOLS_PER_WORD:
        raise ValueError(f"a demux word holds {SYMBOLS_PER_WORD} symbols, got {len(levels)}")
    therm = 0
    for j, level in enumerate(levels):
        phase, d = symbol_slot(j)
        for slicer, bit in enumerate(thermometer(level)):
            therm |= bit << therm_index(phase, slicer, d)
    return therm


def demux_levels(therm):
    """Eight levels of a thermometer word, oldest first."""
    levels = []
    for j in range(SYMBOLS_PER_WORD):
        phase, d = symbol_slot(j)
        t0, t1, t2 = ((therm >> therm_index(phase, slicer, d)) & 1 for slicer in range(SLICERS))
        levels.append(thermometer_to_level(t0, t1, t2))
    return levels


def demux_words(levels, errors=None):
    """(therm, err) pairs for a level list whose length is a multiple of eight."""
    if len(levels) % SYMBOLS_PER_WORD:
        raise ValueError(f"symbol count {len(levels)} is not a multiple of {SYMBOLS_PER_WORD}")
    count = len(levels) // SYMBOLS_PER_WORD
    errors = [0] * count if errors is None else list(errors)
    if len(errors) != count:
        raise ValueError(f"{count} words need {count} error values, got {len(errors)}")
    return [(demux_word(levels[SYMBOLS_PER_WORD * k:SYMBOLS_PER_WORD * (k + 1)]), errors[k] & 0x3)
            for k in range(count)]


# ----------------------------------------------------------------------------
# Output words at 125 MHz
# ----------------------------------------------------------------------------

def output_levels(word):
    """Sixteen levels of a 32-bit output word, oldest in word[31:30]."""
    levels = []
    for k in range(SYMBOLS_PER_OUTPUT_WORD):
        shift = 30 - 2 * k
        levels.append(gray_to_level((word >> (shift + 1)) & 1, (word >> shift) & 1))
    return levels


def output_word(levels):
    if len(levels) != SYMBOLS_PER_OUTPUT_WORD:
        raise ValueError(f"an output word holds {SYMBOLS_PER_OUTPUT_WORD} symbols, got {len(levels)}")
    word = 0
    for level in levels:
        msb, lsb = level_to_gray(level)
        word = (word << 2) | (msb << 1) | lsb
    return word

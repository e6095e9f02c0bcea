"""Pseudo-random gray levels from a 16-bit Fibonacci LFSR."""

SEED = 0xACE1
LOW = 0.2
FULL_SCALE = 1.3
CODES = 255


def lfsr_step(state):
    """One shift of x^16 + x^14 + x^13 + x^11 + 1: taps at bits 0, 2, 3 and 5, new bit into bit 15."""
    feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (feedback << 15)


def lfsr_states(count, seed=SEED):
    states = []
    state = seed
    for _ in range(count):
        state = lfsr_step(state)
        states.append(state)
    return states


def codes(count, seed=SEED):
    """Top 8 bits of the state after each step."""
    return [state >> 8 for state in lfsr_states(count, seed)]


def level(code):
    return LOW + FULL_SCALE * code / CODES


def levels(count, seed=SEED):
    return [level(code) for code in codes(count, seed)]

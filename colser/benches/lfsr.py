"""PRBS7 reference sequence."""


def prbs7(first, count):
    """Serial output s[n] = s[n-6] xor s[n-7], continued from its first seven bits."""
    bits = [int(b) for b in first]
    if len(bits) != 7 or any(b not in (0, 1) for b in bits):
        raise ValueError("the sequence starts from exactly seven bits of 0 or 1")
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def period(bits, start=7):
    """Least period of a sequence after its first bits, or None if none repeats."""
    tail = bits[start:]
    for length in range(1, len(tail) // 2 + 1):
        if all(tail[i] == tail[i + length] for i in range(len(tail) - length)):
            return length
    return None


def errors(measured):
    """Bits of a measured serial stream that break the recurrence."""
    return sum(1 for n in range(7, len(measured)) if measured[n] != measured[n - 6] ^ measured[n - 7])

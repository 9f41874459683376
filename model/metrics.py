import numpy as np

CHIP_FILE_TITLE = "tattlepair chips"


def fractional_hamming_distance(first, second):
    first, second = np.asarray(first, dtype=bool), np.asarray(second, dtype=bool)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise ValueError(f"chips of shapes {first.shape} and {second.shape} can't be compared")
    return float(np.count_nonzero(first != second)) / first.size


def inter_chip_fhd_values(bits):
    """Fractional Hamming distance of every pair of chips (rows of bits)."""
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[0] < 2 or bits.shape[1] == 0:
        raise ValueError(f"need two chips or more, got an array of shape {bits.shape}")
    ones = bits.astype(np.float64)
    zeros = 1.0 - ones

    # distance matrix from two products: bits set in one chip and clear in the other
    distance = ones @ zeros.T + zeros @ ones.T
    upper = np.triu_indices(bits.shape[0], k=1)
    return distance[upper] / bits.shape[1]


def mean_inter_chip_fhd(bits):
    """Mean fractional Hamming distance over every pair of chips."""
    return float(inter_chip_fhd_values(bits).mean())


def bit_error_rate(enrolled, read):
    enrolled, read = np.asarray(enrolled, dtype=bool), np.asarray(read, dtype=bool)
    if enrolled.shape != read.shape or enrolled.size == 0:
        raise ValueError(f"reads of shapes {enrolled.shape} and {read.shape} can't be compared")
    return float(np.count_nonzero(enrolled != read)) / enrolled.size


def worst(rates):
    """Name and value of the largest rate."""
    if not rates:
        raise ValueError("no rates to choose from")
    name = max(rates, key=lambda key: rates[key])
    return name, rates[name]


def shannon_entropy(probability):
    p = float(probability)
    if not 0.0 <= p <= 1.0:
        raise ValueError(f"probability {p} lies outside 0 to 1")
    if p in (0.0, 1.0):
        return 0.0
    return float(-p * np.log2(p) - (1.0 - p) * np.log2(1.0 - p))


def pooled_entropy(bits):
    bits = np.asarray(bits, dtype=bool)
    if bits.size == 0:
        raise ValueError("no bits")
    return shannon_entropy(np.count_nonzero(bits) / bits.size)


def write_chips(path, bits):
    bits = np.asarray(bits, dtype=bool)
    chips, width = bits.shape
    with open(path, "w") as handle:
        handle.write(f"{CHIP_FILE_TITLE} {chips} {width}\n")
        for chip in bits:
            handle.write("".join("1" if bit else "0" for bit in chip) + "\n")


def read_chips(path):
    """Chips written by write_chips; a short, long or garbled file raises ValueError."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    title = lines[0].split()
    if len(title) != 4 or " ".join(title[:2]) != CHIP_FILE_TITLE:
        raise ValueError(f"{path}: not a chip file")
    try:
        chips, width = int(title[2]), int(title[3])
    except ValueError:
        raise ValueError(f"{path}: garbled title line") from None
    body = lines[1:]
    if len(body) != chips:
        raise ValueError(f"{path}: {len(body)} chips, the title says {chips}")
    bits = np.zeros((chips, width), dtype=bool)
    for index, line in enumerate(body):
        if len(line) != width or set(line) - {"0", "1"}:
            raise ValueError(f"{path}: chip {index} is not {width} bits of 0 and 1")
        bits[index] = [character == "1" for character in line]
    return bits

# Made-up 8-bit placement for the model's tests

BINARY_BITS = 4
SEGMENTS = 15
SEGMENT_UNITS = 16


def placement():
    """A 16 by 16 grid filled column by column in code order, the last cell spare."""
    lines = [f"A{bit}" for bit in range(BINARY_BITS) for _ in range(2**bit)]
    lines += [f"S{segment}" for segment in range(SEGMENTS) for _ in range(SEGMENT_UNITS)]
    cells = [(row, column) for column in range(16) for row in range(16)]
    return dict(zip(cells, lines + [None]))

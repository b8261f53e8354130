# ============================================================================
# docblock.py            generated blocks between document markers
# ============================================================================

import textwrap
from pathlib import Path

WIDTH = 106


def fill(parts, width=WIDTH):
    """Lines joined, prose wrapped, and tables, lists, markers and blank lines kept whole."""
    kept = ("|", "- ", "<!--")
    return "\n".join(line if not line or line.startswith(kept) else textwrap.fill(line, width)
                     for line in parts) + "\n"


def replace_between(path, begin, end, block, error):
    """Write block in place of the part from begin to end, both markers included."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: missing") from None
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise error(f"{path}: needs exactly one pair of markers '{begin}' and '{end}'")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    path.write_text(head + block + tail)

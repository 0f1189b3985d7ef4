"""Tables of the generated records"""


def rst_table(header, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    return [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule,
            *["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows], rule]

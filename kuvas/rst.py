# ------------------------------------------------------------------------------
# rst.py    Simple reStructuredText tables of the generated reports
# ------------------------------------------------------------------------------

def table(caption, header, rows):
    """Lines of a simple table introduced by one sentence."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [caption, "", rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]

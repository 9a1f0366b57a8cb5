"""Tables of the generated documents."""


def table(header, rows):
    """A Markdown table; a | inside a cell is escaped so that it stays one cell."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)

"""Paragraphs and simple tables of the generated reStructuredText pages."""

import re
import textwrap


def paragraph(text):
    # keep inline literals on one line
    kept = re.sub(r"``[^`]+``", lambda match: match.group().replace(" ", "\0"), text)
    return [line.replace("\0", " ") for line in textwrap.wrap(kept, 100, break_on_hyphens=False)] + [""]


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda items: "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]

"""Generated parts of the documents, between a begin line and an end line."""

from __future__ import annotations


def replace_between(document: str, begin: str, end: str, text: str) -> str | None:
    """The document with everything from its begin line to its end line replaced by text, or None
    where it doesn't hold exactly one of each, in that order."""
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        return None
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return head + text + tail

"""Figures from the logic bench's and the reset test's console output."""

import re

CASE_LINE = re.compile(r"^case (\S+): failures = (\d+)\s*$")
RESET_LINE = re.compile(r"^unknown_outputs = (\d+)\s*$")


class LogError(ValueError):
    pass


def case_failures(text):
    """Return (case name, failed checks, failure lines) from one run of the logic bench."""
    found = [CASE_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogError(f"expected one 'case NAME: failures = N' line, found {len(found)}")
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    count = int(found[0].group(2))
    if count != len(failed):
        raise LogError(f"the bench counts {count} failures but prints {len(failed)}")
    return found[0].group(1), count, failed


def unknown_outputs(text):
    """Return the count of outputs that the reset test saw unknown."""
    found = [RESET_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogError(f"expected one 'unknown_outputs = N' line, found {len(found)}")
    return int(found[0].group(1))

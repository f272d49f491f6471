# ----------------------------------------------------------------------------
# headers.py    crossing model headers with the passives swapped
# ----------------------------------------------------------------------------

import os
import re

PASSIVE_CORNERS = ("low", "high")
PARAMETERS = re.compile(r"(continuous/parameters_(res|cap)_)(low|nom|high)(\.spice)\s*$")
RESCAP = re.compile(r"(rescap/res_)(low|typical|high)(__cap_)(low|typical|high)((__lin)?\.spice)\s*$")


class HeaderError(Exception):
    """A header that can't be swapped to the asked corner."""


def swap_passives(text, corner, title, check_files=True):
    """Return `text` with res_high_po and cap_mim_m3_1 moved to `corner`.

    The header must hold exactly one parameter file for each of res and cap,
    and the two rescap files (plain and __lin), all at the opposite corner,
    so that a swap that touches nothing, or starts from the wrong corner,
    fails instead of giving another corner's models.
    """
    if corner not in PASSIVE_CORNERS:
        raise HeaderError(f"passive corner {corner!r} is not one of {PASSIVE_CORNERS}")
    opposite = PASSIVE_CORNERS[1 - PASSIVE_CORNERS.index(corner)]

    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise HeaderError("header has no title line")
    out = [f"* {title}"]
    found = {"res": 0, "cap": 0, "rescap": 0}
    for line in lines[1:]:
        parameters = PARAMETERS.search(line)
        rescap = RESCAP.search(line)
        if parameters:
            kind, was = parameters.group(2), parameters.group(3)
            if was != opposite:
                raise HeaderError(f"{kind} is at {was}, expected {opposite} before the swap: {line}")
            line = line[:parameters.start(3)] + corner + line[parameters.end(3):]
            found[kind] += 1
        elif rescap:
            if rescap.group(2) != opposite or rescap.group(4) != opposite:
                raise HeaderError(f"rescap file is not at res and cap {opposite}: {line}")
            line = (line[:rescap.start(2)] + corner + line[rescap.end(2):rescap.start(4)]
                    + corner + line[rescap.end(4):])
            found["rescap"] += 1
        elif re.search(r"parameters_(res|cap)_|rescap/res_", line):
            raise HeaderError(f"unrecognised passive line: {line}")
        out.append(line)

    if found != {"res": 1, "cap": 1, "rescap": 2}:
        raise HeaderError(f"passive lines found {found}, expected one res, one cap and two rescap")
    swapped = "\n".join(out) + "\n"
    if check_files:
        for path in re.findall(r"^\.include\s+(\S+)", swapped, re.MULTILINE):
            if not os.path.isfile(path):
                raise HeaderError(f"swapped header names a missing file {path}")
    return swapped


def passives(text):
    """(res, cap) corners named by a header's parameter files."""
    found = {}
    for line in text.splitlines():
        match = PARAMETERS.search(line)
        if match:
            if match.group(2) in found:
                raise HeaderError(f"two {match.group(2)} parameter files")
            found[match.group(2)] = match.group(3)
    if set(found) != {"res", "cap"}:
        raise HeaderError(f"header names {sorted(found)} parameter files, expected res and cap")
    return found["res"], found["cap"]


def temperature(text):
    """Temperature of a header's one .temp line, in degrees C."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise HeaderError(f"header has {len(found)} .temp lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise HeaderError(f".temp {found[0]!r} is not a number") from None
    return value

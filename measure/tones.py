import re

from .waveform import MeasureError

TONE = re.compile(r"(?im)^\.param\s+frf\s*=\s*\S+\s*$")
TABLE = re.compile(r"(?im)^(\s*wrdata\s+)(\w+)\.dat\b")


def one_tone_body(text, rf, index):
    """A deck's body, without its title and .end, set to one RF tone and writing its own numbered table."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise MeasureError("the deck is empty")
    body = "\n".join(lines[1:])
    if len(TONE.findall(body)) != 1:
        raise MeasureError("the deck needs exactly one line .param frf=...")
    if len(TABLE.findall(body)) != 1:
        raise MeasureError("the deck needs exactly one wrdata line")
    body = TONE.sub(f".param frf={rf:.6g}", body)
    body = TABLE.sub(lambda found: f"{found.group(1)}{found.group(2)}{index}.dat", body)
    return re.sub(r"(?im)^\.end\s*$", "", body).rstrip() + "\n"

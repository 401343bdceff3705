"""Gate lengths of every transistor in spice/"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DEVICES = ROOT / "spice" / "devices.sp"
GATE_LENGTH = 20e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def log(message):
    print(f"device lengths: {message}", file=sys.stderr, flush=True)


def spice_value(text):
    """Return a SPICE number such as 20n, 2e-8 or 0.02u, or raise ValueError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(path):
    """Return (line number, text) of each statement, with continuations joined and comments cut."""
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = re.split(r"\s\$|^\$|;", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def parameters(tokens):
    return {key.lower(): value for key, value in
            (token.split("=", 1) for token in tokens if "=" in token)}


def wrappers(path=DEVICES):
    """Return {name: default gate length} for each transistor wrapper in devices.sp."""
    found, name, default = {}, None, None
    for number, text in statements(path):
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            name, default = tokens[1].lower(), parameters(tokens[2:]).get("l")
        elif head == ".ends":
            name = None
        elif name and head[0] in "nm":
            if default is None:
                raise ValueError(f"{path}:{number} wrapper {name} has no default l")
            found[name] = spice_value(default)
    if not found:
        raise ValueError(f"{path} defines no transistor wrapper")
    return found


def long_devices(path, known):
    """Return (name, line, length) for every transistor in path whose gate is not 20 nm."""
    bad = []
    for number, text in statements(path):
        tokens = text.split()
        head = tokens[0]
        if head.startswith("."):
            continue
        given = parameters(tokens[1:])
        positional = [token for token in tokens[1:] if "=" not in token]
        if head[0] in "Xx" and positional and positional[-1].lower() in known:
            value = given.get("l")
            length = known[positional[-1].lower()] if value is None else spice_value(value)
        elif head[0] in "NnMm":
            value = given.get("l")
            if value is None:
                raise ValueError(f"{path}:{number} device {head} gives no l")
            if value.startswith("{"):
                continue
            length = spice_value(value)
        else:
            continue
        if abs(length - GATE_LENGTH) > 1e-12:
            bad.append((head, number, length))
    return bad


def test_wrappers_default_to_the_kit_length():
    found = wrappers()
    log(f"{len(found)} wrappers in devices.sp")
    assert {"nfet", "pfet"} <= set(found)
    assert all(abs(length - GATE_LENGTH) < 1e-12 for length in found.values())


def test_case_finds_exactly_the_long_devices():
    bad = long_devices(CASES / "device_lengths.sp", wrappers())
    log(f"case: {bad}")
    assert [(name, round(length * 1e9)) for name, _, length in bad] == [
        ("Xlong_keeper", 60), ("Xlong_continued", 60)]


def test_values_are_read_in_every_form():
    assert spice_value("20n") == pytest.approx(20e-9)
    assert spice_value("2e-8") == pytest.approx(20e-9)
    assert spice_value("0.06u") == pytest.approx(60e-9)
    assert spice_value("60nm") == pytest.approx(60e-9)


def test_garbled_length_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nXbad d g s b nfet nfin=1 l=sixty\n")
    with pytest.raises(ValueError):
        long_devices(deck, wrappers())


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        long_devices(tmp_path / "none.sp", wrappers())


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.sp")), ids=lambda path: path.name)
def test_every_device_is_at_the_kit_length(path):
    bad = long_devices(path, wrappers())
    log(f"{path.name}: {len(bad)} devices off 20 nm")
    assert not bad, "gates other than 20 nm: " + ", ".join(
        f"{name} (line {line}, {length * 1e9:g} nm)" for name, line, length in bad)

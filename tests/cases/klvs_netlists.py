"""LVS inputs for the KLayout LVS tests."""

import random
import re
from pathlib import Path

from pegab import kit


def widened(text, device, steps=1):
    """The netlist with one MOS instance wider by whole grid steps."""
    step = kit.grid() * steps * 1e-6
    pattern = re.compile(rf"^({re.escape(device)}\s.*?\sw=)(\{{[^}}]*\}}|\S+)", re.M | re.I)

    def wider(match):
        value = match.group(2)
        inner = value[1:-1] if value.startswith("{") else value
        return f"{match.group(1)}{{{inner}+{step:.6g}}}"

    text, count = pattern.subn(wider, text)
    assert count == 1, f"expected one device {device}, found {count}"
    return text


def without_tap(text):
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not re.match(r"^R\S*\s.*\b[pn]tap1\b", line, re.I)]
    assert len(kept) == len(lines) - 1, "expected one tap line"
    return "".join(kept)


def garbled(path, size=4096, seed=13):
    Path(path).write_bytes(random.Random(seed).randbytes(size))
    return Path(path)


def truncated(source, path):
    data = Path(source).read_bytes()
    Path(path).write_bytes(data[: len(data) // 2])
    return Path(path)

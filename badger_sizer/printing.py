import math
import re

# Every figure of a committed generated file is printed here. A result that is zero on one host can
# come out as -1e-15 on another, so a figure that rounds to zero prints without a sign. Rounding is
# that of Python's format: the stored binary value goes to the nearest printed figure, and an exact
# half goes to the even digit (0.125 prints 0.12, 0.375 prints 0.38, 2.5 prints 2).

NUMBER = re.compile(r"(?<![\w.])([-+]?\d+(?:\.\d+)?(?:[eE][-+]\d+)?)(?!\w)(?!\.\d)")


def _unsigned_zero(text):
    if text[:1] in "+-" and not text.strip("+-0."):
        return text[1:]
    return text


def fixed(value, decimals, sign=False):
    """value with a fixed number of decimal places, and a + on a positive figure when sign is set"""
    text = format(float(value), f"{'+' if sign else ''}.{decimals}f")
    return _unsigned_zero(text)


def significant(value, digits=6, decimals=6):
    """value to the given significant digits but no finer than decimals places, trailing zeros dropped"""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot print {value} as a figure")
    if value == 0:
        return "0"
    places = min(decimals, max(0, digits - math.floor(math.log10(abs(value))) - 1))
    text = _unsigned_zero(format(value, f".{places}f"))
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


# COMPARISON OF A COMMITTED FILE WITH A FRESH RUN

def _last_digit(text):
    mantissa, _, exponent = text.lower().partition("e")
    places = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - places)


def _is_integer(text):
    return "." not in text and "e" not in text.lower()


def differences(committed, fresh):
    """where fresh differs from committed, as (line, committed, fresh) of each piece that differs

    Words and integers must match exactly. A number with a decimal point or an exponent may differ by
    one unit of its last printed digit, taken on the side that prints more digits.
    """
    found = []
    committed_lines, fresh_lines = committed.splitlines(), fresh.splitlines()
    if len(committed_lines) != len(fresh_lines) or committed.endswith("\n") != fresh.endswith("\n"):
        found.append((0, f"{len(committed_lines)} lines", f"{len(fresh_lines)} lines"))
    for number, (old, new) in enumerate(zip(committed_lines, fresh_lines), start=1):
        old_pieces, new_pieces = NUMBER.split(old), NUMBER.split(new)
        if len(old_pieces) != len(new_pieces):
            found.append((number, old, new))
            continue
        for index, (before, after) in enumerate(zip(old_pieces, new_pieces)):
            if before == after:
                continue
            is_number = index % 2 == 1
            if not is_number or (_is_integer(before) and _is_integer(after)):
                found.append((number, before, after))
                continue
            # the slack covers the binary error of the two parsed decimals only
            unit = min(_last_digit(before), _last_digit(after))
            if not abs(float(before) - float(after)) <= unit * (1 + 1e-9):
                found.append((number, before, after))
    return found


def difference_text(committed, fresh):
    """a message naming the first differences, or an empty string when fresh matches committed"""
    found = differences(committed, fresh)
    return "\n".join(f"line {line}: {before!r} against {after!r}" for line, before, after in found[:10])

# ==============================================================================
# training.py  flip tables and the lane's training rule
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

CODES = 8
BITS = 4064                     # 127 words of 32 bits, 32 PRBS7 periods
WORDS = 127
TRIMS = 512
NEVER = 512                     # flip code of a decision that never goes to 1
EXCESS_ONES = 32                # error-free data holds 2048 ones and 2016 zeros
ACCEPT = 8

# reset values of the training registers
REGISTERS = {
    "default_code":   5,
    "default_trim":   256,
    "margin":         4,
    "settle":         4,
    "powerup":        64,
    "cal_timeout":    4096,
    "lock_timeout":   1024,
    "search_timeout": 1 << 20,
}

# register widths in bits
WIDTHS = {
    "default_code":   3,
    "default_trim":   9,
    "margin":         8,
    "settle":         8,
    "powerup":        24,
    "cal_timeout":    24,
    "lock_timeout":   24,
    "search_timeout": 24,
}

FLAGS = ("calibration_failed", "lock_failed", "search_failed", "data_error")


class TableError(ValueError):
    pass


@dataclass
class Table:
    flip: np.ndarray            # (8, 4064) trim code at which bit n goes to 1
    sent: np.ndarray            # (4064,) the PRBS7 that was sent


def check_table(table):
    flip = np.asarray(table.flip)
    sent = np.asarray(table.sent)
    if flip.shape != (CODES, BITS) or sent.shape != (BITS,):
        raise TableError(f"table shapes {flip.shape} and {sent.shape}, "
                         f"expected ({CODES}, {BITS}) and ({BITS},)")
    if not np.issubdtype(flip.dtype, np.integer) or not np.issubdtype(sent.dtype, np.integer):
        raise TableError("flip codes and sent bits must be integers")
    if flip.min() < 0 or flip.max() > NEVER:
        raise TableError(f"flip codes must lie in 0 to {NEVER}")
    if not np.isin(sent, (0, 1)).all():
        raise TableError("sent bits must be 0 or 1")
    if sent.sum() != (BITS + EXCESS_ONES) // 2 or \
            np.any(sent != np.roll(sent, 6) ^ np.roll(sent, 7)):
        raise TableError("sent bits are not 32 periods of PRBS7 (x^7 + x^6 + 1)")


# ------------------------------------------------------------------------------
# file format
# ------------------------------------------------------------------------------

HEX = re.compile(r"[0-9a-fA-F]{1,3}")


def read_table(path):
    values = []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            text = line.strip()
            if text.startswith("//"):
                if values:
                    raise TableError(f"{path}:{number}: comment after the data")
                continue
            if not HEX.fullmatch(text):
                raise TableError(f"{path}:{number}: not a hexadecimal value: {text!r}")
            values.append(int(text, 16))
    if len(values) != (CODES + 1) * BITS:
        raise TableError(f"{path}: {len(values)} values, expected {(CODES + 1) * BITS}")

    data = np.array(values, dtype=np.int64)
    table = Table(flip=data[:CODES * BITS].reshape(CODES, BITS), sent=data[CODES * BITS:])
    check_table(table)
    return table


def write_table(path, table, comments):
    check_table(table)
    with open(path, "w") as out:
        for line in comments:
            if "\n" in line:
                raise TableError("a comment must be a single line")
            out.write(f"// {line}\n")
        for value in np.asarray(table.flip).reshape(-1):
            out.write(f"{int(value):03x}\n")
        for value in np.asarray(table.sent):
            out.write(f"{int(value):03x}\n")


# ------------------------------------------------------------------------------
# counts over 127 words
# ------------------------------------------------------------------------------

def ones(table, code, trim):
    return int(np.count_nonzero(trim >= table.flip[code]))


def errors(table, code, trim):
    decisions = trim >= table.flip[code]
    return int(np.count_nonzero(decisions != (table.sent == 1)))


def eye(table, code):
    """Error-free trim codes of a code as (lo, hi), exclusive, or None."""
    ones_bits = table.flip[code][table.sent == 1]
    zero_bits = table.flip[code][table.sent == 0]
    low = int(ones_bits.max()) - 1
    high = int(zero_bits.min())
    low = max(low, -1)
    high = min(high, TRIMS)
    if high - low - 1 <= 0:
        return None
    return low, high


# ------------------------------------------------------------------------------
# phases
# ------------------------------------------------------------------------------

def measure_words(settle):
    """Words of one trim step: settle, 127 counted words and a decision."""
    return settle + 1 + WORDS + 1


def calibrate(table, code, settle):
    """Binary search on trim. Returns (trim or None, number of steps)."""
    trim, step, steps = 256, 128, 0
    while True:
        steps += 1
        deviation = 2 * ones(table, code, trim) - BITS - EXCESS_ONES
        if abs(deviation) <= ACCEPT:
            return trim, steps
        if step == 0:
            return None, steps
        trim += -step if deviation > 0 else step
        step //= 2


def scan(table, code, centre):
    """Span around centre as (lo, hi, number of trim steps)."""
    steps = 1
    if errors(table, code, centre) > 0:
        return centre - 1, centre, steps

    high = centre + 1
    while high < TRIMS:
        steps += 1
        if errors(table, code, high) > 0:
            break
        high += 1

    low = centre - 1
    while low >= 0:
        steps += 1
        if errors(table, code, low) > 0:
            break
        low -= 1
    return low, high, steps


def train(table, **registers):
    unknown = set(registers) - set(REGISTERS)
    if unknown:
        raise ValueError(f"unknown registers: {', '.join(sorted(unknown))}")
    reg = dict(REGISTERS, **registers)
    for name, value in reg.items():
        if not 0 <= int(value) < (1 << WIDTHS[name]):
            raise ValueError(f"register {name} = {value} does not fit {WIDTHS[name]} bits")
    check_table(table)
    settle = reg["settle"]
    step_words = measure_words(settle)
    flags = dict.fromkeys(FLAGS, 0)

    # power-up wait
    words = reg["powerup"] + 2
    calibrated = reg["default_trim"]
    code = reg["default_code"]
    lock_attempts = 0
    locked = False

    # calibration and lock, code by code
    while not locked and lock_attempts < CODES:
        lock_attempts += 1
        result, steps = calibrate(table, code, settle)
        cal_words = 1 + steps * step_words
        if result is None or reg["cal_timeout"] < cal_words:
            flags["calibration_failed"] = 1
            trim = reg["default_trim"]
            words += min(cal_words, reg["cal_timeout"]) + 1
        else:
            trim = calibrated = result
            words += cal_words + 1

        lock_words = settle + 1 + WORDS + 1
        if errors(table, code, trim) == 0 and reg["lock_timeout"] >= lock_words:
            locked = True
            words += lock_words + 1
        else:
            words += reg["lock_timeout"] + 1
            code = (code + 1) % CODES

    spans = [0] * CODES
    search_words = 0
    if not locked:
        flags["lock_failed"] = 1
        lock_code = None
        code, trim = reg["default_code"], calibrated
    else:
        lock_code = code

        # boost search
        start = trim
        kept = None
        elapsed = 1
        timed_out = False
        for candidate in range(CODES):
            low, high, steps = scan(table, candidate, start)
            elapsed += 1 + steps * step_words + 1
            if reg["search_timeout"] <= elapsed - 1:
                timed_out = True
                break
            span = high - low - 1
            spans[candidate] = span
            if kept is None or span > kept[1] + reg["margin"]:
                kept = (candidate, span, (low + high) // 2)
        search_words = elapsed
        if not timed_out and reg["search_timeout"] < search_words:
            timed_out = True
        words += min(search_words, reg["search_timeout"]) + 1

        if timed_out or kept[1] == 0:
            flags["search_failed"] = 1
            code, trim = reg["default_code"], calibrated
        else:
            code, trim = kept[0], kept[2]

    # run
    flags["data_error"] = int(errors(table, code, trim) > 0)
    result = {
        "boost_code": code,
        "trim_code": trim,
        "calibrated_trim": calibrated,
        "spans": spans,
        "lock_code": lock_code,
        "lock_attempts": lock_attempts,
        "search_words": search_words,
        "words": words,
        "flags": dict(flags),
    }
    result.update(flags)
    return result


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="training rule on a flip table")
    commands = parser.add_subparsers(dest="command", required=True)
    expect = commands.add_parser("expect", help="print the codes and flags that training gives")
    expect.add_argument("table")
    for name, value in REGISTERS.items():
        expect.add_argument("--" + name.replace("_", "-"), type=int, default=value)
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        registers = {name: getattr(args, name) for name in REGISTERS}
        result = train(table, **registers)
    except (OSError, ValueError) as error:
        print(f"training: {error}", file=sys.stderr)
        return 1

    for name in ("boost_code", "trim_code", "calibrated_trim"):
        print(f"{name} = {result[name]}")
    for name in FLAGS:
        print(f"{name} = {result[name]}")
    for code, span in enumerate(result["spans"]):
        print(f"span{code} = {span}")
    lock_code = result["lock_code"]
    print(f"lock_code = {-1 if lock_code is None else lock_code}")
    print(f"lock_attempts = {result['lock_attempts']}")
    print(f"words = {result['words']}")
    centre = eye(table, result["boost_code"])
    print(f"eye_centre = {-1 if centre is None else sum(centre) // 2}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

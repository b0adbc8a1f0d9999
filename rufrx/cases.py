# ==============================================================================
# cases.py  synthetic flip tables for the logic bench
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from rufrx.prbs import prbs
from rufrx.training import BITS, CODES, NEVER, REGISTERS, Table, errors, eye, train, write_table

SLICER_OFFSETS = (3, -2, 1, -1)         # trim codes, slicer n mod 4
SLICER_SPREAD = max(SLICER_OFFSETS) - min(SLICER_OFFSETS)
COMMAND = "python3 -m rufrx.cases tests/cases"

TYPICAL = (12, 30, 46, 60, 54, 44, 36, 28)

# The margin pair is codes 3 and 6, so the kept code never equals the
# default CTLE code and a fallback cannot pass for a search result.
MARGIN_ONE = (20, 24, 30, 50, 40, 36, 51, 20)
MARGIN_EQUAL = (20, 24, 30, 50, 40, 36, 54, 20)
MARGIN_OVER = (20, 24, 30, 50, 40, 36, 55, 20)
MARGIN_REVERSE = (20, 24, 30, 55, 40, 36, 50, 20)


def synthetic(spans, offset=0, run_extra=6, seed=1):
    """Table whose error-free span at each code is spans[code].

    Bits that follow a transition have the least margin. Bits inside a run
    gain run_extra codes, and every bit gains 0 to 3 codes of seeded scatter,
    so some decisions flip earlier than others. A negative span closes the
    eye by that many codes.
    """
    sent = np.array(prbs(7, 1, BITS), dtype=np.int64)
    transition = sent != np.roll(sent, 1)
    slicer = np.array(SLICER_OFFSETS)[np.arange(BITS) % 4]
    rng = np.random.default_rng(seed)
    centre = 256 + offset

    flip = np.zeros((CODES, BITS), dtype=np.int64)
    for code, span in enumerate(spans):
        total = span + SLICER_SPREAD
        one_margin = total // 2
        zero_margin = total - one_margin
        scatter = rng.integers(0, 4, BITS)
        scatter[np.flatnonzero(transition)[:8]] = 0
        extra = np.where(transition, 0, run_extra) + scatter
        margin = np.where(sent == 1, one_margin, zero_margin) + extra
        flip[code] = np.where(sent == 1, centre + slicer - margin, centre + slicer + margin)
    return Table(flip=np.clip(flip, 0, NEVER), sent=sent)


def constant(value):
    sent = np.array(prbs(7, 1, BITS), dtype=np.int64)
    return Table(flip=np.full((CODES, BITS), value, dtype=np.int64), sent=sent)


def measured_spans(table):
    spans = []
    for code in range(CODES):
        edges = eye(table, code)
        spans.append(0 if edges is None else edges[1] - edges[0] - 1)
    return spans


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

def cases():
    """Name, table and a line that says what the table holds."""
    closed = [-10] * 7 + [40]
    return [
        ("logic_typical", synthetic(TYPICAL, offset=3),
         f"open eye, spans {TYPICAL}, offset +3 codes"),
        ("logic_offset_half", synthetic(TYPICAL, offset=-27),
         "eye centre 27 codes below mid-scale, just over half the eye at code 5"),
        ("logic_offset_far", synthetic(TYPICAL, offset=80, seed=2),
         "eye centre 80 codes above mid-scale (20 mV at the LA input)"),
        ("logic_closed_default", synthetic(closed, offset=-5, seed=3),
         "eye closed by 10 codes at codes 0 to 6 and 40 codes wide at code 7"),
        ("logic_margin_one", synthetic(MARGIN_ONE, seed=4),
         f"spans {MARGIN_ONE}, code 6 one code wider than code 3"),
        ("logic_margin_equal", synthetic(MARGIN_EQUAL, seed=5),
         f"spans {MARGIN_EQUAL}, code 6 wider than code 3 by exactly the default margin"),
        ("logic_margin_over", synthetic(MARGIN_OVER, seed=6),
         f"spans {MARGIN_OVER}, code 6 wider than code 3 by the default margin and one"),
        ("logic_margin_reverse", synthetic(MARGIN_REVERSE, seed=7),
         f"spans {MARGIN_REVERSE}, code 3 wider than code 6 by the default margin and one"),
        ("logic_dac_high", constant(NEVER),
         "every flip code 512, an offset beyond the top of the trim range"),
        ("logic_dac_low", constant(0),
         "every flip code 0, an offset beyond the bottom of the trim range"),
    ]


def expected_spans(name):
    spans = {
        "logic_typical": list(TYPICAL),
        "logic_offset_half": list(TYPICAL),
        "logic_offset_far": list(TYPICAL),
        "logic_closed_default": [0] * 7 + [40],
        "logic_margin_one": list(MARGIN_ONE),
        "logic_margin_equal": list(MARGIN_EQUAL),
        "logic_margin_over": list(MARGIN_OVER),
        "logic_margin_reverse": list(MARGIN_REVERSE),
        "logic_dac_high": [0] * CODES,
        "logic_dac_low": [0] * CODES,
    }
    return spans[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the logic bench's flip tables")
    parser.add_argument("folder")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, table, description in cases():
        spans = measured_spans(table)
        if spans != expected_spans(name):
            print(f"cases: {name} has spans {spans}, expected {expected_spans(name)}", file=sys.stderr)
            return 1
        comments = [
            f"generated by {COMMAND}; do not edit",
            f"{name}: {description}",
            "corner tt, synthetic table with no run behind it",
        ]
        write_table(folder / f"{name}.tab", table, comments)
        result = train(table)
        default = REGISTERS["default_code"]
        print(f"{name}: errors at code {default} and trim 256 = {errors(table, default, 256)}, "
              f"boost {result['boost_code']}, trim {result['trim_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

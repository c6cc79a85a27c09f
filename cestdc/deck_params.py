# ------------------------------------------------------------------
# deck_params.py   design constants written out for the decks
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

from cestdc import design

TARGET = Path(__file__).resolve().parent.parent / "benches" / "models" / "design_params.sp"
RULE = "* " + "-" * 66

# name in the decks, value, meaning
PARAMETERS = [
    ("period",           design.PERIOD,           "s, clock period"),
    ("full",             design.FULL,             "periods in the full window"),
    ("pixels",           design.PIXELS,           "pixels on one periphery"),
    ("rate",             design.RATE,             "windows/s of the power figures"),
    ("pixel_clock_load", design.PIXEL_CLOCK_LOAD, "F, CLKW gate load of one pixel"),
    ("array_clock_load", design.ARRAY_CLOCK_LOAD, "F, the whole array on CLKW, row wires included"),
    ("bias_wire",        design.BIAS_WIRE,        "F, row wires of VBN and of VBP"),
]


def render(parameters=PARAMETERS):
    """Text of the parameter file, one .param line per constant."""
    lines = [RULE,
             "* design_params.sp   design constants for the decks",
             RULE,
             "* Written by python3 -m cestdc.deck_params from cestdc/design.py.",
             "* Change the constant there and run the generator again.",
             ""]
    for name, value, meaning in parameters:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a finite number")
        lines += [f"* {meaning}", f".param {name:<17} = {value:.6g}"]
    return "\n".join(lines) + "\n"


def main(argv):
    text = render()
    if argv == ["--check"]:
        if not TARGET.is_file() or TARGET.read_text() != text:
            print(f"{TARGET} differs from cestdc/design.py: run python3 -m cestdc.deck_params",
                  file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python3 -m cestdc.deck_params [--check]", file=sys.stderr)
        return 2
    TARGET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

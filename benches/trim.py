"""Trim search: path-2 gain at the untrimmed code, the code that brings it to one, and the gain there."""

import sys

import command_deck
import measure
import path2_post

FIXED_LEGS = 39
# the first run sits low in the range: at fast a high code swings the fine ring so far that its
# slow end shows too few edges in the path-2 window
FIRST_CODE = 8
CODES = range(32)
TRIM_INCLUDE = ".include $ROOT/spice/trim_codes.spice"
# half a code's step near the middle of the range; a gain further from one than this gets a third run
HALF_STEP = 0.5 / (FIXED_LEGS + 16)


def clamp(code):
    return min(max(round(code), CODES[0]), CODES[-1])


def code_for_unity(code, gain):
    """Code whose slope brings a gain measured at `code` to one; the slope scales the gain linearly."""
    if not gain > 0:
        raise measure.MeasureError(f"path-2 gain of {gain} cannot be trimmed")
    return clamp((FIXED_LEGS + code) / gain - FIXED_LEGS)


def code_between(first_code, first_gain, second_code, second_gain):
    """Code where the line through two measured gains crosses one."""
    if first_code == second_code or not second_gain != first_gain:
        raise measure.MeasureError("two distinct codes with distinct gains are needed")
    per_code = (second_gain - first_gain) / (second_code - first_code)
    if not per_code > 0:
        raise measure.MeasureError(f"path-2 gain falls with the code ({first_gain} at {first_code}, {second_gain} at {second_code})")
    return clamp(second_code + (1 - second_gain) / per_code)


def trim_pins(code, vdd):
    return "\n".join(f"vtrim{bit} T{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def gain_at(code, folder, vdd, header, netlist):
    text = command_deck.from_bench("benches/path2.sp", header, netlist, {TRIM_INCLUDE: trim_pins(code, vdd)})
    where = command_deck.run(folder, f"path2_code{code}", text)
    return path2_post.gain_from_run(where, vdd)


def main():
    try:
        folder, vdd, header, netlist = command_deck.corner()
        first = gain_at(FIRST_CODE, folder, vdd, header, netlist)
        code = code_for_unity(FIRST_CODE, first)
        gain = gain_at(code, folder, vdd, header, netlist) if code != FIRST_CODE else first

        # the slope is not exactly linear in the code, so a miss of more than half a step is
        # corrected once from the two measured points; two close codes can read in the wrong order
        # (the legs' switches are not scaled alike), and then the better of the two is kept
        second = code
        if abs(gain - 1) > HALF_STEP and second != FIRST_CODE:
            try:
                third = code_between(FIRST_CODE, first, second, gain)
            except measure.MeasureError:
                third = second
            if abs(first - 1) < abs(gain - 1):
                code, gain = FIRST_CODE, first
            if third not in (FIRST_CODE, second):
                third_gain = gain_at(third, folder, vdd, header, netlist)
                if abs(third_gain - 1) < abs(gain - 1):
                    code, gain = third, third_gain
    except measure.MeasureError as error:
        sys.exit(f"trim: {error}")
    print(f"first_gain = {first:.4f}")
    print(f"code = {code}")
    print(f"gain = {gain:.4f}")


if __name__ == "__main__":
    main()

FULL_SCALE_LSB = 1024          # DR of a reference voltage at ADC full scale (2 x 512 LSB)
LANDING_LOW = 0.75
LANDING_HIGH = 0.90
CLIPPED_DR = 1000              # above this RA or RB may sit on a rail
CLIP_STEP = 8
MAX_READINGS = 8
DEFAULT_CODE = 16
HIGHEST_CODE = 31


class TrimError(Exception):
    pass


def relative_current(code):
    """Excitation of CODE against the unit current, by the idac's code law."""
    return 0.85 + 0.30 * code / HIGHEST_CODE


def fraction(dr):
    return dr / FULL_SCALE_LSB


def search(read, start_code=DEFAULT_CODE):
    """Highest code whose reference reading is at most 90% of full scale.

    read(code) returns DR of one measurement. Returns (code, dr, readings),
    readings being the list of (code, dr) taken in order.
    """
    readings = []

    def take(code):
        if len(readings) >= MAX_READINGS:
            raise TrimError(f"no landing after {MAX_READINGS} readings: {readings}")
        dr = read(code)
        if dr <= 0:
            raise TrimError(f"reference reading {dr} at code {code} is not positive")
        readings.append((code, dr))
        return dr

    # CLIPPED READINGS
    code = start_code
    dr = take(code)
    while dr >= CLIPPED_DR:
        if code == 0:
            raise TrimError(f"clipped even at code 0: {readings}")
        code = max(0, code - CLIP_STEP)
        dr = take(code)

    # PREDICTED LANDING
    # The code law predicts the first step; later steps use the gain measured
    # between the last two readings.
    target = LANDING_HIGH * FULL_SCALE_LSB
    unit = dr / relative_current(code)
    predicted = max((c for c in range(HIGHEST_CODE + 1) if unit * relative_current(c) <= target),
                    default=0)
    if predicted != code:
        previous_code, previous_dr = code, dr
        code = predicted
        dr = take(code)
        gain = (dr - previous_dr) / (code - previous_code)
    else:
        gain = unit * (relative_current(1) - relative_current(0))

    # FINAL STEPS
    above = HIGHEST_CODE + 1
    while dr > target and code > 0:
        above = code
        code -= 1
        dr = take(code)
    while code + 1 < above and code < HIGHEST_CODE and dr + gain <= target:
        next_dr = take(code + 1)
        if next_dr > target:
            break
        gain = next_dr - dr
        code, dr = code + 1, next_dr

    if not LANDING_LOW <= fraction(dr) <= LANDING_HIGH:
        raise TrimError(f"landing at {100 * fraction(dr):.1f}% of full scale is outside "
                        f"{100 * LANDING_LOW:.0f} to {100 * LANDING_HIGH:.0f}%: {readings}")
    return code, dr, readings

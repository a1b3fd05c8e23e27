"""Trim code from the mid-code cut-off.

The bias resistor is Rhalf * (16 + 6 * code) in half units, so the cut-off
goes as 1 / (16 + 6 * code) and the mid code 8 sits at 64 half units.
"""

FIXED_UNITS = 16
STEP_UNITS = 6
MID_CODE = 8
CODES = range(16)


def units(code):
    return FIXED_UNITS + STEP_UNITS * code


def predicted_code(f_mid, target):
    """Nearest code to the target, from the mid-code cut-off alone."""
    if f_mid <= 0 or target <= 0:
        raise ValueError(f"cut-off and target must be positive, not {f_mid} and {target}")
    wanted = units(MID_CODE) * f_mid / target
    return min(max(round((wanted - FIXED_UNITS) / STEP_UNITS), CODES[0]), CODES[-1])


def candidates(f_mid, target):
    """The predicted code and its neighbours, within the code range."""
    guess = predicted_code(f_mid, target)
    return [code for code in (guess - 1, guess, guess + 1) if code in CODES]


def choose_code(f3db_by_code, target):
    """Code whose cut-off lies nearest the target, among the predicted code and its two neighbours.

    f3db_by_code maps codes to cut-offs measured at the trim conditions; it
    must hold the mid code and every code that is checked.
    """
    if MID_CODE not in f3db_by_code:
        raise ValueError("the mid-code cut-off is missing")
    guess = predicted_code(f3db_by_code[MID_CODE], target)
    checked = candidates(f3db_by_code[MID_CODE], target)
    missing = [code for code in checked if code not in f3db_by_code]
    if missing:
        raise ValueError(f"no cut-off for code {missing[0]}")

    # ties go to the predicted code, then to the lower one
    checked.sort(key=lambda code: (abs(f3db_by_code[code] - target), code != guess, code))
    return checked[0]

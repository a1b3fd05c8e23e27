"""Trim code from the mid-code cut-off.

The bias resistor is Runit * (24 + code), so the cut-off goes as
1 / (24 + code) and the mid code 8 sits at 32 units.
"""

FIXED_UNITS = 24
MID_CODE = 8
CODES = range(16)


def predicted_code(f_mid, target):
    """Nearest code to the target, from the mid-code cut-off alone."""
    if f_mid <= 0 or target <= 0:
        raise ValueError(f"cut-off and target must be positive, not {f_mid} and {target}")
    units = (FIXED_UNITS + MID_CODE) * f_mid / target
    return min(max(round(units - FIXED_UNITS), CODES[0]), CODES[-1])


def choose_code(f3db_by_code, target):
    """Code whose cut-off lies nearest the target, among the predicted code and its two neighbours.

    f3db_by_code maps codes to cut-offs measured at the trim conditions; it
    must hold the mid code and every code that is checked.
    """
    if MID_CODE not in f3db_by_code:
        raise ValueError("the mid-code cut-off is missing")
    guess = predicted_code(f3db_by_code[MID_CODE], target)
    candidates = [code for code in (guess - 1, guess, guess + 1) if code in CODES]
    missing = [code for code in candidates if code not in f3db_by_code]
    if missing:
        raise ValueError(f"no cut-off for code {missing[0]}")

    # ties go to the predicted code, then to the lower one
    candidates.sort(key=lambda code: (abs(f3db_by_code[code] - target), code != guess, code))
    return candidates[0]

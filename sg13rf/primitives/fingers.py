# ----------------------------------------------------------------------
# fingers.py  finger list of the steering array and switches
# ----------------------------------------------------------------------

MAX_WEIGHT = 16


def check_fingers(fingers):
    """None for a good finger list, else what is wrong with it."""
    if not fingers:
        return "must list the base finger and at least one steered finger"
    names = []
    for index, finger in enumerate(fingers):
        if not isinstance(finger, dict) or sorted(finger) != ["name", "weight"]:
            return f"entry {index + 1} must hold exactly the keys name and weight, not {finger!r}"
        name, weight = finger["name"], finger["weight"]
        if name in names:
            return f"must not name finger {name!r} twice"
        expected = "base" if index == 0 else f"f{index - 1}"
        if name != expected:
            return (f"entry {index + 1} must be finger '{expected}', not {name!r} "
                    "(base first, then f0, f1, ... in order)")
        names.append(name)

        least = 1 if name == "base" else 0
        if not isinstance(weight, int) or isinstance(weight, bool) or not least <= weight <= MAX_WEIGHT:
            return f"finger '{name}' must have a whole weight from {least} to {MAX_WEIGHT}, not {weight!r}"
    if len(fingers) < 2:
        return "must list at least one steered finger 'f0' after the base finger"
    return None


def steered(fingers):
    """Steered fingers in order, each with its select pin (S0 for f0)."""
    return [dict(finger, select="S" + finger["name"][1:]) for finger in fingers[1:]]

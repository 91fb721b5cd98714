# -------------------------------------------------------------------------
# deckinfo.py: numbers a deck echoes for its post script
# -------------------------------------------------------------------------

import math

from . import MeasurementError


def read_params(path, names):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: not a number: {line.strip()}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found

# =============================================================================
# dcpower.py  DC supply power over a time window
# =============================================================================

from meas.cli import MeasError
from meas.wave import mean

CURRENTS = ("icc", "iref1", "iref2")
COLUMNS = ("vcc",) + CURRENTS


def dc_power(data, start, stop):
    time = data["time"]
    current = sum(mean(time, data[name], start, stop) for name in CURRENTS)
    power = mean(time, data["vcc"], start, stop) * current
    if power <= 0:
        raise MeasError(f"DC power {power:.4g} W is not positive, check the current signs")
    return power


def drift_pct(data, start, stop):
    """Change of the vcc pin current between the halves of the window, in
    percent of the later half."""
    time, icc = data["time"], data["icc"]
    middle = (start + stop) / 2
    early, late = mean(time, icc, start, middle), mean(time, icc, middle, stop)
    if late == 0:
        raise MeasError("no supply current in the supply window")
    return abs(late - early) / abs(late) * 100

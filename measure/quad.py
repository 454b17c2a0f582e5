import numpy as np

from measure.records import MeasureError
from measure.settling import mean_over


def flat_top_ratio(time, side, gate, fraction):
    # the flat top leaves out the commutation dip at each crossing, so only clipping remains
    time = np.asarray(time, dtype=np.float64)
    side = np.asarray(side, dtype=np.float64)
    gate = np.abs(np.asarray(gate, dtype=np.float64))
    if not 0 < fraction < 1:
        raise MeasureError(f"flat-top fraction {fraction!r} must lie between 0 and 1")
    peak = gate.max()
    if not peak > 0:
        raise MeasureError("the gate difference never leaves zero, so the lo is not running")
    mean = mean_over(time, side, time[0], time[-1])
    if not mean > 0:
        raise MeasureError(f"mean side current {mean:.6g} A is not positive")
    flat = gate >= fraction * peak
    return float(side[flat].min() / mean), float(flat.mean())

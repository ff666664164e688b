import numpy as np

from .. import tools


class InterpolationError(tools.RunError):
    pass


# as a timer reads an NLDM table, inside its index only
def bilinear(slews, loads, values, slew, load):
    slews, loads, values = np.asarray(slews, float), np.asarray(loads, float), np.asarray(values, float)
    if values.shape != (len(slews), len(loads)):
        raise InterpolationError(f"table of shape {values.shape} for {len(slews)} slews and {len(loads)} loads")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise InterpolationError(f"point {slew:.4g}, {load:.4g} lies outside the table")
    i = min(max(np.searchsorted(slews, slew, side="right") - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load, side="right") - 1, 0), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
            + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])

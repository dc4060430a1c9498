# ------------------------------------------------------------------
# harmonics.py: harmonic phasors of a uniformly sampled record
# ------------------------------------------------------------------

import numpy as np

from datafile import MeasureError

STEP_TOLERANCE = 0.01


# wrdata prints times to nine digits, so a linearized step scatters by
# a few parts in 1e4. One percent still rejects a raw transient.
def uniform_step(time, where):
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasureError(f"{where}: time step is not uniform (run linearize before wrdata)")
    return step


def last_periods(time, frequency, periods, harmonics, where):
    step = uniform_step(time, where)
    period = 1 / frequency
    if period / step <= 2 * harmonics:
        raise MeasureError(f"{where}: {period / step:.1f} samples per period at {frequency:.4g} Hz, "
                           f"more than {2 * harmonics} needed for harmonic {harmonics}")
    span = time[-1] - time[0]
    if span < periods * period - 0.5 * step:
        raise MeasureError(f"{where}: record holds {span / period:.2f} periods of {frequency:.4g} Hz, "
                           f"{periods} needed")
    count = int(round(periods * period / step))
    return slice(len(time) - count, len(time))


# Least-squares fit of DC and harmonics 1 to N over the window. Each
# phasor A gives the harmonic as Re(A exp(j k w t)) on the file's own
# time axis, so ratios of phasors from one file carry phase.
def phasors(time, values, frequency, harmonics):
    omega = 2 * np.pi * frequency
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * time), np.sin(order * omega * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.concatenate(([solution[0]], solution[1::2] - 1j * solution[2::2]))

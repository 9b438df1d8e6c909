"""Trim yield of the assist threshold from seeded draws of its measured spread.

Each draw is one die: its test-mode threshold at 27 C and its armed thresholds at -40 and
85 C, drawn jointly from the mean and covariance that the model bench measured on seeded
mismatch runs of the comparator. The die is trimmed by the production procedure on the
tester sweep that its test-mode threshold gives, and counts when its armed threshold with
the chosen code lies within the limit of 1.150 V at both temperatures.
"""

import numpy as np

from trim import CODES, Sweep, TrimError, choose_code

THRESHOLD_V = 1.150
MIDDLE_CODE = 16
TESTER_STEP_V = 0.0015
LIMIT_V = 0.003


def spread(parameters):
    mean = np.array([parameters[f"spread_mean_{index}"] for index in range(3)])
    covariance = np.empty((3, 3))
    for row in range(3):
        for column in range(row, 3):
            covariance[row, column] = covariance[column, row] = parameters[f"spread_cov_{row}{column}"]
    return mean, covariance


def trimmed_code(test_threshold, step, forced=THRESHOLD_V + TESTER_STEP_V / 2):
    codes = np.arange(CODES)
    thresholds = test_threshold - step * (codes - MIDDLE_CODE)
    flag = (forced < thresholds).astype(int)
    return choose_code(Sweep(code=codes, vout_v=np.full(CODES, forced), flag=flag))


def draw(parameters, count=1000, seed=20261223):
    """Return the share within the limit in percent, and each draw's worse error in volts."""
    mean, covariance = spread(parameters)
    step = parameters["ast_step_v"]
    samples = np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)
    errors = np.empty(count)
    for index, (offset, cold_shift, hot_shift) in enumerate(samples):
        test_threshold = THRESHOLD_V + offset
        try:
            code = trimmed_code(test_threshold, step)
        except TrimError:
            errors[index] = np.inf
            continue
        trimmed = test_threshold - step * (code - MIDDLE_CODE)
        errors[index] = max(abs(trimmed + cold_shift - THRESHOLD_V), abs(trimmed + hot_shift - THRESHOLD_V))
    return 100.0 * np.mean(errors <= LIMIT_V), errors

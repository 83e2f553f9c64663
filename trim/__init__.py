"""The tester trim procedure of the gm4 damping code (see trim.procedure)."""

from trim.procedure import (CODES, DEFAULT_CODE, LEAST_SAMPLES, LEVELS, RATES, REFERENCE_RATE,  # noqa: F401
                            code_distance, edge_pick, exhaustive_best, mean_and_error, simulated_pick,
                            tester_pick, tie_bands, worst_differences)

# logic_bench, attempt 1

The logic bench ran 31 cases on the real-number model with the placeholder parameter sets and the logic as committed with it. One check failed (failures = 1): the output frequency right after lock at N = 16 with the slow corner's set, 138 ppm off against 100 ppm. Every other case passed, and reset_unknowns was 0. The cause is given in the failure note on the output off frequency right after lock. Best figure: 1 failure.

* Solver of the decks whose operating points start cold: atest, unit_match and the
* behavioural model's unit currents.
* From a cold start direct Newton meets NaN and fails, and dynamic gmin stepping reaches 1 pS
* but then may fail its last step, which drops the diagonal conductance. In 12 of the 35 atest
* runs and 12 of the 30 unit_match runs some ops then fell to source stepping, up to six times
* as slow. A 1 pS shunt from every node keeps that last step solvable, and noopiter skips the
* direct try. The unit currents moved by 6e-6 of themselves at tt, and atest_error_pct
* and unit_sigma_pct by at most 2e-5 % (design notes, CI time).
.option gshunt=1e-12 noopiter

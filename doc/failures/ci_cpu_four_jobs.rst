CI over its CPU budget with four jobs
=====================================

The first CI run that held the model bench, its fault and the decimator's flow took 9,057 s of
user and 72 s of system CPU, 152 CPU-minutes, against the budget of 150. signoff ran four jobs at a
time (``-j 4``), and the model fault's run took its five corners one after the other. Short
clocked runs side by side showed the cause: each took 1.29 times its CPU time alone with four
beside it, and 1.12 times with three. `make test` now runs signoff with three jobs, but the CI
run with three jobs took 157 CPU-minutes, more than with four, so this is not the fix. The
budget stays an open item until the 272-cycle runs are cheaper.

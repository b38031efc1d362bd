# Run time

The pattern bench is the longest run of the project. It simulates the whole macro, 2,518 MOSFETs
(1,536 of them in the cells), over 70 cycles of 10 ns. In the full sign-off run of the schematic
it took 21 to 23 minutes of CPU a corner (22.8 at typical), which is over the 15 minutes a corner
that the plan allowed.

What dominates is device evaluation. Every MOSFET is a PSP model compiled through OSDI, and ngspice
evaluates all of them at every time point, idle cells included. A time point costs about 0.1 s, and
the run takes about 200 points a cycle, since every internal edge of the self-timed access needs
several steps. The time step is free between edges (a maximum of 2 ns), KLU is the solver, and the
deck saves only Q and the cell nodes, so none of those settings is left to gain. The next steps
would be to split the pattern into two runs of 35 cycles each, with the second started from the
cell states of the first, or to relax reltol from 3e-4, which shifted the undershoot by 10 to 20
percent in a test run and was not adopted.

The five corners run in parallel in CI, so the pattern bench sets about 25 minutes of the wall
time of `make test` on an 8-core machine.

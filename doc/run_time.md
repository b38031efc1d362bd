# Run time

The pattern bench is the longest run of the project. It simulates the whole macro, about 2,600 MOSFETs (1,536 of them in the cells) with the extracted write column in each data bit, over 70 cycles of 10 ns. At typical it takes 21.3 minutes of CPU on one thread (`make benchmark`), and the five corners run in parallel in CI, so the pattern bench alone sets about 25 minutes of the wall time of `make test` on an 8-core machine. `.ci/run` on a clean clone took 45.0 minutes of wall time and 322 minutes of user CPU in all, with the model bench at five corners and the 30-sample trim bench running beside the pattern.

What dominates is device evaluation. Every MOSFET is a PSP model compiled through OSDI, and ngspice evaluates all of them at every time point, idle cells included. A time point costs about 0.1 s, and the run takes about 200 points a cycle, since every internal edge of the self-timed access needs several steps. The time step is free between edges (a maximum of 2 ns), KLU is the solver, reltol is 3e-4, and the deck saves only Q and the cell nodes.

Two changes would shorten it, and neither is adopted yet:

- Split the pattern into its write half and its read half, the second started from the cell states at the end of the first. The two halves would run in parallel, so the long pole would be about half as long.
- Relax reltol from 3e-4 to 1e-3. A run of the first cut at typical took 735 s instead of 1,162 s with 128 of 128 bits and no disturbed cell, but the same setting moved the undershoot figures by 10 to 20% in a test run, so it would stay limited to the pass or fail of the pattern.

The write-assist benches no longer carry a whole slice. nbl, wmargin, wcode and access run one write column with its read path (benches/wcolumn.inc), about 60% of the devices of the slice they used before.

# Run time

CI runs `signoff run` on both configurations, and a later machine may have only two cores, so the whole run must stay within about 200 minutes of CPU to end inside CI's 120 minutes there. The README gives the CPU time of every bench, measured in a clean-clone run of `.ci/run`. This note says what dominates and which looser settings the benches take, with the runs that show that their figures do not move.

## What dominates

Device evaluation dominates. Every MOSFET is a PSP model compiled through OSDI, and ngspice evaluates all of them at every time point, idle cells included. The pattern bench simulates the whole macro, about 2,600 MOSFETs (1,536 of them in the cells) with the extracted write column in each data bit, over 70 cycles of 10 ns, and takes about 200 time points a cycle, since every internal edge of the self-timed access needs several steps. The time step is free between edges (a maximum of 2 ns), KLU is the solver, and the deck saves only Q and the cell nodes. The five pattern corners, the 30-sample benches (wmargin, the trim bench's samples, the offset search) and the model bench's five block sets make up most of the run.

## Looser settings

A bench takes a looser setting only where its figures agree with the tighter one:

| Bench | Setting | Check | Result |
|---|---|---|---|
| pattern | reltol 7e-4 (was 3e-4) | all five corners at 3e-4 and at 7e-4 | 128 of 128 bits, 0 disturbed cells, 0 Q changes and the write-then-read word at every corner, both ways |
| decode | reltol 1e-3 (was 1e-4) | typical and slow at 1e-3 against the sign-off run at 1e-4 | 0 errors and 64 addresses at both |
| saoffset | 7 search steps (2.3 mV) and a 5 ps print step, was 10 steps and 2 ps | 30 samples at typical and fast with both | sigma 27.4 against 27.1 mV at typical, 30.7 against 31.0 mV at fast; delay unchanged |
| wmargin | 5 steps between 0.20 and 0.36 V (5 mV), was 8 steps between -0.16 and 0.64 V | the window holds every sample of the sign-off run at code 1 (225 to 310 mV, sigma 20.5 mV) with 25 mV of room below and 50 mV above | a sample outside the window stops the deck |
| saoffset | the 30 samples at typical, fast and fs_hot in CI, slow and sf_cold by `make saoffset-corners` | the clean-clone run at all five corners gave 24.6 (slow) and 25.6 mV (sf_cold), the two smallest, as `make saoffset-corners` does, against 27.4 to 30.7 mV | rows at the other corners in sweeps/sweeps.toml |
| trim | samples in 5 steps of 6.25 mV, was 6 of 3.125 mV; nominal margins in 7 steps between 0.12 and 0.52 V, was 8 between -0.16 and 0.64 V (3.1 mV both) | quantisation adds about 0.1 mV to a 17 to 20 mV sigma; every code's margin of the sign-off run (258 to 361 mV) lies inside the window | a margin outside the window stops the bench |
| model | the timing deck's searches in fewer runs: 10 ps for setup and hold, 60 ps for the phases, 0.375 ns for the cycle (the timing bench 5, 15 and 94 ps) | the model uses these figures only as windows on its inputs, and a coarser hold is the longer one; model_access at typical 0.0036% either way | two runs a bound left bounds outside their ranges at fast and fs_hot, so three are taken |

The pattern bench at reltol 1e-3 read all of its bits at four corners, but at fs_hot it stopped at 207 ns with a time step too small on LOPEN, so 7e-4 was taken. The same deck at 5e-4 and 7e-4 passed at fs_hot (14.4 and 12.5 min of CPU), and 7e-4 passed at the other four corners as well (56.5 min of CPU for the four). At typical the first cut's pattern took 1,162 s at reltol 3e-4 and 735 s at 1e-3. On this revision one corner takes about 18.5 min of CPU at 3e-4 (92.5 min for the five) and 12.5 to 14 min at 7e-4.

## Runs outside CI

The make targets of the README's command table run outside CI: `make timing-table` about 36 min of CPU, `make vmin-sweep` about 25 min, `make trim-low` about 116 to 179 min (with other simulations beside it both times), `make crossings` about 85 min, `make corners` about 50 min. Their figures are recorded in the notes that the table names.

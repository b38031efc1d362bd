# Design failures

Short notes on what went wrong on the way, with the cause and the fix. Each was seen in a
simulation of the schematic unless it says otherwise.

## Sense amplifier offset followed the stored Q

- Seen: the first sense amplifier had an input offset of about 47 mV at typical, with its sign set
  by the value that the output latch held (saoffset bench).
- Cause: SETB and RESETB drove the top NMOS of the NAND stacks, so the load on each StrongARM output
  depended on the stored state.
- Fix: SETB and RESETB now drive the bottom NMOS of each stack, and the NAND PMOS are 0.3 um. The
  remaining history term is 2 to 4 mV.

## Access restarted when DONE fell with CLK still high

- Seen: while the start flip-flop was designed, before any run. With D tied high and only the
  slave cleared, a master still holding 1 would pass it to the slave again when DONE fell during
  CLK high, and start a second access.
- Cause: the clear reached the slave alone.
- Fix: DONE clears the master as well (its NAND takes DONEB), so the master holds 0 until CLK
  falls and rises again.

## Long hold time

- Seen: in the first macro run at typical, LOPEN fell 0.60 ns after CLK, three gates behind ACT,
  so the inputs had to be held that long.
- Cause: LOPEN was an inverter behind BUSY, which was itself an inverter behind the busy NOR.
- Fix: the busy NOR, widened, drives LOPEN directly and BUSY is taken from it. LOPEN now falls
  0.37 ns after CLK at typical and 0.58 ns at slow (control runs of ctrl alone), most of it the
  clock-to-ACT delay of the start flip-flop. The benches then held the inputs for 1.0 ns, until
  the latches were closed from the CLK pin (Hold time from the start flip-flop, below).

## Power-up access

- Seen: every transient that starts from zero node voltages (uic) began with a spurious access and
  boost pulse in the first nanosecond.
- Cause: the start flip-flop powers up in either state.
- Fix: none in the circuit. At power-up the stored data is undefined and CEN is low in use, and the
  word line stays low without CEN. The benches preset the flip-flop with .ic.

## Undershoot short at slow, and not monotonic

- Seen: the first nbl runs gave 95 mV at the far cell at slow against the 120 mV that the
  specification asks, and codes 1 and 2 gave no more than code 0 at four of five corners.
- Cause: two losses. The clamp's gate was discharged through its NBL-returning pull-down after
  NBL had begun to float, so NBL rose by 46 to 60 mV before the plates fell, which is about two
  codes at slow. Then the written cell drains the pulse through the mux while the plates are still
  falling, so the far cell sees about 40 mV less than NBL.
- Fix: the clamp's gate is first emptied to VSS by a two-gate pulse while NBL is still clamped, and
  only then handed to NBL, before the plates fall. The clamp was cut from 1.5 to 0.6 um since the
  write current has ended before BOOST. The units were raised from 1.15 to 1.3 um MIMs, so the
  bank gives the far cell 135 mV at slow and at most 201 mV at the mux end at fast (nbl bench at
  the five corners and at fast, -40 C, schematic).

## Code 1 wrote worse than code 0

- Seen: on the first-cut schematic at slow with nominal devices and the write reference at
  0.232 V, the far cell was written at code 0, not at code 1, and again at codes 2 and 3 (the
  wmargin deck with VREF fixed and the code stepped, first-cut netlist). The margin by code at slow
  was 236.9 mV at code 0 and 227.5 mV at code 1.
- Cause: at any nonzero code the clamp let NBL float from two gates after BOOST to the end of the
  boost window, about 2.4 ns. A cell that has not flipped yet pushes its pull-up current into the
  floating NBL, about 6 fC over the window, while one unit pulls about 1 fC out of it. Opening the
  clamp later would gain only the few gate delays before the plate edge.
- Fix: the clamp closes again seven inverter stages after BOOST, about 0.3 ns after the plate edge
  at slow, so NBL floats only while the pulse lasts. On the first-cut netlist, 11 and 9 stages
  still lost code 1 at 0.232 V; 7 and 5 stages wrote all four codes. The write driver has the
  7-stage chain. The own rows margin_by_code and code_one_case (wcode bench, slow) keep the case.

## Precharge fought the write driver

- Seen: at the end of a write at slow, code 7, PREB fell at 5.58 ns, WE at 5.70 ns and the
  pull-down gate at 5.95 ns, so precharge and the pull-down fought through the mux for about
  0.37 ns and NBL rose to +300 mV while the clamp held it.
- Cause: WE and PREB both followed LOPEN, PREB through one inverter and the pull-down gate through
  four gates.
- Fix: WE now ends with ACTD (the end of the boost window), and PREB waits for ACTE, which trails
  ACTD by twelve stages. On the schematic at slow, code 7, the pull-down gate is low at 5.72 ns and
  PREB crosses half the supply at 6.01 ns (nbl bench deck, one transient). The rise of NBL that
  remains after the write (nbl_after_mv, about 240 mV at slow on the schematic) is the bank's plates
  rising while the clamp holds NBL, with the pull-down already off.

## Hold time from the start flip-flop

- Seen: the latches closed 0.46 ns (typical) to 0.71 ns (slow) after CLK, behind the clock
  buffer, the start flip-flop and the busy NOR, so an input moving 0.5 ns after CLK at slow was
  still taken. The hold bench with the latch enable taken from ACT reads 0.64 ns at slow.
- Cause: LOPEN was the busy NOR of ACT and the delayed tail.
- Fix: LOPEN is a NOR of the CLK pin and BUSY, so the latches close one gate after the pin and
  open once CLK is low and the access is over. Precharge keeps its own NOR of ACT and ACTE, so the
  clock's duty cycle moves no precharge edge. The hold time is 0.018 ns at slow and 0.027 ns at
  fast (hold bench, schematic).

## Rising inputs held longer than falling ones

- Seen: the timing bench takes a rising input up to 0.08 to 0.085 ns after CLK at slow, against
  0.018 ns for the falling D of the hold bench, so every class has a hold time of 0.090 ns at slow
  (0.040 ns at fast). The benches that move their inputs 0.1 ns after the edge keep only 10 ps.
- Cause: the input latch drives the gate of its PMOS pass device from LOPEN through its own
  inverter, so the PMOS closes one inverter delay after the NMOS, and a rising input passes the
  PMOS.
- Fix: ctrl drives LOPENB as well, from its own inverter on CLK and a NAND with IDLE, and the
  latch's own inverter is gone. LOPENB still rises one gate after LOPEN falls, so the latch's input
  gate is sized to match (PMOS 0.15 um, NMOS 0.45 um, XI1 switching above VDD/2). At a 100 ps CLK
  edge a rising input is now taken 0.010 to 0.015 ns after CLK at slow against 0.005 ns for a
  falling one (timing bench, slow); the hold against a slow CLK edge is the next entry.

## Sense fault voided the access run

- Seen: with SAE fired from ACT (the planted fault sae_from_act), the access bench stopped with an
  error line, so read_split had no value rather than a failing one.
- Cause: the deck reported a wrong Q as an error, which voids a run.
- Fix: a wrong Q or a disturbed cell is printed as a read miss, read_ns is left out, and split_mv
  is judged (about 0 mV under the fault at typical).

## The assist bought 27 mV of write Vmin

- Seen: with the far cell shifted to mean less 3 sigma of its write, the write Vmin at slow was
  703.9 mV at code 0 and 676.7 mV at code 7 (vmin bench, extracted column), against a goal of
  100 mV for the difference. Code 7 added 75 mV of margin to the nominal cell at 1.08 V and
  12.5 mV at 0.70 V (make vmin-sweep).
- Cause: at low supply the clamp hardly opened, since its NAND3 was too slow for the seven-stage
  pulse from BOOST (see "Clamp stayed closed at low supply" below). In a run of the
  vmin deck at 0.69 V and code 7 with the shifted cell, the lowest BLB while the word line was high
  was -2.8 mV.
- Fix: the clamp's NAND3 has 0.9 um NMOS and the clamp two 1.2 um fingers. The write Vmin is now
  672.2 mV at code 0 and 616.7 mV at code 7, 55.5 mV apart (vmin bench, sign-off run). The goal of
  100 mV is still unmet: BOOST stays timed by ACTD, the nominal cell flips before the plates fall,
  and a boost fired from the data line bought less margin ("Boost fired from the data line bought
  less margin").

## Hold time against a slow CLK edge

- Seen (design review, R30 and R44): at slow, CLK through 200 ohm, a rising D moving 0.1 ns after
  CLK was still taken with a 300 ps CLK edge; the hold was 0.085, 0.115 and 0.146 ns at 100, 200
  and 300 ps edges.
- Cause: the late PMOS of the previous entry, and the closing moving with the CLK edge. At slow
  (1.08 V, -40 C) the NMOS threshold lies close to VDD/2, so every gate on CLK switches later at a
  slower edge: an unloaded inverter 42 ps later at 300 ps than at 100 ps, the path to the latch
  closing 55 to 65 ps.
- Attempt 1: LOPENB from ctrl through an inverter and a NAND with the latch unchanged. A rising
  input was still taken 42 to 47 ps after a falling one, and the hold at a 300 ps edge was 0.10 to
  0.12 ns at slow (scratch hold deck with twelve real latches, slow).
- Attempt 2: both enables aligned, LOPENB through an inverter and a NAND and LOPEN through two
  inverters and a NOR, with a latch sized to take both polarities alike. Both enables reached 50%
  about 0.2 ns after CLK at slow, so the latch closed late: hold 0.13 to 0.17 ns at 300 ps.
- Attempt 3, kept: LOPEN from one NOR on CLK, LOPENB from an inverter on CLK and a NAND, and the
  latch sized so a rising input needs longer to set it. Hold at a 300 ps edge 0.082 ns at slow,
  0.044 ns at fast and 0.083 ns at sf_cold (hold bench); 0.085 and 0.045 to 0.050 ns in the
  timing bench at slow and fast, with every setup at most 0 at a 100 ps edge (0 at fast).
- Not met: the hold rows (at most 0.05 ns at a 300 ps edge) at slow and sf_cold. With the setup at
  most 0 at a 100 ps edge, the shift of the closing with the CLK edge alone leaves at least about
  0.06 ns at slow. At a 100 ps CLK edge the hold is 0.015 to 0.025 ns (timing bench, slow, fast, sf_cold).

## Code 0's undershoot was word-line coupling

- Seen: at fast, 125 C, code 0 gave 13.3 mV of undershoot and code 1 only 18.2 mV (nbl bench,
  extracted), yet the clamp never opens at code 0. Its bit line stayed at +0.2 mV between BOOST
  and the reclamp.
- Cause: the window ran from BOOST rising to the word line falling, so code 0's figure was the
  dip that the falling word and select lines couple into the bit line. A first repair that ended
  the window at EARLY falling read about -0.8 mV at every code, because EARLY falls with the plate
  edge and the clamp closes about three gates later.
- Fix: the window ends when the clamp's gate rises again, and at code 0, where the clamp never
  opens, at EARLY falling. Code 0 now reads between -0.3 and +0.1 mV, and the smallest step is
  at least 0.87 of the mean step at the five corners and at fast, -40 C (nbl bench, final
  circuit).

## Raised VREF spent the boost on the discharge

- Seen: the write margin at slow rose by only 76.6 mV from code 0 to code 7, 0.55 of the code-7
  far-cell undershoot of 139.5 mV (wcode bench, nominal devices, eleven-step bisections).
- Cause: with VREF raised, the pull-down and the 0.6 um clamp have little gate drive, and the
  pull-down current lifts NBL about 100 mV above VREF. At code 7 near its margin the bit line was
  still at 0.69 V when the plates fell, so most of the plate charge finished the discharge
  instead of pushing the line below the level it would have reached anyway.
- Fix: the clamp is two fingers of 1.2 um. The bit line is down by the plate edge, and the
  margin rises from 258.8 mV at code 0 to 363.4 mV at code 7, 0.76 of the 137.7 mV undershoot.
  A 1.2 um clamp gave 0.64 (scratch run, seven-step bisections). Once the clamp's NAND3 was
  widened (below), the undershoot grew to 142.1 mV and the ratio is 0.725.

## Boost fired from the data line bought less margin

- Seen: three scratch variants that fired the boost locally, from a NAND of DL and DLB gated
  with BOOST, lowered the gain ratio at slow to 0.60 to 0.65 against 0.76 (seven-step
  bisections on the extracted column with the gate added to its netlist).
- Cause: with the enable taken from WE, the plates most likely fall while the bit line is still
  above the level where it settles. With the enable from ACTD as today, the line settles near
  0.40 V at code 7's margin and crosses the detector's 0.54 V threshold late in its slow tail.
  At low supply the gate, its inverter and the six-stage plate chain take about 5 ns at 0.7 V,
  so in both variants that were timed there the plates fell after the nominal cell had flipped.
- Fix: not adopted. BOOST stays timed by ACTD. The plate chain itself has to get shorter before
  a data-line trigger can land inside the write at low supply.

## Clamp stayed closed at low supply

- Seen: at slow, -40 C, code 7, nominal devices, the bit line went only 5 mV below VSS at 0.7 V
  and 61 mV at 0.8 V, against 138 mV at 1.08 V (scratch runs of the extracted column with the
  2.4 um clamp). At 0.7 V the clamp's gate never fell below half the supply.
- Cause: the clamp's NAND3 (0.45 um NMOS, three in series) took about 0.4 ns to pull CLOB down
  at 1.08 V, so the clamp opened only with the plate edge, and at 0.7 V the seven-stage pulse
  from BOOST to EARLY ended before CLOB had fallen. The wider clamp's gate made it worse.
- Fix: the NAND3 has 0.9 um NMOS. The bit line now reaches -144, -119, -103 and -85 mV at 1.08,
  0.9, 0.8 and 0.7 V. Faster PMOS in the same gate (0.6 um) closed the clamp 145 ps sooner but
  cut the gain ratio from 0.72 to 0.67 (seven-step bisections), so they stay at 0.3 um.

## Low-supply trim check stayed one code below the model

- Seen: at 644.4 mV, slow, -40 C, the far cell shifted to mean less 3 sigma writes at code 5 with
  9.4 mV of margin, where the model (nominal margin less 3 sampled sigma) gives -5.7 mV and picks
  its first pass at code 6 (`make trim-low`). Shifting along the static trip's sensitivities at
  1.08 V or at 644.4 mV, or along the write margin's own sensitivities at 644.4 mV, moved the
  shifted cell's margins by less than 2 mV.
- Cause: the far cell's own devices give the code-0 margin a kit sigma of 9.0 mV there, while the
  30 samples, in which every device of the column draws its mismatch, give 14.2 mV. The rest
  comes from the write driver, the mux leg, the column's other cells and the control, whose timing
  at that supply fails outright on three samples of 30.
- Fix: open. The model's sigma would have to be split into the cell's part and the column's, or
  the shifted die would have to carry the column's mismatch too. The rows stay in signoff/pending.

## Trim controller added five codes of guard

- Seen: the controller reported the first passing code plus a parameter G of 5, so on the model
  at slow it picked code 5 for a first pass of 0, where the specification asks for the first pass
  plus one guard step. With the controller bench expecting one code, 6 of its 8 cases missed:
  first passes of 0, 2 and 3 gave 5, 7 and 7, and first passes of 3 and 6 raised no_guard.
- Cause: the guard step had been taken as the fewest codes that add 50 mV of write margin at slow.
  The controller bench, the trim bench, the planted fault guard_not_added and trim_code all took G
  from that rule, so each checked the controller against itself, and no row compared the reported
  code with the first pass plus one.
- Fix: the controller adds one code, saturates at 7 and raises no_guard only for a first pass of
  7. Our own row guard_one_code counts the controller bench cases that miss this, and a case with
  its first pass at 6 was added. The production code is 1. The 50 mV never needed the extra
  codes, because code 1 holds 216.2 mV at mean less 3 sigma in the wmargin bench's 30 samples at
  slow (extracted column). The wmargin window moved down to 0.20 to 0.36 V to hold those samples.

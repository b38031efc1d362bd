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
  clock-to-ACT delay of the start flip-flop. The benches hold the inputs for 1.0 ns.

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

The logic missed the word clock at the slow library corner
==========================================================

The first pass of the logic through the stock flow (flow/config.mk at
100 MHz, the ss_100C_1v60 and ff_n40C_1v95 libraries, 5% derate) placed
7,556 cells with a worst setup slack of -10.34 ns at the slow corner and
264 failing endpoints (3_detailed_place.rpt, run /tmp/flowtry at 4462db3's
RTL). Repair after the clock tree moved it only to -10.1 ns, and the whole
flow took 38.5 minutes of wall time and 47 CPU minutes on two threads.

The worst path ran from the echo search's phase register through the
choice of lag, the 64-way shift of the transmit history, the agreement of
each sample with its local bit, the two scores of a word and the add into
each tap's total: 24.4 ns at the slow corner. Every bit count in the RTL
was written as a running sum over a loop, which synthesis builds as a
sixteen-deep chain of adders. The DC-offset search, the PRBS checker's
error counters and lock test, the trims' steps and the echo search's
update and pass judgement missed by 0.3 to 3.8 ns on shorter paths of the
same kind.

Fixes, each kept only where the logic bench's codes and figures stayed as
they were:

- winbidi_count_pkg.sv counts bits as a balanced tree, and every block
  uses it. A score is twice the agreements less the mask's count.
- The echo search runs its sums two words behind the control. The shifted
  local bits and the received word are registered, then each tap's three
  bit counts, then the totals are added. Every settle, and the gap between
  lag candidates, is two words longer, so each block still sums exactly the
  words it summed before. The echo window grows from 3,008 to 3,600 words,
  because the first pass with its retry now takes 3,449 words.
- The first pass is judged a word after its last update, on registered
  copies of that update's flags, and the final pass rounds its mean a word
  after its last update, once code_sum holds it.
- The PRBS checker adds a word's errors one word later, and keeps the
  expected word in a register beside its state. The DC-offset search sums
  a word's count one word later and waits one word more per step.

With these the synthesised netlist's worst setup slack at the slow corner,
without wires, went from -12.59 to -1.46 ns, and after the clock tree the
flow's own figure was -0.01 ns (run /tmp/flows5). The codes that the logic
finds on tests/cases/model_typical.json moved only in end a's trims (7 and
7 to 9 and 9) and end b's post2 (3 to 2). The whole logic bench gives 127
failures in 1,252 checks, against 134 before, and no unknown output (runs
/tmp/logic_new_full2 and /tmp/logic_final_rtl, RTL on the typical model).

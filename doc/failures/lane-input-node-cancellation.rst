Input-node cancellation failed in the lane
==========================================

The echo was moved from sum to the front end's input node: the replica's
cells injected into echo, the RGC's input node, so that echo and replica
would cancel as currents before the common-gate device. Each block was
redesigned for it on its own bench, and the lane was then run on the new
blocks at every corner. The blocks of that attempt are in commit ddc90cb.

1. The blocks
-------------

- rx_frontend took ports ib_sink and echo, a 42 ohm termination, an input
  sink from iref and a DC-offset DAC of 12.5 uA a code at echo, and held
  echo at 8.9 to 15.6 ohm up to 800 MHz (failure note "Input node impedance
  above 8 ohm"). Its own response to steps into and out of the pad differs
  by 2.2 to 6.5 mV (failure note "Front end's own step asymmetry is small").
- tx_driver's banks became current-steering stages. Their rising overshoot
  fell from 1.1 to 1.6 mA to 2 to 51 uA and the half-way skew to within
  2 ps, but a doublet of 247 to 339 uA stayed, and the driver drew 3.0 to
  3.5 mA (failure note "Pull-up stack node made the rising pad current
  overshoot").
- replica_driver lost its dummy stage, and its cells became steering cells
  into echo, each tap with a delay chain of its own (failure note "Replica
  at the input node still misses its edge targets").

2. The runs
-----------

The lane ran on these blocks under signoff sim, one corner a run, on the
schematic at ddc90cb. The model bench at typical ran standalone on the same
blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - bit errors (133 bits each way)
     - 1
     - 109
     - 117
     - 10
   * - residual echo, end A / end B
     - 60.1 / 21.9%
     - 131.2 / 162.3%
     - 187.0 / 271.8%
     - 149.4 / 49.1%
   * - eye height
     - -38.1 mV
     - -282.1 mV
     - -346.4 mV
     - -255.6 mV
   * - model agreement
     - 166.8%
     - 80.4%
     - 284.2%
     - 317.0%
   * - far swing, replica on / off
     - 0.924
     - 0.882
     - 0.929
     - 0.887
   * - two-end deck, CPU s
     - 1195
     - 1189
     - 1168
     - 1339

The model bench at typical gave an eye of 0 UI against
0.630 UI with the echo removed, 113 mV of echo residual at the worst phase,
and the taps' mean crossings within 14 ps of the echo's. The logic bench on
that model missed 241 of 1,252 checks, 28 ends never reaching the run state.

3. Cause
--------

The replica's rising bits crossed echo 30 to 75 ps ahead of its falling bits
at every corner, while the echo current's own rising and falling steps
agreed within 36 to 73 uA once the driver steered. A pmos steering switch
whose gate swings from 0 V to vdd turns off early on its gate's rise and on
late on its fall, so the make-before-break drive parts the two edges, and the
FIR's codes can set the mean crossing but not the split. At the lane's phase
each end samples on its own transitions, where that split becomes a residual
larger than the received swing. The replica's cells also delivered about
1.4 times their finger count in the lane against their finger count on the
block bench, which was not explained.

4. Fix
------

The blocks were returned to the design before the attempt, which makes no
bit error at any corner. The next attempt starts from the replica's edge
split: skewed delay inverters in each tap's drive (a deck of the drive alone
delays the rising path 30 ps and speeds the falling path 14 ps at the main
tap), or a low-swing steering drive whose gate level follows the cells'
source node, checked on the block bench against the echo current at every
corner before a lane run. The measurements that the attempt added stay,
except the far swing with the replica on and off: the model bench's eye
width without the echo, the driver bench's edge figures, and the logic
bench's end errors and residual at its codes. The one-end run with the
replica off (a bench resistor on the replica's bias net) went with the
blocks, because with it the clean-clone CI runs at 0bd3e51 and 09e956f read
eye_height at slow_cold as 49.9 mV, against 50.3 mV before on the same
blocks.

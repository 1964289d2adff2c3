Sourcing cells ran short of drain voltage
=========================================

The first netlist of the six-tap replica kept the old cell: a pmos source of
the reference diode's finger, a code switch and a data switch of
pfet_01v8, each 0.15 um long. Operating points of one end at the typical
and slow_cold corners (build/replica/op1.sp, not committed, main tap alone,
static data, schematic) gave these currents per source finger, against
4.17 uA nominal:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sourced
     - Sunk
     - Data switch drop
   * - typical
     - 3.37 uA
     - 3.86 uA
     - 0.57 V
   * - slow_cold
     - 2.62 uA
     - 3.30 uA
     - 0.67 V

The pmos data switch passes the tap current to the dummy pad at about 0.7 V,
so its source sits near 1.3 V with its body at vdd. The body effect then
leaves it little gate drive, and the source finger above it kept 0.27 V
(slow_cold) to 0.42 V (typical) of drain voltage against 0.58 V at the
reference diode. At L = 0.5 um that cost 20% of its current. Sourced and sunk
halves parted by 13% (typical) and 21% (slow_cold), which would have shifted
sum by the same share of every tap's step.

The code and data switches are now pfet_01v8_lvt of L = 0.35 um, the data
switch 4k + 0.5 um wide (k in units of 0.15 I_tx), and the source fingers
are 3/1 um, whose output resistance is about twice that of the 1.5/0.5 um
finger. The reference diode has 31 fingers and the copy that feeds the nmos
reference 36, so a cell finger, whose drain sits lower than the diode's,
carries I_tx/240. After the change the same operating points gave 3.60 and
3.55 uA (typical), 3.24 and 3.22 uA (slow_cold) and 3.84 and 3.82 uA (fast)
before the diode ratio was set, within 1.3% of each other at every corner.
With the final netlist a finger sources 4.09 uA and sinks 4.08 uA at
typical.

Schematic::

    vdd --[source finger x units]-- a --[code, lvt]-- b --[data dp, lvt]--+
                                                                          |
                                                                        dpad
                                                                          |
    vss --[source finger x units]-- e --[code]------- c --[data dn]-------+

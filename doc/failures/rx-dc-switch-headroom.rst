DC-offset DAC cells fell short at slow
======================================

The first DC-offset DAC in rx_frontend had pfet-free binary cells, each an
nfet_01v8 sink of the xmb unit behind a standard nfet_01v8 switch of about
0.1 um width a step of 25 uA. A code sweep with the pad open (the transfer
section of benches/blocks/rx_dc_offset_tb.sp, run standalone, schematic)
gave these weights of the positive cells in steps, against 1, 2, 4 up to 64:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit 2
     - Bit 3
     - Bit 4
     - Bit 5
     - Bit 6
   * - typical
     - 4.12
     - 8.29
     - 16.48
     - 32.84
     - 64.33
   * - slow
     - 3.29
     - 7.19
     - 14.01
     - 27.89
     - 52.93

At slow the step from code 3 to 4 was 2.7 mV and from 63 to 64 was
29.8 mV, against 12.3 mV near code 0, and a sweep with the negative cells
stepped backwards by 1.1 mV at code -93.

The switches work as cascodes. The reference-side switch has its drain
near 1.6 V and its gate at vdd, so it passes the cell's current with its
source near vdd less a threshold and the overdrive. At 105 °C and ss the
overdrive of a 0.1 um a step switch left the sink below 0.3 V of drain
voltage, where it carried 10 to 20% less than its share.

The switches are now nfet_01v8_lvt at 0.14 um a step (smallest width up to
bit 1). In the same sweep the cells from bit 2 to bit 5 are within 4% of
binary against bit 1 at every corner, and bit 0 (two units in series) is 6
to 7% short of half of bit 1. At slow, bit 6 still reads 13% short with the
pad open, because ref has fallen below 0.5 V there and the reference branch
compresses. The sinks keep 0.38 V or more at slow near the codes where the
front end rests. The switches add about 10 fF at sum (114 to 124 fF at
800 MHz at typical, front end alone), against about 17 fF for standard
switches of 0.21 um a step, which also fixed the weights.

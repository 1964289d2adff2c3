Dummy input stage at the six-tap peak current
=============================================

The dummy's common gate carries its sink current (xmsk) less whatever the
taps source into the dummy pad, and plus whatever they sink. With push-pull
taps the peak is the sum of every tap that lines up with the data. The fits
ask a main tap of up to 0.85 of I_tx and a first post tap of up to 0.40 of
I_tx, of the same sign, so a run of equal bits sources or sinks about
1.25 I_tx, and 1.35 I_tx at main code 63 with post1 code 31. The old sink of
1.0 I_tx would have cut the common gate off on such runs.

The sink is now 1.5 I_tx (360 source fingers), the common gate has 18
fingers to keep the receiver's current density, and the DC return into sum
is 1.5 I_tx. Step runs of benches/blocks/replica_tb.sp (schematic) gave:

.. list-table::
   :header-rows: 1

   * - Codes, corner
     - Common gate, sourcing run
     - Common gate, sinking run
     - g2 below vdd, least
     - Sourcing cell's Vsd
   * - main 63, post1 31, typical
     - 18 uA
     - 2.86 mA
     - 0.29 V
     - 0.50 V
   * - main 63, post1 31, slow
     - 48 uA
     - 2.68 mA
     - 0.11 V
     - 0.37 V
   * - main 63, post1 31, slow_cold
     - 87 uA
     - 2.65 mA
     - 0.035 V
     - 0.37 V
   * - main 63, post1 31, fast
     - 59 uA
     - 3.00 mA
     - 0.45 V
     - 0.64 V
   * - every tap at its top code, typical
     - cut off
     - 3.40 mA
     - 0.097 V
     - 0.27 V
   * - every tap at its top code, slow
     - cut off
     - 3.09 mA
     - 0.029 V
     - 0.23 V
   * - every tap at its top code, slow_cold
     - cut off
     - 3.16 mA
     - 0.016 V
     - 0.24 V
   * - every tap at its top code, fast
     - cut off
     - 3.62 mA
     - 0.31 V
     - 0.35 V

At the fits' largest codes the dummy stays on at every corner, with 18 to
87 uA left in the common gate. While sinking at slow_cold its auxiliary
amplifier drives g2 to within 35 mV of vdd, so the dummy starts to compress
there. With every tap at its
top code (1.86 I_tx in line) the common gate cuts off while sourcing, and g2
reaches the rail while sinking. A dummy that holds that case needs a larger
common gate and auxiliary amplifier or a sink that follows the taps' codes.

The larger return source and common gate load sum. The echo's cursor at sum
fell from 496 to 465 mV (peak of the first UI) at typical with the same driver, which the far
signal shares, so the transimpedance fell by about 6%.

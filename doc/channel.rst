.. ==============================================================================
.. channel.rst              25 mm coupled channel datasheet
.. ==============================================================================

=================
Channel, 25 mm
=================

1. Design
=========

The channel is 25 mm of fine-line package trace on an organic substrate,
modelled as three coupled conductors: the victim (vic) between two
neighbours (nb1, nb2). It is an RLGC ladder of 16 pi sections referred to
ground (node 0). One parameter file, channel/ladder.toml, holds every value.
tools/make_channel.py writes it out as the SPICE subcircuit channel_25mm in
benches/channel_25mm.spice, and winbidi/channel.py builds the same ladder in
scikit-rf for the statistical model. The SPICE file is generated and is not
edited by hand.

Each series arm holds the DC resistance, three skin-effect cells (R in
parallel with L, corners at 50 MHz, 500 MHz and 4 GHz) and the outer
inductance, which is coupled to each neighbour's by a K element. Each shunt
arm holds the capacitance to ground and three dielectric cells (G in series
with C, corners at 200 MHz, 1.2 GHz and 7.2 GHz), and a coupling capacitor
joins the victim to each neighbour. The two neighbours are not coupled to
each other. The end nodes carry half a section's shunt arm. The elements are
ideal R, L, K and C, as befits a trace outside the die.

The loss target needs a series resistance of the order of the trace's
reactance at 800 MHz, so the characteristic impedance is far from real. The
lossless impedance, sqrt(L/C), is set to 30 ohm, which brings the magnitude
of the characteristic impedance at 800 MHz to 50 ohm.

2. Ports
========

The subcircuit's ports are listed below, in order. End A is the side of the
lane's end A.

=========  ==========================================
Port       Meaning
=========  ==========================================
a_vic      victim, end A
a_nb1      first neighbour, end A
a_nb2      second neighbour, end A
b_vic      victim, end B
b_nb1      first neighbour, end B
b_nb2      second neighbour, end B
=========  ==========================================

The pads are not part of the subcircuit. In the testbenches pad_esd is placed
at every pad, and the model adds the file's 200 fF at each port.

3. Per-unit-length values
=========================

The values of channel/ladder.toml, per mm of trace, are listed below.

================================  =============================  ==============
Quantity                          Value                          Unit
================================  =============================  ==============
DC resistance                     0.725                          ohm/mm
Skin cells, resistance            0.221, 1.060, 3.758            ohm/mm
Skin cells, corner                50, 500, 4000                  MHz
Outer inductance                  0.194                          nH/mm
Mutual inductance, each side      0.0167 (k = 0.086)             nH/mm
Capacitance to ground             0.180                          pF/mm
Coupling capacitance, each side   0.0188                         pF/mm
Dielectric cells, conductance     0.00838, 0.0336, 0.300         mS/mm
Dielectric cells, corner          200, 1200, 7200                MHz
Pad capacitance (model only)      200                            fF
================================  =============================  ==============

The skin cells follow R = 0.725 ohm/mm x sqrt(1 + f / 150 MHz) within 2%
from 10 MHz to 6.4 GHz. The dielectric cells follow a loss tangent of 0.02
on the victim's 0.2176 pF/mm within 3% from 200 MHz to 6.4 GHz. The lossless
delay is 6.50 ps/mm (162 ps over the trace).

The victim's series and shunt terms that result are listed below. They come
from the model (winbidi/channel.py). L includes the inner inductance of the
skin cells, which fades with frequency.

===========  =========  =========  ==========  =========  =========
Frequency    R          L          G           C          abs(Zc)
(MHz)        (ohm/mm)   (nH/mm)    (uS/mm)     (pF/mm)    (ohm)
===========  =========  =========  ==========  =========  =========
100          0.945      0.809      2.0         0.234      85.4
400          1.393      0.559      11.0        0.230      58.5
800          1.852      0.435      21.9        0.228      50.0
1600         2.430      0.354      43.9        0.226      43.6
3200         3.447      0.293      87.3        0.224      39.0
5000         4.287      0.256      137.7       0.222      36.1
===========  =========  =========  ==========  =========  =========

4. Section count
================

Sixteen sections keep the ladder within 0.25 dB and 2 degrees of the line
up to 5 GHz, and the ladder's size modest for the lane's transient. The
check holds the ladder's S21 (200 fF pads, 50 ohm ports) against a model
ladder of 800 sections, which stands for the distributed line. The
differences are listed below, and tests/test_channel.py repeats the check.

===========  ====================  ====================
Frequency    S21 magnitude error   S21 phase error
===========  ====================  ====================
0.8 GHz      -0.003 dB             0.00 degree
1.6 GHz      -0.014 dB             -0.08 degree
3.2 GHz      -0.078 dB             -0.53 degree
5.0 GHz      -0.232 dB             -1.73 degrees
===========  ====================  ====================

5. Figures on the schematic
===========================

The testbench benches/channel.sp (bench channel) places pad_esd at all six
pads of the trace, with vdd from the corner and every pad resting at vdd/2
through 50 ohm ports. Its ac analysis reads S21 and the crosstalk of nb1 into
the victim, and a 1 A ac current into a_vic, with 50 ohm on the other five
ports, gives the victim's input impedance with pads. The figures below were
measured by `signoff sim signoff/winbidi.toml channel` at each corner, on the
schematic of pad_esd (the sizing of area 162 and perimeter 63.4).

=====================  ========  ========  =========  ========  =======
Figure                 typical   slow      slow_cold  fast      Unit
=====================  ========  ========  =========  ========  =======
loss_800mhz_db         4.233     4.255     4.245      4.211     dB
next_800mhz_db         -27.37    -27.43    -27.40     -27.31    dB
fext_800mhz_db         -29.68    -29.76    -29.72     -29.60    dB
zin_dc_ohm             67.9      67.9      67.9       67.9      ohm
zin_min_ohm            41.0      40.9      40.9       41.0      ohm
zin_max_ohm            74.0      73.8      73.9       74.1      ohm
=====================  ========  ========  =========  ========  =======

The rows channel_loss (at least 4 dB) and channel_next (at least -28 dB) are
met at all four corners. Only pad_esd and the pads' resting level move
with the corner, since the ladder's elements are ideal. With the pads
resting anywhere from 0.5 to 1.3 V at typical the loss stays within 4.231 to
4.241 dB. The input impedance is lowest at 1.6 GHz and highest near 200 MHz.

6. Model
========

With 200 fF pads and 50 ohm ports the model gives S21 of -4.20 dB, NEXT of
-27.29 dB and FEXT of -29.57 dB at 800 MHz, and S11 of -12.2 dB. The pulse
response of one 625 ps bit with 50 ps edges, as a unit incident wave into
a_vic, is listed below at b_vic, one UI apart from the peak.

==============  =========
Cursor          Value
==============  =========
pre-cursor      0.001
main            0.772
post 1          0.039
post 2          0.010
post 3          0.005
==============  =========

The NEXT and FEXT pulses of one neighbour peak at 0.032 and 0.030 of the
same unit wave.

tests/test_channel.py runs the generated ladder in ngspice with ideal 200 fF
pads and holds it to the model. S21 and NEXT from 100 MHz to 3.2 GHz agreed
within 2e-5 dB (tolerance 0.01 dB), and the transient pulse response at
b_vic and a_nb1 agreed with the FFT of S within 0.02% of the peak
(tolerance 0.5%).

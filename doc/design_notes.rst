Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures are from the schematic at tt (1.8 V, 27 C) unless a corner is named.

Error amplifier cascode bias collapsed
--------------------------------------
The first PMOS bias diode (2/4 um) could not carry its 50 uA, so VPC sat at 30 mV and the
PMOS cascodes were driven hard on. The branch now takes a quarter of the reference through a
4/1 um device, which puts VPC near 0.5 V and leaves the load devices 0.39 V of Vds.

Error amplifier tail in triode
------------------------------
With a 0.15 V overdrive on the tail and a 40/0.3 um input pair, the tail node sat at 0.22 V
with the taps at 0.9 V, so the tail was in triode at tt and would have been worse at ss_cold.
The reference diode and tail were widened to a 0.1 V overdrive and the input pair to
80/0.3 um, which lifts the tail node to about 0.25 V with the tail saturated.

Averaging resistors turned Mp off
---------------------------------
The core senses SP and SN through 2.6 kohm per half, so the divider's 15 uA dropped about
20 mV across the averaging pair. The loop read the battery 20 mV low and turned Mp off (Mp
0.2 uA, EAOUT at 1.63 V). The divider now has the same 1.3 kohm (two of the same resistors
in parallel) at its replica end of each leg, which keeps both taps at the middle of equal
legs, and Mp came back to 0.73 to 0.85 mA.

Bypass loop crossover too high with Cff
---------------------------------------
With the divider's Cff in place the taps follow SP and SN above a few MHz, which doubles the
loop gain near the crossover. Without compensation the loop crossed at 320 MHz with 27 deg of
margin, above the battery-node pole. A 150 fF MIM from EAOUT to VSS brings the crossover to
65 to 90 MHz with 74 to 82 deg of margin on the schematic.

Bench pitfalls in ngspice
-------------------------
In a ``.control`` expression, ``<`` and ``>`` are file redirections, so a comparison must be
written with ``lt`` and ``gt``. Only one ``.control`` section of a deck is run, so shared
control code sits in an include that holds a whole section (``rf_run.inc``). After an
earlier ``.ac`` the noise spectrum is still the plot ``noise1`` only while no other noise
analysis ran before it in the same deck.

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

Mp current and loop margin at the reduced width codes
-----------------------------------------------------
With one slice of four on (code 00), Mp fell to 0.19 to 0.24 mA and the bypass loop kept 27
to 36 deg, because the replica's fixed 75 uA reference asks each half for 8 x 75 uA x n/4 of
Mp while the battery node's impedance grows as 4/n. The replica reference is now 300/n uA (3
units of 25 uA, one more with W0 = 0, three more with W1 = 0 and five more with both at 0),
its tail reference leg takes 1/24 of each extra unit so the replica's inverter current stays
put, and EAOUT takes 0.3, 1 or 4 pF more at codes 10, 01 and 00. At tt Mp is then 0.65 to
0.81 mA and the margin 75 to 77 deg over the four codes.

Group switches leaked VDD into VBP
----------------------------------
At fs_hot with code 00 the replica died (VBN and VBP near 1.5 V, OUTR at 0.09 V, Mp 80 uA).
The off transmission gates on the VBP side of ``lnta_input`` had lvt PMOS devices with Vgs = 0
between the VDD-tied resistor end and VBP, each leaking 5 uA at 125 C, and four of them
outran the 10 uA of the loop P amplifier. Those four PMOS devices are now standard Vt, which
leak 80 pA there. The NMOS side of each gate carries VBP at every corner.

Block-level findings
--------------------
These were met while the blocks were sized on their own.

- An nfet_01v8 of 4/1 um with 2 um fingers fails the BSIM4 parameter check (Dsub is
  negative) and ngspice drops the netlist. 4 um fingers are used.
- A pfet_01v8 at L = 1 to 2 um needs 1.2 to 1.3 V of Vsg at a few uA, which leaves no mirror
  headroom at 1.71 V. The replica's PMOS mirrors are pfet_01v8_lvt.
- The replica's reference mirrors ran 6% high with 1.7 V across them. Cascodes with their
  gates on the opposite rail fixed it.
- A single low-noise switch across the 24-unit tail reference did not scale from the
  replica's own switch, so the tail rose 13 to 38% in low-noise mode. Each unit now has its
  own switch.
- Loop N of the replica with L = 1 um loads left 2.7 mV of error at ff_cold and fs_hot.
  L = 4 um loads bring it under 1 mV.
- The trim tree's 4 um transmission gates loaded X with 215 fF and cancelled the Cff lead.
  1 um gates cut that to 45 fF.
- Standard-Vt bias switches reach 350 kohm at 0.9 V at ss_cold. The bias gates use lvt
  NMOS devices (and the VBN side lvt PMOS devices).
- 0.69 um divider units gave 2.0 mV sigma of X - Y. 1.41 um units bring it to 0.73 mV, about
  half a trim step.

Mixer gate drive at slow and cold
---------------------------------
With the baseband at VDD/2, each switch had 0.855 V of gate drive at 1.71 V, and ``twotone``
gave 0.9 dBm at ss_cold. Halving the switches, so that the 50 ohm LO source charges half the
gate, left it at 0.4 dBm, so the edge rate was not the cause. The on-resistance of a switch
with so little overdrive follows the signal at OUTA. The IP now asks the next stage for a
baseband common mode of 0.4 VDD and loop P of the replica servos the replica's output to a
2/5 tap of VDD, which gives the switches 0.6 VDD of drive. PIIP3 is then 17.3 to 18.2 dBm
over the five corners (schematic, one ``twotone`` run a corner).

The spectrum of a switched record
---------------------------------
The first runs of that fix showed tt falling from 14.6 to 7.6 dBm, while the core's own
DC-derived PIIP3 rose. ``measure.py`` sampled the record's linear interpolant at 64 GS/s
before the FFT, and the switching edges carry LO harmonics far above that rate. The 71st
harmonic of 900 MHz with the 40 MHz tone difference lies 60 MHz from 64 GHz and folded onto
the third-order bin. The same records gave -55 to -77 dBc depending on the sampling rate.
The window coefficients are now integrated segment by segment in closed form, which folds
nothing, and a test plants such a harmonic. With that, tt reads 18.2 dBm.

Battery error read at the averaged nodes
----------------------------------------
The trim first compared SP - SN with SPR - SNR. The divider's 15 uA flows through the 1.3
kohm averaging resistors, so SP - SN sits 39 mV inside the real battery, and every code read
-30 to -50 mV. The error is now the mean of the two halves' SPA - SNA and SPB - SNB, less
SPR - SNR.

Trim range too narrow
---------------------
With 101 ohm steps a code moved the battery by 2.85 mV, and the eight codes covered -11.4 to
+8.6 mV about the nominal code. Over 30 samples the untrimmed error had a mean of -2.0 mV and
a sigma of 3.3 mV, and one sample kept only 0.26 mV of room at code 0. The steps are now 148
ohm (4.1 mV a code), which leaves at least 5.5 mV of room over the same samples.

Loop P tail in triode after the tap moved
-----------------------------------------
With outr and its tap at 0.4 VDD, the 8/1 um NMOS pair of loop P put its tail node at 0.096 V
at ss_cold, below the tail's 0.148 V saturation voltage, and the tail carried 7.4 of its
10 uA. A 40/0.5 um pair brings the node to 0.137 V and the current to 8.6 uA. A PMOS pair
with an NMOS mirror kept its tail saturated but starved its own output side at fs_hot, where
VBP sits at 1.0 V, and outr ended 56 mV from its tap. The NMOS pair keeps outr within 4.3 mV
of the tap at every corner.

Baseband common-mode tolerance
------------------------------
A next stage whose common-mode loop misses 0.4 VDD shifts the core's NMOS and PMOS currents
apart. One ``twotone`` run each, outside CI and on the first-cut schematic core, before the core
was drawn, with the next stage's common mode 30 mV above and below 0.4 VDD gave 18.0 and
18.4 dBm at tt (18.2 at 0.4 VDD) and 17.5 and 17.7 dBm at ss_cold (17.9 at 0.4 VDD), with the
conversion transconductance within 1%. They were not repeated on the drawn core, and no bench
runs this case. A later run of the present schematics, outside CI and with no record kept,
showed a common mode 30 mV above 0.4 VDD lowering PIIP3 by more than 0.4 dB at ss_cold, so the
next stage should hold 0.4 VDD closely.

Extracted transients several times slower
-----------------------------------------
Magic writes every gate finger as a device of its own, 1367 devices where the schematic has
about 120 multi-finger ones. A ``conv`` run at tt took over 10 minutes of CPU on that netlist
against 3.3 on the schematic, which the CI budget could not hold. ``make extract`` now merges
the parallel fingers of Magic's extraction into multi-finger devices and drops the dummies,
keeping every capacitor, and both configurations simulate that netlist. ``conv`` at tt then
took 3.7 minutes.

Bypass loop crossover on the extraction
---------------------------------------
The extracted core crosses over at 62 MHz against 84 MHz on the schematic at tt, with 78 deg of
margin against 75, and the battery rises from 16.7 to 18.2 ohm at 40 MHz. Runs with groups of
extracted capacitors removed put it on the wiring: the bottom plates of the switched
compensation capacitors, about 88 fF on each of X and Y beside their 0.5 pF of Cff, and the
wiring of EAOUT itself. Magic also reports metal 4 to metal 3 coupling across each MIM plate
(118 fF from EAOUT to CCC), which may count part of the capacitor twice. The margin rose, so
nothing was changed.

Loop margin lost to a notch above the crossover
-----------------------------------------------
On the extracted core at ff_cold, ``measure.py pm`` refused the bypass loop because the phase of
T turned by 96 deg between two points near 2.8 GHz, where abs(T) is 4e-5. The phase is now
unwrapped up to the crossover only, and a fast turn below the crossover still fails.

Start-up without the kick device
--------------------------------
With the kick device of the replica's start-up left out, ``startup`` still settled in 2.3 to
3.5 us at all five corners, because IREF ramps with the supply and the loops leave the zero
state by themselves. The bench therefore does not show that the start-up circuit is needed,
and a planted fault that removes it is not caught. The circuit faults of the sign-off
configuration are a wiring slip at the mixer's instance (``tests/faults/lnta_lo_swap.patch``)
and undersized NMOS coupling capacitors (``tests/faults/lnta_input_coupling.patch``) instead.

Open limits of the first cut
----------------------------
The Cff lead of the divider peaks at 3.6 to 7.1 MHz, not near the crossover, because the
source resistance at the taps (35 to 58 kohm with the trim tree) is far too high for a lead
at 100 MHz without drawing several times the replica's current. At the crossover the divider
is a flat gain of 0.77 to 0.83. The mixer switch meets 15 ohm at ss_cold with no current
(14.7 ohm) but reaches 20.6 ohm with 3.25 mA flowing out of OUT.

Bench pitfalls in ngspice
-------------------------
In a ``.control`` expression, ``<`` and ``>`` are file redirections, so a comparison must be
written with ``lt`` and ``gt``. Only one ``.control`` section of a deck is run, so shared
control code sits in an include that holds a whole section (``rf_run.inc``). After an
earlier ``.ac`` the noise spectrum is still the plot ``noise1`` only while no other noise
analysis ran before it in the same deck.

Model block runs fell back to gmin stepping
-------------------------------------------
With the kit's ``ngbehavior=hsa`` that signoff sets, the DC sweeps of ``model/decks/devices.sp``
with reltol 1e-5 fell back to dynamic gmin stepping at every point, and took 2.5 minutes at tt.
With reltol 1e-6 the cold corners did not finish. A 1e12 ohm shunt on every node
(``rshunt=1e12``) lets each point converge directly, in 45 s at tt. The tight reltol stays,
because at the default 1e-3 the PMOS fit kept a 1.6 uA residual and its cubic term moved by
a third between fit orders. On the extracted core the shunt no longer stopped the gmin stepping:
the unbiased error amplifier's nodes rest on leakage alone, and every point took about 170
Newton iterations. The sweeps now hold IBA and EAOUT through 1 kohm (the AC runs see 1 Gohm
again) and take 877 points instead of 4044, and the model's block runs fell from 144 to 18 s of
CPU at tt with the model's PIIP3 moved by 0.001 dB. At ff_cold every point still falls back to
gmin stepping (41 s).

Input network fit missed the coupling high-pass
-----------------------------------------------
A two-pole fit of the NMOS gate transfer from 200 MHz to 3 GHz missed it by 4.4% at 200 MHz,
where the 10 MHz high-pass of the coupling capacitor and the 20 kohm bias resistor still turns
the phase by 4 deg. The fit now starts at 20 MHz and takes the lowest order, up to four poles,
that meets 2% everywhere on its band. The NMOS gate then takes three poles (the high-pass near
7 MHz and a pair near 4.6 GHz).

Bypass loop fit needs four poles
--------------------------------
The transfer from the mean battery voltage to the pass device gates has a dominant pole near
2.4 MHz, the divider's Cff doublet between 2 and 7 MHz and a pair near 700 MHz, and flattens at
0.3 above 1 GHz. Fits of up to three poles missed it by 10% near 4 MHz, and a four-pole fit from
100 kHz to 2 GHz meets it within 1.4% at every corner.

Known-cubic test of the model read 0.46 dB high
-----------------------------------------------
A model whose halves were each a pure cubic transconductor gave a PIIP3 0.46 dB above
sqrt(4/3 g1/g3). The model was right. Behind an ideal 25% four-phase mixer the LO's third
harmonic, a third of the first and of opposite sign, folds the 3 f1 and 3 f2 products onto the
third-order bins, so the product seen is (3/4 - 1/12) g3 A^3. A separate NumPy run of the same
cubic through ideal switches gave -1.301 dBm against the model's -1.301 dBm. The test now
expects sqrt(3/2 g1/g3).

Model PIIP3 and the LO edges
----------------------------
The model's switches change phase at once on a step boundary, and its PIIP3 came within 0.02 to
0.89 dB of the transistors at the five corners, above the 0.5 dB goal at four of them. The LO
edges move PIIP3 by more than that error. On the transistors, with 5 ps instead of 30 ps edges at the
LO sources (still behind 50 ohm into about 1.3 pF of switch gates), PIIP3 rose from 17.3 to
19.6 dBm at ss_hot and fell from 18.0 to 17.6 dBm at ff_cold. The gate RC of the LO drive
leaves about 40 ps a phase in which neither switch is fully on. A switch conductance that
follows the LO voltage at the gate, from a transient of the mixer block with its LO drive,
would be the next step of the model.

Records stopped by their time limit and the model's floor
---------------------------------------------------------
The first ``make records`` ran the five corners at once with three model runs each, beside a CI
run, and every corner passed its 60 minute limit with the 900 MHz close-in runs (634,000 steps
each) still going. The runs now start longest first and the bench may take 150 minutes. In the
second run, tt, ff_cold and fs_hot finished, but at ss_hot and ss_cold the third-order product
at -35 dBm a tone lay within 20 dB of the model's numerical floor, and the intercept measurement
refused it. The intercept sweep now starts at -25 dBm, and those two corners were run again.

Battery wiring hidden from the benches
--------------------------------------
CI extracts capacitance only, so the 5 to 15 ohm between the battery plates and the slices,
unequal between the halves, showed in no figure. Each half's plates joined one row only and
reached the other through 2 um buses, and half B's link crossed column A. We now link each half
to both rows with m5 links of one length and measure the wiring from a one-off RC extraction by
nodal analysis (``make battery-wiring``). About 3.5 ohm a slice is measured. We first put 2.8 ohm
of that in the contacts of the resistor heads, which was wrong. Split by layer (Layout of the
core, Wiring records), 2.41 ohm is li that Magic carries sideways across each 5.73 x 2.16 um head
while the current in the layout runs down through its mcons, 0.19 ohm is head contacts and mcon,
and the metal and vias are 0.85 to 0.95 ohm.

Guard rings set the half-slice pitch
------------------------------------
At a 7.2 um pitch the generator's guard rings of neighbouring 12-finger devices came 0.13 um
apart, which broke difftap.3, li.3 and licon.2, and the tail wells stood out of the row-end
cells, which broke nwell.2a. A 7.6 um pitch fixed both.

Gate load of nets in both rows
------------------------------
Once every gate net ran in both rows of half-slices, its wire capacitance roughly doubled (98
against 44 fF for GNA0), a divider against the 0.7 pF coupling capacitor. Stopping each track at
its net's last strip brought it to 62 fF. Conversion transconductance at tt is 11.75 mS against
11.8 mS before (one ``conv`` run at tt on each extraction).

Bus ends and links over the plates
----------------------------------
The last gate bus before the array had no neighbour on one side and put GNA0/GNB0 4.2 % apart.
With the two enable buses at the ends every gate pair is within 1.7 %. An m5 link over one plate
column couples to that column's top plate, and links that stopped at B's tab gave SPA about
100 fF more than SPB. Every link now runs over both columns, and SPA/SPB is 1.86 % apart.

Feed-forward capacitors under the links
---------------------------------------
Both Y feed-forward capacitors sat under row 1's SPA link and the X pair under row 0's SNB and
SPA links, and the Y bus ran 0.6 um beside column A's SNA sheet for 118 um. Y coupled 301.7 fF
to half A and 266.0 fF to half B. The capacitors now sit below the battery column, where no link
runs, as X Y Y X about Mp's centre with half B's pair mirrored, and the taps reach them on the
error amplifier's own tracks. Each tap now couples alike to both halves (262.1 and 262.6 fF).

Free edges of the link stack
----------------------------
Half A's links meet each other between the rows, and half B's lie at the outer edges of the
stack with nothing beside them. B's links so had 7.0 % (SP) and 6.5 % (SN) more capacitance to
VSS than A's, found by extracting copies of the layout with parts taken out: taking out Mp, the
averaging resistors or the error amplifier moved the difference by 1.1 fF at most. m5 shields on
VSS beside the outer links and between the rows, each 1.6 um from a link, bring the pairs to
0.73 and 1.81 %. The links gave up 1.4 um of width for the shield between the rows, which moved
the wiring a slice by 0.01 ohm.

MIM plate off its cell's centre
-------------------------------
The first placement of the four feed-forward capacitors failed DRC (capm.11 and met3.3d), because
the kit's cap_mim_m3_1 cell puts its plate 0.73 um off the cell's origin, towards its contact
strip, and the SP strip beside the Y pair came 0.87 um from its plate. The Y pair now sits
10.35 um from the centre line and the X pair 24.5 um, which keeps 1.37 um.

Split loads beside the EAOUT riser
----------------------------------
With the error amplifier's loads split, the outer load half's E1 strip put the E1 track's end
against the EAOUT riser, and the draw script's spacing check stopped the layout. The load halves
now carry their F strip on the outer side and their E1 strip on the inner side.

Spectrum floor from the whole band
----------------------------------
The floor was the median of every baseband bin within 15 tone offsets. A record cut at 250 ns
passed with the bins beside its product only 7 dB below it, and a record with a 0 dBm blocker
at 1030 MHz was refused because the blocker's own products lifted the median. The floor is now
the largest free bin within three bins of each line, and the last window is compared with the
one before it. At tt the 400 ns two-tone record read 17.61 dBm in its 200 to 300 ns window, its
product only 17 dB above the floor beside it, against 17.84 dBm in the last window. A 600 ns
record read 17.856 and 17.857 dBm in its last two windows.

Two-tone settling
-----------------
The slow part of the two-tone's start is a differential mode of the baseband nodes, 400 pF
against about 100 ohm, which decays with about 40 ns. The tones start at full amplitude, so the
20 MHz baseband current steps on and excites it. Three tries to shorten the record were run at
tt, 300 ns each. With the 920 MHz tone's phase moved by 180 degrees the first 50 ns carried
about five times the differential DC, as the phase of the next stage's impedance at 20 MHz
predicts. With the phase moved by 22 degrees either way the DC fell or rose, but the bins beside
the product stayed high up to 300 ns in both. The records therefore run to 500 ns, where both
windows agree at tt, and ``conv``, whose fundamental settles within 0.01 dB by 200 ns, runs to
200 ns.

DC-derived IIP3 at two fit orders
---------------------------------
With +-100 mV and default tolerances the cubic at the sweep's edge was only 1e-3 of the linear
term. The sweep is now +-200 mV at reltol 1e-6 and is fitted at fifth and seventh order. On a
+-600 mV sweep at tt the seventh-order PIIP3 holds at 18.30 dBm within 0.005 dB up to +-250 mV,
and beyond +-350 mV the fits diverge. At tt the two orders read 18.316 and 18.304 dBm, and
17.04 and 17.019 dBm at ss_cold. A 1e12 ohm rshunt did not stop the gmin stepping at each point
here, and it gave a floating node an operating point instead of failing, so it is left out.

Two-tone at a 2 ps step
-----------------------
``make step-check`` first ran ``twotone`` at 4 ps and ``twotone_fine`` at 2 ps at every corner
with the PULSE LO. Every 2 ps run stopped at 481.7 ns with 'Timestep too small', the PULSE
breakpoint fault that the tool notes describe for long LO runs, with KLU as without it, and
``measure.py`` now refuses such a record. ``twotone_fine`` therefore drives the LO without
breakpoints (``benches/lo_smooth.inc``, the same 30 ps edges behind the same 50 ohm), and its
runs reach 500 ns. With KLU in both, PIIP3 moved by -0.16 (tt), +0.44 (ss_hot), -0.08
(ss_cold), +0.03 (ff_cold) and +0.12 dB (fs_hot) from 4 to 2 ps, and gc by less than 0.02 %
(``doc/records/step_check.csv``). Each move holds the change of LO form as well as that of the
step. Against the 2 ps figures the model PIIP3 of the 4 ps runs is 0.55 (tt), 0.87 (ss_hot), 1.12 (ss_cold),
0.69 (ff_cold) and 0.36 dB (fs_hot) off, so the model's 1.5 dB row holds against the converged
figures too, and its 0.5 dB goal is met at fs_hot alone.

One transistor two-tone a corner
--------------------------------
The model's row compared the model with a second transistor two-tone that the ``model`` bench
ran itself, since benches share no results, so every corner simulated the same 500 ns record
twice. ``twotone`` is now a command bench (``python3 model/bench.py twotone``) that runs the
plain deck ``benches/twotone.sp`` and then the model's block runs and Icarus run at the same
corner, and prints PIIP3, gc and the model's error from one transistor run. A deck with a post
script would keep signoff's own checks of the deck, but the model's block runs need the corner's
header, and a deck's post is handed a ``$SIGNOFF_HEADER`` that names a file that signoff does not
write for decks, so the model cannot run from a post. The command therefore makes the deck's
checks itself. It fails on any ngspice error, on a measure or vector that failed, and on a record
that ends short of the deck's ``record_end``, and every figure that it prints is measured from the
records that its runs wrote (``rf.dat``, ``bias.dat`` and the model's record), never read back
from a log. A failure of the model's part now voids PIIP3 at that corner as well. CI fails either
way, since the model's row is locked too.

KLU in the transient decks
--------------------------
``.options klu`` is set in ``benches/rf_run.inc``, ``benches/power.sp`` and
``benches/startup.sp``, and nowhere else, because KLU breaks ``.noise``. ``make klu-check`` ran
every transient bench with and without it at each corner where its rows are judged, the runs
without it in a copy of the tree with the option taken out. Every judged figure agreed to the
last digit that signoff prints, and most to all six printed digits (``conv`` 11.7448 mS at tt
with both, ``twotone`` 17.0099 against 17.0100 dBm at ss_hot). KLU took the CPU time of each run
down by about a fifth: ``twotone``'s deck from 344 to 266 s at tt, ``conv`` from 145 to 113 s,
``blocker`` from 358 to 270 s, ``startup`` from 43 to 35 s and ``power`` from 105 to 83 s
(``doc/records/klu_check.csv``). The other figures of those runs, such as the drift still to
come and the floor margin, moved by up to a few percent at ss_hot.

Sidebands convert differently
-----------------------------
At tt the 880 MHz tone converts at 13.27 mS and the 920 MHz tone at 11.75 mS, 1.06 dB apart,
and ``gc_ms`` is their mean. The next stage is 200 ohm against 400 pF per node, about
2.0 - j19.7 ohm at 20 MHz. The mixer translates it to 900 MHz with opposite reactance on the two
sides of the LO, and there it meets the 1.49 pF from OUT to ground (118 ohm at 900 MHz), so the
two tones see different current dividers. The model holds both, and it gives the same split at tt
(13.34 and 11.76 mS). With OUT's capacitance to ground taken out of the model's coefficients the
split falls to 12.81 and 12.48 mS (0.23 dB). These are one model run each, with the coefficients
of the ``twotone`` run at tt of ``make step-check`` at commit 78934e8. ``conv`` uses the 920 MHz
tone, so it reads the lower of the two (11.74 mS at tt).

Mixer fingers on the generator's grid
-------------------------------------
The switches had 45 fingers of 10 um, which cannot be split into the two equal units that a
common centroid of each switch needs. 48 fingers of 9.375 um came out of the kit's generator as
9.38 um, 450.24 um a switch, because it draws finger widths on a 10 nm grid. Each switch is now
50 fingers of 9 um, exactly the 450 um of the schematic, drawn as two units of 25.

Wide m3 between the mixer's plates
----------------------------------
The first mixer layout failed DRC with 16 errors of KLayout's m3.3cd and 32 of Magic's met3.3d.
An m3 plate wider than 3 um needs 0.4 um to other m3, and each unit's output and baseband
plates came 0.3 um apart across the unit's centre line, where their bands meet. Both plates now
stop 0.05 um short of the band's inner edge.

LO lines of unequal load
------------------------
The first extraction of the mixer gave the LO lines 125.8, 130.9, 130.9 and 121.7 fF (LO0 to
LO3). LO0 ran 0.3 um beside the top baseband track for the width of the array, with 12 fF to
BBQN, and LO3 had nothing beyond it. VSS shields now run between the LO tracks and on either side
of them. The first shields, 0.3 um wide, took no via onto their m3 ties and were extracted as five
floating nets, so each shield now widens into a pad beyond the LO tracks' ends. The lines then
measure 130.1 to 131.9 fF.

Conversion lost to the mixer's output capacitance
-------------------------------------------------
With the mixer simulated from its extraction, ``conv`` at tt gives 11.618 mS against 11.891 mS
with the mixer's schematic (2.3 % less), and ``noise`` 1.3983 against 1.3949 nV/rtHz (one run of
each at commit 9abb887, the schematic runs from a copy of ``signoff/tarpon.toml`` without the
mixer's cell). Each output carries 482 fF in the extraction, and about 400 fF of it is to the
baseband pins, which the next stage holds at AC ground. Extractions of one unit drawn alone gave
36 fF between its output and baseband columns with short bands at the fingers' ends and 47 fF
with the half-unit bands of the layout. About 290 fF of each output's 400 fF is thus the device's
own contact columns, which the transistor model does not hold, and about 80 fF the bands. The
bands stay, because they feed each m1 column over half its length, and Gc keeps 3.6 mS above its
limit at tt.

Circuit fault in the drawn mixer
--------------------------------
The planted circuit fault of the mixer (``tests/faults/mixer_lo_phase.patch``) wired the phase 0
switch of OUTA to LO2 in ``cells/mixer_4ph.spice``. Once the whole circuit simulates the mixer
from its extraction, the patched schematic no longer reaches the benches: signoff refuses the
extraction as not one of the patched cell, every run of ``noise`` gives no value, and the faults
check fails with no item gone from pass to fail. This was seen in one run of that configuration
with this fault alone (``signoff run --only faults`` at commit 9abb887, 1325 s of wall time and
3451 s of CPU on 3 cores, most of it the clean run of every row, which met every row with both
blocks extracted). The patch was removed. The slip moved to the level that the benches still
simulate, LO1 and LO2 swapped at the mixer's instance (``tests/faults/lnta_lo_swap.patch``,
caught by the ``phases`` bench), and into the mixer's layout script, where LVS catches it.

Noise with the mixer running
----------------------------
The running-mixer estimate of the IP's noise (``conv.vn_ip_nv``, see "Noise with the mixer
running" on the testbench page) misses its 1.8 nV/rtHz at every corner. These are ``conv`` runs
of commit a917a18 on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - gc, mS
     - IP, nV/rtHz
     - Next stage, nV/rtHz
     - Switches, nV/rtHz
     - Core transistors, core resistors, switches (% of the IP's folded power)
   * - tt
     - 11.74
     - 2.34
     - 1.10
     - 0.50
     - 65, 29, 4.6
   * - ss_hot
     - 10.08
     - 2.99
     - 1.36
     - 0.86
     - 66, 25, 8.2
   * - ss_cold
     - 12.09
     - 1.97
     - 0.90
     - 0.47
     - 60, 33, 5.6
   * - ff_cold
     - 13.24
     - 1.93
     - 0.94
     - 0.30
     - 63, 32, 2.5
   * - fs_hot
     - 10.26
     - 3.01
     - 1.42
     - 0.86
     - 66, 25, 8.1

At tt the held estimate of the IP's part is 1.32 nV/rtHz (``noise``'s 1.40 less the next
stage's share). Three factors take it to 2.34. The running mixer converts at 11.74 mS, 9 % below
the held transfer of 28.7 mS times |c_1| = 0.450, which gives 1.46. The two sidebands of the
harmonics 1 to 7 fold 2 x 0.237 of flat noise onto the I output against the signal's 0.203, a
factor of 1.53 in noise, which gives 2.23. The IP's held noise then rises from 38 to 57 pA/rtHz
between the fundamental and the 7th harmonic, which adds 5 %. Of the folded noise power at tt the
core's transistors give 65 %, its resistors 29 %, the switches 4.6 % and the input network
1.4 %, and the fundamental carries 77 %, the 3rd harmonic 13 %, the 5th 6 % and the 7th 4 %.

The fold itself is not the cause. ``make noise-fold-check`` drove Rp and Rn of every half-slice
with seeded noise in a transient with the LO running, and the differential I current's noise came
out 0.34 dB below the fold of the same resistors' .noise contributions, within the 0.5 dB stated
for the check (``doc/records/noise_fold_check.csv``).

Three choices of the estimate move the figure, and none of them was taken here. The figure is
that of the I output alone; with I and Q combined, each frequency of I + jQ takes one sideband of
each harmonic, and the figure falls by a factor of 1.41, to 1.66 nV/rtHz at tt but still 2.11 at
ss_hot and 2.13 at fs_hot. gc is the 920 MHz tone's, the lower of the two sidebands (see
"Sidebands convert differently"), and through the 880 MHz tone's 13.27 mS the figure at tt would
be 2.07. The harmonics above the 7th, which the fold leaves out, add 0.51 dB at tt on the
schematic views. The circuit was not changed and PIIP3 was not traded, and the row stands in
``signoff/pending``.

Running-mixer noise: three attempts
-----------------------------------
The IP's running-mixer noise was split by device group, and three mends were then tried on
patched copies of the schematic. None of them is in the product, and none met 1.8 nV/rtHz at
fs_hot.

``benches/noise_groups.py`` folds each device's contribution from a ``conv`` run's
``noise_fold.dat`` exactly as the bench folds the whole IP, and sorts the devices by block. In the
core it sorts them by the net on the gate or at the resistor's ends, seen from ``lnta_core``,
because the extracted core's devices are renumbered. The groups add up to the bench's
``vn_ip_nv`` to the printed digit. The runs below are ``signoff sim signoff/tarpon.toml conv``
at commit ea73a3a, with the core and the mixer from their extractions, and the same bench at
fs_hot on the schematic views (``--schematic``).

.. list-table::
   :header-rows: 1

   * - Group
     - fs_hot, extracted (% and nV/rtHz)
     - ss_hot, extracted
     - fs_hot, schematic
   * - Input NMOS
     - 38.5, 1.88
     - 38.7, 1.87
     - 36.9, 1.63
   * - Input PMOS
     - 24.6, 1.50
     - 23.8, 1.47
     - 23.3, 1.30
   * - Rn and Rp
     - 24.4, 1.50
     - 24.8, 1.50
     - 29.7, 1.47
   * - Mixer switches
     - 7.8, 0.84
     - 8.0, 0.85
     - 4.3, 0.55
   * - Triode tails
     - 3.3, 0.55
     - 3.3, 0.55
     - 4.0, 0.54
   * - Gate-bias resistors of the input network
     - 1.0, 0.31
     - 0.9, 0.28
     - 1.3, 0.31
   * - Error amplifier, averaging resistors, Mp
     - 0.36, 0.18
     - 0.36, 0.18
     - 0.43, 0.18
   * - Bias, divider, input switches, low-noise switches, wiring
     - under 0.1
     - under 0.1
     - under 0.1
   * - The IP (``vn_ip_nv``), gc
     - 3.03 nV/rtHz, 10.17 mS
     - 3.01 nV/rtHz, 10.00 mS
     - 2.69 nV/rtHz, 10.89 mS

At fs_hot a half-slice's input NMOS carries 0.43 mA with a gm of 3.96 mS and its PMOS 3.49 mS
(one operating point of the schematic in a copy, with phase 0 parked), so a half has about 32
and 28 mS. Reaching 1.8 nV/rtHz from 3.03 means keeping 35 % of the noise power. Everything but
the input pair holds 37 %, which is 1.84 nV/rtHz, so no gm in the input pair gets there while
the resistors stay as they are. A core scaled by N (input pair and tails N times wider, N times
the current, Rn and Rp divided by N) keeps its linearity in volts to first order and divides its
91 % by N. With the switches and the input network as they are, 1.8 nV/rtHz needs N of at least
3.4, a half's gm near 110 and 95 mS, and about 12 mA a half instead of 3.5 mA. Each unit of N
costs 15.4 mW at tt (attempt 2 below added 9.3 mW for 0.6 times more tail current), so that
core would take about 55 mW against the specification's 28 mW. By the same reckoning the power
row allows N of 1.7, which would leave about 2.4 nV/rtHz at fs_hot on the extracted blocks.

Every attempt below is one patched copy of commit ea73a3a, run with ``--schematic`` beside an
unpatched copy of the same commit. ``conv`` ran at fs_hot, ``power`` at tt and ``twotone`` at
ss_cold, the corner of the lowest PIIP3 in the sign-off record of commit dac2117 (16.98 dBm,
with ss_hot at 17.09).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change in the copy
     - ``conv`` gc at fs_hot, mS
     - ``conv`` IP at fs_hot, nV/rtHz
     - ``power`` at tt, mW
     - ``twotone`` PIIP3 at ss_cold, dBm
   * - None
     - Unpatched
     - 10.89
     - 2.69
     - 17.19
     - 17.31
   * - 1, no linearity cost
     - Each mixer switch 900 um in 100 fingers, each gate-bias resistor 40 kohm (l = 82.6 um)
     - 10.25
     - 2.93
     - not run
     - not run
   * - 2, more current
     - Replica tail reference 33.3 uA instead of 20.8 uA (``xmref`` and ``xmrefc`` 32/2 um), so a
       half-slice's input pair carries 0.74 mA instead of 0.43 mA
     - 12.10
     - 2.50
     - 26.46
     - 15.92
   * - 3, linearity traded
     - Rn and Rp halved, a second unit in parallel with each, and the same in the replica and in
       the 24 units of its reference leg so the current stays put
     - 13.89
     - 2.38
     - not run
     - 14.75
   * - 2 and 3
     - Both changes
     - 16.12
     - 2.16
     - 26.64
     - 14.05

Attempt 1 made the noise worse. The wider switches lowered the input network's part from 0.31 to
0.24 nV/rtHz as intended, but the switches' own part rose from 0.55 to 0.83 nV/rtHz and gc fell
by 6 %. We expect the cause is the 50 ohm LO source driving twice the gate, with slower edges,
and twice the switch junctions on the core's outputs, but the two were not run apart. The groups
that cost no linearity hold 9.6 % of the schematic's noise power at fs_hot, so even removing
them entirely would leave 2.55 nV/rtHz there.

In attempt 2 the input pair's current rose by 1.72 times (the Mp reference, 75 uA of the 500 uA,
stays), but its gm only by 1.23 times for the NMOS and 1.42 times for the PMOS, and the
resistors' part did not move (1.47 and 1.50 nV/rtHz). PIIP3 fell by 1.4 dB. Attempt 3 cut the
resistors' part by the expected square root of two, from 1.47 to 1.04 nV/rtHz, for 2.6 dB of
PIIP3.

The two together gave the lowest figure, 2.16 nV/rtHz on the schematic, at 26.6 mW. That copy
also ran ``twotone`` at ss_hot (14.73 dBm) and ``blocker`` at ss_cold (14.92 dBm, the lowest
Mp current 0.41 mA), so ss_cold stays the worst corner at 14.05 dBm and both blocker rows are met. If the
extraction adds what it adds unpatched (3.03 against 2.69), the copy would read about 2.4
nV/rtHz on the extracted blocks. PIIP3 at the other corners was not run for any copy. Note that
the real-number model missed its 1.5 dB row in the copies with more current (4.4 dB for attempt
2, 3.2 dB and 2.7 dB at ss_cold and ss_hot for both), against 0.85 dB unpatched and 0.11 dB for
attempt 3. This was not looked into.

None of the three attempts, and no combination of them, meets 1.8 nV/rtHz at fs_hot. The best
one keeps the power under 28 mW at tt and PIIP3 above 12 dBm, and still reads 2.16 nV/rtHz.
Closing the gap needs about 3.4 times the core's current and conductance, near twice the power
row, and no change that costs no linearity is large enough to matter. The row stays in
``signoff/pending``.

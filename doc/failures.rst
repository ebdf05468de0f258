Design failures
===============

Each entry is a failure met in simulation while the first converter was built, with its cause and the fix.

Ring frequency grew with the square root of its current
-------------------------------------------------------

The first ring stage had 2 um starving devices at L = 0.5 um. Doubling the ring current raised the
frequency by only 1.3 to 1.6 times. The starving devices needed a Vdsat near 0.5 V at 160 uA, so they
left saturation for most of each edge and the inverters set the delay. The starving devices were
widened to 10 um (NMOS) and 30 um (PMOS), which keeps Vdsat near 0.2 V at the 130 uA current cap.
Frequency is now close to proportional to current up to about 450 MHz (ring sweep at tt with an ideal
bias current).

V-to-I sensor in triode
-----------------------

The first low-voltage mirror closed the sensing PMOS around an NMOS source follower. A follower shifts
by 0.45 to 0.6 V with body effect, while the sensing PMOS needs its gate only about 0.3 V below its
drain to stay saturated with 0.2 V across it. The PMOS sat in triode and the mirror legs, which had
0.6 V across them, carried up to three times its current. The sensor is now a flipped voltage
follower: a small PMOS at a fixed gate bias holds the V-to-I drain at VDD - 0.2 V, and the sensing
PMOS's gate is the mirror's gate. The gate bias is a replica of that PMOS below a 10 kOhm rhigh drop.

Wide single-finger transistors
------------------------------

A 120 um PMOS drawn as one finger showed a threshold of 0.70 V in the kit's model, against 0.38 V
for the same device in 10 um fingers, and a 16 um NMOS carried 13% more current than two 8 um
fingers. The model's geometry scaling does not hold past about 10 um a finger. Every device now
has fingers of 10 um or less, including the DAC units (16 um in two fingers).

Trim legs with unequal mirrors
------------------------------

The input current was trimmed by PMOS legs into the ring's summing node, and the replica current by
NMOS legs after a PMOS-to-NMOS copy. The two paths had different drain voltages, so channel-length
modulation scaled them by 1.17 and 1.23 and left 50 uA of the replica current unsubtracted at the
input common mode. Both currents now go through identical PMOS leg banks with the same trim switches,
and only the replica's trimmed current passes one fixed 1:1 NMOS mirror.

DAC switching node loads the residue (first unit)
-------------------------------------------------

The first path-2 run at tt gave a gain of 0.53. The mean residue was 21% below what the mean coarse
word asks of the DAC. Each unit's switch common source swings between the two residue nodes when it
changes side, and its charge (about 30 fF times the residue) is taken from the higher node. With
about seven units changing side each clock this acts as a switched-capacitor resistor of a few
kOhm across the residue. The switches went from 8 um to 3 um, which cut the loss with four units
toggling every clock from 11% to 4% (DAC with TSPC drivers, tt). What is left is a gain error that
the trim absorbs, and a small dependence on the toggle rate.

Cascoded unit: the switch node follows the residue (open on the word path)
--------------------------------------------------------------------------

The unit was rebuilt with the output cascodes above the switches, so the residue nodes see only
cascode drains. The dac_load bench still showed the residue's gain from the input and from the word
falling by 0.61% and 0.63% for every unit that changes side each clock (tt), where the first unit
lost about 3%. When a unit changes side, its switch node moves from the source of one cascode to the
source of the other, and the charge for that step comes from the new side. The two sources differ by
gds/gm of the cascode times the residue difference, about 0.07 here, so the DAC acts as a switched
capacitor across the residue whose size follows the number of units changing side.

A stiffer cascode is not available. At 0.2 to 0.25 V across it and 41.5 uA, this kit's NMOS has a
gm/gds of 10.6 at 6 um by 0.13 um, 13 at 0.26 um, 18 at 0.5 um and only 28 at 92 um by 2 um (DC
sweeps at tt). We first tried the other levers in a reduced dac_load deck (tt, the two input cases
with 0 and 14 units changing side, fine rings replaced by 40 fF), which gives -0.64% for the
cascoded unit:

- a 10 pF VCAS decoupling gave -0.63%, so VCAS is not the path
- 60 fF more on the switch node gave -0.96%
- keep-alive sinks five times wider gave -0.92%, and none at all -0.60%
- switch gates at a reduced 0.66 V, so that the switches saturate, gave -0.18%, but the sink was
  in triode at 0.09 V, and a saturated switch needs about 80 mV that the stack does not have at a
  0.38 V residue
- a 40 um by 1 um sink (half the switch node's capacitance), 2 um switches and local inverters that
  turn the flip-flop's overlap into a gap gave -0.16%
- a 12 um by 0.26 um cascode on top of that gave -0.15%

The fix moves each side's cascode gate with the opposite residue. The cascodes on RESP take their
gate from vcasp = 0.92 VCAS + 0.08 RESN, and those on RESN from vcasn, through a divider of 2.5 kOhm
from VCAS and 29 kOhm from the other residue node. With ideal sources for the two gate lines the
change per unit was -0.042% at k = 0.06 and +0.039% at k = 0.10. An all-rppd divider (k = 0.08) gave
+0.010%, +0.037% and -0.020% at tt, slow and fast with the smaller sink and the local inverters. The
smaller sink is needed for the corners. With the 80 um sink the same divider gave -0.014%, +0.138%
and -0.101%, because gds/gm moves with the corner while an rppd ratio does not. Without the local
inverters it gave -0.006%, +0.084% and -0.061%. Half of the long arm is now rhigh, whose corner
spread (25%) and temperature coefficient (-2300 ppm/K) lower k at slow and raise it at fast, in the
same direction as gds/gm. That gave -0.003%, +0.014% and -0.008% in the reduced deck.

The full dac_load bench at tt then gave -0.005% from the input but +0.106% from the word, which the
reduced deck had not run. In the word cases the residue comes from D1 = -1 and +1, so eight units sit
on one side and six on the other, and the kicks that the switching cascodes put on their gate lines
no longer cancel between the sides. In the reduced deck with the word cases at tt, ideal gate lines
gave +0.008%, ideal lines behind the real 2.3 kOhm and 50 fF gave +0.040%, and the real dividers
with a 10 pF VCAS capacitor gave +0.060%, so about half of the rest comes through the shared VCAS
node and the other half from the kicks on the lines. A 0.25 pF line capacitor gave +0.070% and a
1 pF one -0.006%, but with 1 pF the word cases gave +0.070% at slow, the residue did not settle
within six clocks and the gate lines took 46 ns to settle after the 2 ns ramp. A 0.5 pF VCAS
capacitor with 0.1 pF lines gave +0.088%. None of these was taken, and the gate line capacitors
stay at 50 fF.

The full bench then gave +0.300% from the word at slow and +0.050% at fast. The local inverters had a
0.3 um pull-up and a 2 um pull-down, which leaves both switches off for a while at each change, and
the longer that gap, the further the cascode sources float and the larger the kicks. In the reduced
deck (word cases, slow) the pull-up and pull-down widths gave +0.179% at 0.6 and 2 um, +0.105% at 1
and 1 um, +0.080% at 2 and 1 um and +0.064% at 4 and 1 um, while the input cases stayed near +0.009%.
The drivers now have a 4 um pull-up and a 1 um pull-down. The full bench gives +0.011%, +0.063% and
+0.006% from the word and -0.015%, +0.009% and -0.014% from the input at tt, slow and fast
(dac_load), so the word path at slow still misses 0.05%.

The gate lines follow the residue with a time constant of about 0.3 ns, and through the sinks'
output resistance they move the unit currents by about 3% of a residue step. The residue therefore
overshoots a step by about 3% and settles to 1% in 2.08, 2.21 and 1.92 ns at tt, slow and fast
(dac_step), where the cascoded unit took about 1.17 ns. The tail is linear in the residue, so it changes the shape of path 2's
step response but adds no harmonic.

Residue capacitance grows with the units that are on (open)
-----------------------------------------------------------

An AC probe of each residue node at 100 MHz (dac_headroom, tt) gives 116 fF with all fourteen
cascodes on that node off and 317 fF with all of them on, where the drains alone are about 5 fF a
cascode. Most of the difference goes through VCAS. An on cascode's drain couples into VCAS, and at
100 MHz neither the bias leg (about 4 kOhm) nor its 0.1 pF decoupling holds VCAS, so the on cascodes
follow their drains. With 0.6 pF and 1.9 pF of decoupling the on figure drops to 228 and 187 fF (hand
runs of dac_headroom at tt). A large decoupling capacitor slows VCAS at start-up with the leg's
39 uA, so it was not taken. The DAC's share is above the 100 fF aim and moves with the code by far
more than 10 fF, which slows the residue (1% in about 1.17 ns at every corner) and makes its pole
depend on the code.

With the split gate lines, each held by 2.5 kOhm and 50 fF, the on cascodes still follow their
drains through the gate line, and dac_headroom gives 120 and 277 fF at tt, 118 and 263 fF at slow
and 122 and 286 fF at fast.

Converter bias check at tt with the cascoded unit
-------------------------------------------------

The first converter run at tt with the cascoded unit stopped in its post script, because the fine
quantizer's common-mode node was still 4.5% low at the staircase start (edge 18, 14.1 ns). The units
only conduct once VCAS is up. Their sinks then leave triode together and push vbn up by about 4%,
which recovers with the master's time constant (about 3 ns for 30 pF and 10 mS), and the 6 ns
common-mode divider of the fine rings lags behind the residue. An NMOS from VDD with its gate on the
IREF pin now pulls VCAS up during the ramp, and the decoupling went from 0.22 to 0.1 pF. The same run
then settles in 11.9 ns and passes.

Wide-swing master without a path at zero supply
-----------------------------------------------

The first master tied the sink gates to the top of a cascoded stack whose cascode gate was VCAS.
With the supply at 0 V the VCAS leg is off, so the master had no DC path, and the operating point
at the start of the ramp put IREF at 6.7 V. The rails then took 40 ns to settle. The master now has
its cascode gate on the IREF pin, one rppd drop (0.95 kOhm) above the sink gates, as in the first
design, so it conducts from the first instant and vbn is at its final value before the ramp ends.

Master switch copies with a low gate
------------------------------------

Switch copies in the master with their gates on IREF (about 0.65 V at fast) dropped about 100 mV,
so the master sinks sat deeper in triode than the units and each unit carried 50 uA at fast instead
of 41.5 uA. The master has no switch copies now. Its sinks sit within about 40 mV of the units'
drain voltage at every corner, and a unit carries 39.1, 41.3 and 43.8 uA at slow, tt and fast.

Cascode bias from a plain sink copy
-----------------------------------

The VCAS leg first took its current from a sink copy whose drain sat at the PMOS diode, 0.5 to
0.8 V, so channel-length modulation raised the current by 25% at fast and VCAS by about 75 mV,
which pushed the cascodes out of saturation at the fast corner. The leg now copies a whole master
element (sink and cascode with its gate on IREF), so its current follows the master.

Off cascode tail after turn-off
-------------------------------

With a keep-alive current of 0.5 uA per cascode source (1.5 um by 2 um on vbn) the off cascode
drew 0.29 fC between the end of the first clock after turn-off and the twelfth (dac_step, tt), since
its source rises with a time constant of C nUt / I, about 0.9 ns. The keep-alive devices went to
4 um (1.7 uA at tt), which gives 0.13 fC. They lower the residue's common mode by about 24 mV.

SAFF input loads the ring
-------------------------

The SAFF's input transistor of 4 um by 0.3 um added about 18 fF to each tap and lowered the ring
from 365 to 224 MHz at the input common mode, which cut the VCO gain by the same share. Tap
sampling needs little offset accuracy, since the tap slews at about 10 mV/ps, so the input pair went
to 1 um by 0.13 um. The ring then runs at 337 MHz.

Replica common-mode node pumped above VDD
-----------------------------------------

In the first converter run the rings stalled after 10 ns. The replica's gate node (the rhigh
midpoint of the ring inputs) had risen to 1.25 V. While the sensor started, the replica transistor
sat in triode and its channel charge, which falls as its drain and source rise, was pushed out
through the gate into a node of 50 kOhm and 1.4 pF (70 ns). The replica then took more current
than the input transistor and starved the ring. The node now has two 20 kOhm rhigh resistors and
no added capacitor (about 6 ns), and a start-up transistor pulls each sensor's gate line low
while its drain is low, so the sensors turn on within 3 ns of the supply.

Sensor and bias lines settle slowly
-----------------------------------

With a 1.2 pF capacitor on the sensor's gate line the V-to-I took about 5 ns to follow an input
step, longer than the four clocks that each staircase level allows. The capacitor was removed and
the sensor and mirror legs went to L = 0.25 um, which cut the gate-line capacitance about four
times. The ring then follows a step in about 2 ns (VCO alone, tt).

Staircase depends on the trim code (open)
-----------------------------------------

At tt the staircase error was 0.18 LSB at trim code 16 (path-2 gain 0.84), 0.50 LSB at code 22
(0.95) and 0.85 LSB at code 24 (1.00). After each input step the summed code overshoots by two to
four codes for two or three clocks. The coarse ring reaches its new count after the V-to-I and ring
bias delay (about two clocks), and the DAC's correction passes the fine ring's V-to-I with the same
delay, while the encoder pairs the coarse word with the fine word of exactly two clocks later. The
overshoot grows with the coarse step, and so with the trim code. A faster ring bias was tried
(starving devices at L = 0.25 um), but their mirror accuracy dropped and the ring ran 30% slower,
so it was reverted. The fix is still open and stands in the pending list.

Tap chain over its power budget
-------------------------------

The tap chains of both quantizers with the clock driver took 6.41 mW at tt (chain bench, rings at
345 MHz): SAFF 1.00, first TSPC 1.05, XOR 0.26, second TSPC 2.36 and clock 1.74 mW, against a plan of
3.6 mW. Every TSPC carried the make-before-break NAND pair that one DAC switch needs (2.5 um pull-ups,
2 um stacks) and a keeper on its stored node, although 42 of the 56 drive only an XOR or the encoder.
The dip that the stored node takes at each clock edge while D is low ran through those large NANDs
every clock. The first flip-flops and the fine second flip-flops are now a nine-device TSPC with an
output inverter (tspc), and only the 14 coarse second flip-flops keep a DAC driver (dac_flop).

DAC word launched most of a period late
---------------------------------------

The launch delay, from CKIN crossing VDD/2 to the later of Q and QB crossing it at a DAC switch,
was 490 ps at tt in the chain bench. The TSPC alone with an ideal 100 ps clock edge took 395 ps at tt
and 685 ps at slow. Its slow path was five gates long (y, s, its inverter, QB, Q), and each NAND
stack fought a pull-up until its slow input had fallen below the NMOS threshold. In this kit the
FO4 inverter delay is 70 ps at tt and 110 ps at slow. dac_flop reaches the outputs in three gates
(StrongARM output, rising NAND, falling NAND), because its StrongARM sees D and its complement at full
swing. A quarter period at slow is still out of reach, since the clock driver and three loaded gates
take about four FO4 delays.

A light TSPC cannot drive a switch pair
---------------------------------------

In a chain run with the light TSPC as the coarse second flip-flop, Q rose to only 0.24 V and QB sat
at 0.5 V, so both DAC switches were nearly off. QB is the TSPC's dynamic node, and a 0.5 um inverter
cannot charge 30 fF in a period. The coarse quantizer therefore has its own register (dac_flop), and
quantizer_fine keeps the light TSPC.

Late decisions counted from the StrongARM's lean
------------------------------------------------

The first tap sweeps took the SAFF's decision from the lower StrongARM output just before the
precharge. At slow with 200 ps tap edges the StrongARM stays unresolved over about 15 ps of tap
phase. Its lean then said "new" while the SR latch kept the old value, so 12 to 24 edges were
counted late although the chain treated them consistently as old. The bench now reads the decision
from the SAFF's Q before the next clock edge, which is what the first TSPC and the XOR see.

DAC switch pair left half on by a mark that moved at the clock edge
--------------------------------------------------------------------

The first converter run with dac_flop (tt) gave a cascode margin of -131 mV, against -2.5 mV with the
TSPC drivers. In one clock unit 3's Q fell to 0.73 V and QB rose to 0.76 V, and both went back, so
both switches were half on and the cascode drain fell to 0.20 V. The unit's mark had changed about
50 ps after the clock edge, inside the StrongARM's aperture, and the SR latch took a runt. The first
TSPC's QB was its dynamic node, which falls about 50 ps after the clock, and its dip at every clock
edge reached the XOR too. QB now comes from an inverter after Q, so neither XOR input from the TSPC
moves within 80 ps of the clock (fast). The next converter run gave -33 mV and a lowest cascode
drain of 0.33 V. A mark that a late SAFF decision moves at the clock edge can still leave a runt.

Converter power did not follow the chain (open)
-----------------------------------------------

With the chain, the four VCOs and the REF divider each on their own supply inside the converter run
(tt, time-averaged over the staircase), the chain took 5.69 mW before and 4.76 mW after, but the
VCOs rose from 4.87 to 5.89 mW, and the converter's total stayed at 12.1 mW. The VCO current builds
up over about 20 ns after the start. The only VCO load that changed is the SAFF input behind each tap
inverter, but in the chain bench the 28 tap inverters take 0.19 mW with the new SAFF against 0.24 mW
with the old one, so the extra current is in the VCO cores. The cause is not found yet. The converter
bench's power figure averages the supply current over the simulator's time points, which crowd at
the clock edges, and reads 11.87 mW before and 11.55 mW after, where the time-weighted mean gives
12.08 and 12.17 mW.

Late SAFF decisions at slow (open)
----------------------------------

A chain of SAFF, TSPC, XOR and TSPC driven by a tap with 80 to 200 ps edges (240 clocks, a
hand-run deck) gave 3 wrong toggle bits at slow and none at tt and fast. Each came from a tap edge
within a few ps of the sampling instant. The chain bench now sweeps the tap edge in 1 ps steps across
the SAFF's decision point at every corner. At slow the StrongARM stays unresolved over 5 to 16 ps of
tap phase, and the SR latch then keeps the old sample, which is right. The errors sit at the edge of
that range, where the StrongARM resolves just before the precharge and the SR latch settles close to
the next clock edge. The earlier chain gave 1 or 2 wrong edges for each polarity at slow (late, lost and
double), and the present one gives 1 or 2 at slow and 1 at ss and 85 C, with none at tt, fast,
ff and -20 C, sf or fs. A lost edge (the first TSPC takes the new sample, the second flip-flop misses
the mark) is not shaped, and a faster SR latch in the SAFF would narrow the range. The chain's power
budget has no room left for it.


First flip-flop's output shorted onto its tap
---------------------------------------------

When the quantizer's tap chain became a subcircuit (`tap` in the quantizer level), its inner nodes
were called s, sb, d and db, and its tap input port D. SPICE ignores the case of node names, so the
first TSPC's output d was the tap itself. Each TSPC fought its tap inverter, and the XOR compared the
new sample with the live tap instead of the last sample. A coarse quantizer at a fixed input (tt,
0.97 V and 0.73 V, a hand-run deck) gave 4.82 and 1.54 ones a clock where its rings made 5.73 and
2.23 edges, so about one edge in six was lost without shaping. The transistor sine record of that
revision (`make sine`, tt) gave an SNDR of 28.9 dB for the coarse word and 20.4 dB for the sum, with
a flat noise floor. The fight also showed as what we took for the sampler's kickback on the buffered
taps (pulses up to 470 ps), and as the 1 mW that the VCOs drew above the chain bench's figures (the
note above). The chain bench builds its own chains, so its figures were right. The inner nodes are
now sample, sampleb, last and lastb, and a test reads every subcircuit of the project for an inner
node that matches a port but for case. The sine record after the mend, with the same VCO and DAC,
gave 49.8 dB for the sum and 38.7 dB for the coarse word.

Replica gate line pumped again when the sensor starts
-----------------------------------------------------

The start-up bench showed the common-mode node of both quantizers at 1.6 to 1.7 V about a
nanosecond after a 2 ns supply ramp, at every corner, and the slow converter run read 1.389 V at
5 ns. The sensors still turn on only after the ramp, because the start-up device on ya cannot hold
down about 0.8 pF of mirror gates while VDD rises. Until then the replica's drain and source sit
at ground under a gate at the input common mode, so its channel is fully inverted. When the sensor
turns on, the drain jumps to VDD - 0.2 V, the source follows, and the channel charge leaves through
the gate into a node held only by 10 kOhm. The rings then starve until the node has come back.

A start-up NMOS in each VCO (MUC, gate on the replica sensor's start-up flag ub) now holds CM low
until the replica's sensor runs. The replica then enters saturation from its gate as CM charges
through the resistors, and has no channel charge to give back. CM now peaks at 0.93 V during the
ramp, against 1.6 to 1.7 V before, at every corner. Note that pulling CM down at the end of a fast
ramp drags the replica's drain and source about 0.2 V below ground for a few hundred picoseconds at
slow, far from forward bias.

Rings waited for their bias lines at slow
-----------------------------------------

With the pump gone, the rings at slow still started about 11 ns after a 2 ns ramp. The IBIAS gate
lines (about 0.9 pF with both VCOs) were discharged only by the DAC's IBIAS legs, which conduct
once VCAS is up, about 4 ns after the supply. The ring's PMOS bias bp, about 1.7 pF of source
gates, then slewed down with the ring current for another 5 ns. Two start-up NMOS on the input
sensor's start-up flag ua now pull IBIAS (MUI) and bp (MUR, through MPD) down while that sensor is
off, so the mirrors, nb1 and bp start near their operating points. The rings start about 3.5 ns
earlier at slow. What is left is VCAS, which rises from 0.41 V at the end of the ramp at about
60 mV/ns, overshoots to 0.81 V and is within 1% of 0.79 V only 11 ns after the supply (slow).

Fine CM still rising at the staircase start (slow, open)
--------------------------------------------------------

With CM held low at start-up, the slow converter run stopped in its post script, because the fine
quantizer's CM was still outside its 1% band at the staircase start (edge 18, 14.1 ns). CM follows
the residue common mode through its own time constant of about 3.5 ns (two 20 kOhm resistors and
the replica gates), and the residue common mode follows the DAC current, which settles with VCAS
about 12.3 ns after the start at slow. CM therefore reaches its band at 15.5 ns. The pumped node of
the earlier design fell towards the residue common mode from above and happened to cross into the
band before 12 ns. The coarse CM settles at 12.2 ns and IBF at 13.7 ns in the same run, so the
check stays marginal at slow until VCAS starts faster.

Unit current fell with the 1 um sink
------------------------------------

With the 40 um by 1 um sink in the units and in the master, a unit carried 38.4 uA at tt and
35.3 uA at slow instead of 41.5 uA (operating point, hand run). The master's cascodes have their
gate on IREF, one rppd drop above vbn, so they sit in triode and the master sinks' drains are near
vbn (0.25 V at tt), about 90 mV above the units' switch node at tt and 180 mV at slow. The 80 um by
2 um sink hid most of this, but a 1 um sink has an output resistance of about 28 kOhm. A lower RBIAS
barely moves the master's drain, since it follows vbn. The units and the VCO bias copies are now
42 um wide against the master's 40 um elements, which gives 40.2, 37.1 and 43.5 uA at tt, slow and
fast, against 39.9, 37.7 and 42.1 uA for the 80 um unit (dac_mismatch deck without mismatch, hand
runs). A master that follows the units' drain voltage at every corner would need its cascode gate on
VCAS, which had no path at zero supply in the first master.

Headroom sweep ended below the slow check point
-----------------------------------------------

With the unit current of the new units, the dac_headroom sweep (input up to 1.0 V, all fourteen
units on RESP) ended at a residue of 0.38 V at slow, and its post script stopped because it could
not read the margin at 0.39 V. The sweep now runs the input up to 1.1 V.

DAC noise at the full-scale code rose with the 1 um sink
--------------------------------------------------------

With the 42 um by 1 um units the noise at the full-scale code (dac_noise, slow, 85 C) rose from
71.8 to 80.0 uV, at the limit, while the mid-scale figure rose only from 56.2 to 60.4 uV (hand
runs). The extra part is common to all units. It is not the master's flicker noise, since 60 um by
1.5 um sinks and master elements, with twice the area, gave 79.8 uV. It is the VCAS leg's noise,
which reaches the unit currents through the cascode sources and the sinks' output resistance, and a
1 um sink has about half the output resistance of the 2 um one. The VCAS leg's PMOS mirror went
from 8 um by 1 um to 16 um by 2 um, which gave 78.5 uV. A larger leg diode lowers VCAS, and at
1.6 um by 0.4 um it needs a much longer leg resistor, so it was not taken. The final unit, with the
2.5 kOhm gate dividers, gives 68.8, 77.0 and 61.6 uV at tt, slow and fast (dac_noise).

Cascode margin at fast with the split gates (open)
--------------------------------------------------

At fast the dac_headroom bench's worst case, all fourteen units on RESP and RESN near the input
common mode, raises vcasp by k times the difference of the two residues, which the on-side cascode
loses from its margin. With the VCAS leg resistor in rppd alone the cascode
margin at fast was 6 mV at a 0.40 V residue, while slow and tt held 30 and 40 mV (dac_headroom).
An rhigh resistor of 1.3 um in series with 1.5 kOhm of rppd lowers VCAS at fast and raises it at
slow, which gave 14 mV at fast with 38 mV at slow (hand runs). A larger rhigh share (2.2 um) did
not help fast any further (13 mV).

Switch node discharged while a unit changed side
------------------------------------------------

The converter at slow gave a saturation margin of -89.8 mV (sign-off run of 7c022f5), while
dac_headroom kept 37.6 mV. We reproduced it in a hand-run deck with the whole DAC, its fourteen
dac_flop drivers and the clock driver, four units changing side every clock (slow). The flip-flop's
Q and QB cross high, near 0.94 V, and each local inverter turned that into a low crossing of the
switch gates. Both switches were off for about 140 ps at every change, the sink pulled ns down from
about 118 mV to 27 mV, and the sink margin fell to -86 mV. The cascode margin was not the limit.

Wiring the switch gates straight to the flip-flop's outputs keeps both switches on around a change,
and the deck then gave +1.9 mV. The converter at slow still gave -42.2 mV, because after a late
decision one flip-flop's outputs both sat half way for about 0.5 ns, which left both switches half on
and ns at 71 mV. It also moved dac_load's change from the word at slow from +0.063% to -0.082%.
Each switch pair is now driven by two cross-coupled NANDs, gc = NAND(CB, gb) and
gb = NAND(C, gc). A gate cannot fall before the other gate is up, so one switch is always on, and the
pair holds its state while both word lines are high or half way. The converter at slow then gave
-1.3 mV, and what was left was static. A unit on the higher residue has its cascode gate line pulled
down by the lower one, so its ns sits lowest when the residues are furthest apart (ns 112 mV against
a vdss of 113 mV). The dac_headroom bench holds the other residue at 0.85 V, which lifts the gate
line by about 40 mV, so its figure is optimistic for the converter.

The latched drivers moved the residue's load. The off cascode's source sits about 140 mV above ns,
because its keep-alive sink carries only 1.7 uA, and when the latch turns that switch on before the
other one is off, the charge on it lifts ns, which the new side then pays for. Where the former gap
added to the gain change per unit, this overlap takes from it. With k = 0.08 dac_load gave -0.060%
from the input and -0.105% from the word at tt, and -0.015% and -0.077% at slow, against -0.015% and
+0.011% at tt with the inverters. Both figures rise with k. A reduced dac_load deck (the word cases
with 0 and 12 units changing side, the input cases with 0 and 14) gave +0.060% and +0.009% at tt and
+0.105% and +0.034% at slow with k = 0.10, so the short arms went from 2.5 to 2.9 kOhm (k = 0.09).
With 3.0 um of rhigh (below) dac_load gives -0.010%, +0.037% and -0.005% from the input and
-0.057%, -0.028% and -0.037% from the word at tt, slow and fast, so the word path at tt misses 0.05%
(open).

The converter's cascode margin at slow was 64 mV with the latch and 1.3 um of rhigh, so VCAS was raised by
lengthening the leg's rhigh, which takes headroom from the cascodes and gives it to the sinks. A
larger k lowers the gate line of a unit whose partner residue is low, and with k = 0.09 and 2.2 um
of rhigh the converter gave only 3.1 mV at slow. With 3.0 um of rhigh it gives 15.6 mV at slow (sink,
cascode 21.3 mV) and 14.1 mV at tt (cascode, sink 22.7 mV). The two margins are close at both
corners, so 30 mV is out of reach without a lower sink vdss or a lower switch drop. At fast the
converter gives -3.4 mV (cascode, sink 15.4 mV), and dac_headroom's cascode margin at fast fell from
13.9 to -13.4 mV at a 0.40 V residue (open, outside the slow corner that the specification names).

Residue step outlasted the step post's window
---------------------------------------------

With k = 0.09 the gate lines move the unit currents by about 3.5% of a residue step, and the residue
at slow settled to 1% only 2.51 ns after the word line moved. The dac_step post compared the first
three clocks after the step with the same phase six clocks later and stopped, since the error was
still above 1% at the end of its window. It now judges four clocks. The figures are 2.29, 2.51 and
2.07 ns at tt, slow and fast (dac_step), against 2.08, 2.21 and 1.92 ns with the inverter drivers and
k = 0.08.


Ring current cap collapsed at slow
----------------------------------

The ring's current cap was an NMOS in series with the ring's bias diode, its gate on a replica stack
of two gate-source drops fed from a 1.2x IBIAS mirror. At slow (1.08 V, -20 C) the stack needed about
1.1 V, so the mirror went into triode and the cap fell to 66 to 76 uA. The coarse ring stopped near
345 MHz and its gain over full scale fell to 586 MHz/V, which no trim code could restore. A wider
limiter with a 40:1 reference whose source sits on the bias diode, a limiter in the PMOS bias branch,
and a sink in series with the degeneration resistor were each tried on a single-cell sweep
(exploration decks, slow and fast). All three either still clamped at slow, because any series limiter
needs a second gate-source drop above the ring's bias, or left the cap 20 to 30% soft at fast. The
ring's frequency per unit of current is within 10% at tt, slow and fast (4.4 to 4.8 MHz/uA near the
top), so the cap would have to track the corner's trim code rather than its process. The cap was
removed. The ring now reaches the top of full scale at every corner, and an overload above full
scale is not clipped (see the open items).

Tap inverters held off the rails by the sampler at slow
-------------------------------------------------------

The path-2 search at slow read a gain of 0.31 at code 16 and 0.99 at code 31, where the coarse ring
frequencies moved as expected. A run with the coarse word saved showed the mean word at 45% of the
rings' count, so the DAC subtracted less than half of what the coarse count asked. Each tap was a
single 1 um by 0.5 um inverter into the StrongARM's 3 um input and 3 fF of wire. At slow it swung only
from 0.15 to 0.88 V with edges near 0.5 ns, and while the clock was high the input's Miller charge held
it near mid-rail, so the StrongARM and the TSPC after it saw many toggles a clock late or not at all.
A second inverter of 3 um by 1.5 um now drives the tap, and the small first one stays on the ring
node. The tap swings from rail to rail with edges near 100 ps at slow, the mean word follows the
count again, and the same run gives a path-2 gain of 0.97 at code 16 (slow, glitch-filtered ring
counts from a copy of the path2 deck).

Trim search stopped on a slow fine ring
---------------------------------------

With the sensor mirror at 1.11 to 1.25 times its first ratio, the trim search at slow and fast
stopped with "only 2 rising edges" in one of its path-2 runs. The path-2 bench steps the coarse
input by 0.25 V, so at unity gain each fine ring swings as far as the coarse rings do (about 150 to
440 MHz at slow), and the fine rings sit 15 to 45 MHz lower than the coarse ones because their
replica works at the residue's common mode. One fine ring fell to 130 MHz, where the 21 ns window of
the path-2 count holds fewer than three rising edges of a tap. The centre current was raised from
1.5 to 1.65 times IBIAS, and the sensor mirror went back to its first ratio so that path 2 is near
unity at code 16 at fast, where the fine ring swings furthest. The searches then finished at every
corner (slow 25, fast 17).

Coarse ring above 640 MHz at fast and tt (open)
-----------------------------------------------

With code 17 the fast coarse ring spans 139.8 to 729.0 MHz over full scale and reaches 787 MHz at
20% overload (vco, fast). At unity path-2 gain the fast ring needs about 1470 MHz/V, and 0.4 V of
full scale then takes 589 MHz of the 590 MHz between 50 and 640 MHz, so no centre current fits both
ends. The top must be compressed, which path 2 cancels as long as the fine ring covers the larger
residue. Because the slow ring needs about the same current at the top of its range, the cap has to
scale with the trim code (slow 25, fast 17), for example from a reference mirrored through a copy of
the trim legs. It is not built yet. At tt the ring spans 104.7 to 666.9 MHz with code 21, because the
centre current was raised to keep the path-2 bench's fine ring measurable.

VCO too slow for a quarter clock (open)
---------------------------------------

A 0.1 V step at the fine V-to-I input (single VCO with its tap chains, hand-run deck) moves the ring
frequency with a centroid delay of 2.4 clocks at tt and slow and 2.9 at fast, and the ring current
reaches 10% of its step only after 2.9 to 3.9 clocks, against 0.3 clock. This alone accounts for most
of the 3.5-clock centroid of path 2. The sensor loop crosses unity near 200 MHz with about 0.6 pF of
mirror gates on ya and a 20 uA follower, and the ring's bias lines carry about 0.4 pF (NMOS) and
1 pF (PMOS) of starving gates. A faster loop needs more follower current and smaller mirror legs, and
the bias lines need smaller starving devices or a single starved supply rail.

Start-up bench stops at slow with the top code
----------------------------------------------

With the slow code raised to 31 after the tap chain was mended, the coarse ring at -FS runs near
53 MHz at slow. The start-up post script reads each ring's final frequency over its last 40 ns,
which then holds fewer than two periods, and it stops instead of printing a figure (sign-off run of
7c022f5). The same bench gave 23.0 ns at tt and 19.6 ns at fast. The final window now grows to three
of the slowest tap's last periods where 40 ns holds fewer.

Samplers dead through the first level at slow
---------------------------------------------

At slow the converter read exactly code 14 for all of its first level, and RESP and RESN stood
still from 10 to 26 ns (sign-off run of 592a99f). The rings were running, but no coarse word moved
before 30 ns. The samplers' threshold REF came from two 50k rhigh with 0.75 pF of MOS gate, about a
20 ns time constant. A hand-run copy of the converter deck at slow read REF at 0.38 V at 9 ns and
0.42 V at 12 ns, and with REF that low every SAFF resolved high (ss, -20 C), so no tap toggled.
With two 10k rhigh and 0.5 pF (2.5 ns) REF reached 0.50 V at 6 ns and the words toggled from 6.3 ns
on. The converter's bias settling now includes both REF
nodes, which the bias lines alone had not shown.

Ring PMOS bias line left a slow tail
------------------------------------

Path 2's answer to a one-unit DAC step kept rising by 8 to 12% for several clocks after its main
edge (path2_step), which moved its centroid to 3.2 to 3.5 clocks and its settled gain away from the
gain that the path2 bench reads. An exploration deck with one fine ring pair driven through 1 kOhm
from ideal sources showed the same tail in the VCO alone. The sensor's gate line yg settled in about
one clock and the NMOS bias line bn in two, but the PMOS bias line bp took a time constant of about
three clocks (tt) to follow. It carried seven 30 um by 0.5 um source gates and its diode, about
1 pF, and was driven only by the diode's transconductance at the ring current. The sources are now
15 um wide, and MBP feeds twice the ring current into the unchanged 30 um diode, so bp carries about
0.6 pF and sees about twice the transconductance. The narrower sources cost about 11% of the ring's
frequency per unit of current, which 39 fixed mirror legs (24 before) and a centre current of 2 IBIAS
(1.65 before) restore. In the same deck the count's step has a centroid of 2.49, 2.55 and 2.86 clocks
at tt, slow and fast, against 2.65 and 3.17 at tt and fast before. path2_step now settles within
eight clocks, with centroids of 3.07, 3.40 and 3.21 clocks after the launch (codes 11, 28 and 8),
so slow still misses the 3.2 clocks that a pairing of three needs. The sensor loop (about 0.7 clock)
and bn (about one clock) are now the larger lags.

Path-2 bench reads the gain before path 2 settles (open)
--------------------------------------------------------

The step's settled gain was 7% above the path2 bench's gain at tt and 11% above at fast, which looked
like a compressive fine ring pair. In the exploration deck the pair's small-signal gain at zero
input is only 1.6% (tt) and 2.5% (fast) above its secant over 280 mV differential, and the V-to-I
alone accounts for 1.1% of that (2.2% at slow). Most of the gap comes from the bench. Its second
window opens 4 ns (five clocks) after the coarse step, while the fine count needs about ten clocks to
settle, because the coarse ring, the word's launch, the residue and the fine ring are in series. A
copy of the path2 deck at tt (code 18, before the bias change above) with the residue and the word
saved reads 1.000 with the bench's windows, 1.055 with the second window from 37 ns and 1.062 from
41 ns, against a step gain of 1.083. The path2 bench now opens its second window 12 ns after the
step (41 to 64 ns) and reads each ring from the merged rising edges of its seven taps, so a ring
with under two periods of a tap in a window is still read. With the codes searched that way the
step's gain is 1.022, 0.980 and 1.026 at tt, slow and fast (sign-off run of f4e1cb1).

Trim search ran the fast fine ring out of the path-2 window
-----------------------------------------------------------

With 37 fixed legs the search's first run at code 16 gave path 2 a gain near 1.25 at fast, and the
fine ring at the low end of its swing showed only two rising edges in the 21 ns window, so the search
stopped. The first run is now at code 8. At slow, codes 23 (centre current 1.65 IBIAS) and 28
(1.85 IBIAS) still left the low fine ring near 120 to 140 MHz, with two or three edges of a tap in
that window, so the centre current went to 2 IBIAS. With that current slow still needed code 30
(0.745 at code 8, 0.922 at code 23, trim search at slow), and the gain rises by only 1.2% a code
there against 1.8% at tt. The fixed legs went to 39, which moves every code down by two.

Fast coarse ring near fs/2 in the path-2 bench (open)
-----------------------------------------------------

With the centre current at 2 IBIAS the path2 bench at fast (code 6) drives the coarse rings from 279
to 633 MHz with only 0.25 V differential on them, and its reading stopped following the code: 1.038
at code 6, 1.028 at 7 and 1.025 at 8 (path2 and trim, fast). Slow needs that centre current to keep
its low fine ring measurable, so a centre current that suits both corners must come with a ring
whose frequency per unit of current varies less between them, or with a current cap that follows
the trim code. With the settled window the fast search ends at code 0 (0.980, and 1.069 at code 4),
so code 1 is listed and fast has no trim headroom below.

Generated devices taken from an earlier layout run
--------------------------------------------------

The second run of the dac_array layout script shorted VDD, VSS and every port to the substrate,
while the first had matched the schematic. The kit's generators name each device cell from its
parameters and load a cell of that name from disk when one is there, so cells written by the
earlier run, with other finger widths, were placed in the new layout. The script now deletes the
cells and the GDS in build/layout before it draws anything.

Finger widths truncated by integer division
-------------------------------------------

The first extraction of dac_array gave the 42 um sinks 40 um and MVSINK 35 um. The script divided
the width by the number of fingers in Tcl, where 42 / 5 is 8, so the generator drew 8 um fingers.
The width is now converted to a real number first, and LVS compares every width within 1%.

Resistors missing from the GDS of the drawn DAC
-----------------------------------------------

The extracted dac_array had no rppd or rhigh at all. Magic writes these resistors without the
EXTBlock mark (111/0), and rhigh also without nSD (7/0), and the kit's extraction recognises neither
resistor without them. The layout target now adds both marks to the resistor cells of the GDS, over
the pSD that Magic does write around each body, as the kit's own PCells draw them.

Residue wiring four times the estimate
--------------------------------------

The first floorplan of dac_array stacked the fourteen units in one column, put every net that leaves
a row on a spine at the right edge, in alphabetical order, and gave each row's nets tracks in the
same order. RESP and RESN then ran side by side over the whole array and carried 350 and 310 fF of
wiring, 150 fF of it between the two, against the 30 fF estimate. The residue nets then took the
top tracks of each channel with VSS between them, two units came to share a row, and the residue
and cascode gate spines ran 3 um apart in a zone between the two units' cascodes. That gave 134 and
138 fF, with 3 fF between them, and the residue node still carried 394 fF with its cascodes on and
215 fF with them off (dac_headroom at tt on the extracted array), against 233 and 92 fF on the
schematic. The path-2 step below has the present wiring.

Path-2 gain moved with the drawn DAC (open)
-------------------------------------------

Path 2's gain at tt reads 1.001 on the schematic and 1.0035, 1.0266 and 1.0186 on three versions of
the drawn array (path2 at tt with trim code 8, on each extracted netlist). The first had one 4 um
resistor a side and 350 fF on each residue node. The second split each subtractor resistor into two
7.58 um halves in series, to interdigitate them, and the kit's rppd adds 35 Ohm um of contact
resistance at each end, so the extra pair of ends added 17.5 Ohm (1.7%) to each side. The third, the
present one, draws each resistor as two 2 um strips of the full length in parallel, which keeps the
contact resistance of one 4 um resistor, and has 134 fF on each residue node. With the DAC held
still, the present array gives the schematic's unit current within 0.04% and its residue voltages
within 1.5 mV (dac_mismatch at tt without mismatch). R and Iu therefore agree, and the remaining
1.5% most likely comes from the toggling word acting through the residue and gate-line wiring,
which was not checked further. The trim codes were searched on the schematic and have not been
searched again on the extracted array.

The rewiring under the path-2 step below does not bear that out. Three rewired arrays, whose residue
wiring differs by less than 6 fF, read 1.0059, 1.008 and 1.0216 (the first, third and fifth
attempts there, path2 at tt), while path2_step's settled gain stayed at 1.020 on all of them and on
the first drawn array. The path2 bench's reading therefore moves by about 1% between netlists that
differ only in small wiring changes, and a change of that size in it says little about the wiring.


Path-2 step slower on the drawn DAC
-----------------------------------

On the first drawn array path 2's step answered 3.44 clocks after the launch at tt, against 3.07 on
the schematic with its wire estimates, and the rejection at a pairing of three clocks fell from 33.9
to 28.57 dB (path2_step at tt), under the 30 dB row. The residue node carried 394 fF with its
cascodes on and 215 fF with them off, against 233 and 92 fF on the schematic. The cascode drains
took the outer strips of their two fingers, so each residue net had nearly twice the junction area
it needed. Each residue stub rose 0.45 um from the gate stub of its own cascode, RESP and RESN coupled
24 and 21 fF to their own gate lines, and a vcasp track two tracks below RESN added 9 fF more to
RESN alone. The VSS track between the two residue tracks, 0.5 um from each, cost about 30 fF
a side.

We expected a slow tail from the gate lines, but the extracted step lagged the schematic's from its
start. Two clocks after the launch it had reached 25% of its settled value, against 39% on the
schematic (code 11, in the VCO section's table), while both still moved by about 1% between clocks
7 and 10. That points at the residue's time constant and at the switching path. Every switch gate
line (gc, gb) carried 24 to 26 fF of wiring against the 3 fF estimate, up to 7.5 fF of it to the
other line of its pair, which the 2 um latch devices drive the opposite way. Each attempt below
keeps the changes before it.

#. Cascode drains on the middle strip, gates brought out on the outer side of each cascode pair,
   gate-line tracks at the bottom of each channel, residue tracks at the top with two free tracks
   between them and one below, and the zone's spines in the order vcasp, RESP, RESN, vcasn, 4 um or
   more apart.
#. A free track on each side of every gc and gb track.
#. Every latch device and switch brings its gate out on the side away from its drain.
#. gc and gb on metal5 tracks, two tracks clear of any other metal5 track, which gives the channels
   back the height that step 2 took.
#. The latch's supply sources tied in place, so no VDD or VSS stub runs beside a gc or gb stub.

.. list-table:: Extracted wiring (``layout/net_caps.py``) and path2_step at tt
   :header-rows: 1

   * - Array
     - RESP, RESN wiring (fF)
     - to VSS (fF)
     - to own gate line (fF)
     - to other gate line (fF)
     - RESP to RESN (fF)
     - gc, gb wiring (fF)
     - rejection (dB)
     - centroid (clocks)
     - gain
   * - first drawn
     - 134.3, 138.0
     - 62.9, 52.1
     - 23.8, 20.7
     - 1.2, 8.9
     - 3.3
     - 24.0 to 26.4
     - 28.57
     - 3.438
     - 1.0200
   * - 1
     - 103.3, 100.6
     - 34.3, 24.1
     - 10.8, 10.5
     - 1.4, 1.2
     - 12.2
     - 22.0 to 28.2
     - 29.34
     - 3.395
     - 1.0198
   * - 2
     - 108.8, 105.5
     - 36.6, 27.7
     - 11.0, 10.7
     - 1.4, 1.2
     - 12.9
     - 20.5 to 22.4
     - 29.69
     - 3.376
     - 1.0198
   * - 3
     - 109.0, 105.5
     - 36.7, 27.9
     - 11.0, 10.7
     - 1.4, 1.2
     - 13.0
     - 19.8 to 20.7
     - 30.00
     - 3.358
     - 1.0204
   * - 4
     - 103.6, 100.3
     - 34.1, 24.3
     - 10.8, 10.5
     - 1.4, 1.2
     - 12.2
     - 15.7 to 19.9
     - 30.34
     - 3.342
     - 1.0201
   * - 5
     - 103.6, 100.3
     - 34.1, 24.3
     - 10.8, 10.5
     - 1.4, 1.2
     - 12.2
     - 13.6 to 18.2
     - 30.46
     - 3.335
     - 1.0202

The residue node went from 394 and 215 fF to 322 and 171 fF with the first attempt and to 326 and
170 fF with the last (dac_headroom at tt). The last array meets the row at tt with 0.46 dB to spare.
Slow and fast were not run on it. Two things were tried on the extracted netlist alone and dropped.
A VSS track between the residue tracks, with a free track on each side, gave the same differential
load as three free tracks, within 2 fF, and residue spines on metal5 changed the residue wiring by
less than 2 fF. What is left on each residue net is mostly in the cascodes themselves. Each adds
2.5 fF to its source node (nxc, nxb) through its fingers and the stub beside its drain's, and
about 0.75 fF to its gate line. Moving the gate stubs 0.5 um further out removed only 1.6 fF of
that in all, so most of it lies inside the device.

IREF pin moved with the data on the drawn DAC
---------------------------------------------

On the first drawn array the converter's post script stopped at fast, because the IREF pin was
still moving by more than 1% just before the staircase began. Averaged over a clock it moved by 5 to
8 mV with the data, where the schematic held it within 0.3 mV. The pin is the master cascodes' gate,
about 1 kOhm of rppd above vbn, and its wiring crossed the switch gate lines and the word lines (28 fF
to the gc lines, 12 fF to the gb lines and 10 fF to the CB lines). Each unit that changes side then
pushes a net charge into it, which leaves through the resistor within the clock, so its average over
the clock does not depend on the pin's capacitance. The schematic's 70 fF wire estimate had hidden
this. The rewiring of the switch gate lines (path-2 step above) cut the crossings to 6, 1 and 10 fF,
and IREF also got 0.1 pF of cap_cmim inside dac_array against the peaks. The converter at fast then
settled its bias lines in 10.8 ns, and IREF stays within 0.767 to 0.771 V over the staircase (clock
averages, converter at fast on the extracted array).

Start-up bench outlasted its time-out on the extracted DAC
----------------------------------------------------------

The sign-off run of 574d056 stopped the startup bench at fast after its 45 minutes. On the extracted
array each 1 us supply ramp takes about 29 minutes at fast, and the bench ran two of its four cases
at a time, so the corner needed about 45 minutes in all. The four cases now run side by side with a
60-minute time-out, and the bench alone at fast finished in 1280 s (15.17 ns). A whole sign-off run
with this change has not been made.

Converter power over 12 mW near mid-scale
-----------------------------------------

The converter bench averaged its power over the whole staircase and read 11.76 mW at tt, within the
12 mW limit. Two of its four levels sit at 0.9 of full scale, where one ring runs close to fs/2, so
every tap toggles every clock and its marks hardly change. Held at each level, the converter took
11.45, 12.22, 12.23 and 11.59 mW at -0.9, -0.3, 0.3 and 0.9 of full scale and 12.25 mW at 0 V
(converter at tt with each level's power printed, extracted dac_array). A hand-run copy of the deck
with every block on its own supply showed where it goes. Between -0.9 and 0.3 of full scale the coarse
dac_flops rose from 0.88 to 1.39 mW and dac_array's VDD from 0.42 to 0.68 mW, the charge of the word
lines, their wire estimates, the encoder's inputs and the switch latches at each change of a mark.
These are set by the word wiring and the drawn latch. The VCOs took 5.56 mW at every level, and each
ring had its own replica V-to-I with its own trimmed legs, so the two replicas of a quantizer drew
the same current twice.

Each quantizer now has one replica (vco_replica) whose diode drives MSUB in both rings. The devices
are those of the old replica, so the rings run at the same frequencies (vco at tt, within 0.01 MHz),
and the replica's noise and mismatch are now common to the two rings and cancel in the difference of
their counts. The VCOs take 4.89 mW, and the converter 10.78, 11.58, 11.61, 10.91 and 11.57 mW at the
five levels (the same bench).

A replica at half size in each VCO was tried first and not kept. With half-width legs, and its
diode trimmed to centre the rings at tt, it moved the ring centres by 8 to 11 MHz up at slow and by
18 to 23 MHz down at fast. Built from full-width legs with two half legs it still moved them by 6 MHz
at slow, and its noise, doubled in each ring, raised the fine pair's V-to-I noise by 1.5 dB (VCO
exploration decks with an ideal IBIAS, not committed).

The first 0 V level of the bench followed the staircase with a step of 0.9 of full scale. That pulled
a residue node down to 0.33 V and the cascode margin at tt to -13.8 mV, and a six-clock ramp still
gave -1.2 mV, both below anything the staircase itself does. The input now steps back by 0.6 of full
scale and then by 0.3, and the smallest margin at tt is 24.2 mV, as on the staircase alone.

# invring_twostep_adc

A 10-bit, 16 MHz-bandwidth, two-step open-loop VCO ADC for the receive path of a wireline
transceiver, on IHP SG13G2. It samples at 1.28 GHz (OSR 40) and has no amplifier. A coarse VCO
quantizer converts the input, a current-steering DAC and two rppd resistors subtract the coarse word
from the input, and a fine VCO quantizer converts the residue. Path 2 (DAC, resistors and fine
quantizer) has unity gain, so the coarse quantizer's distortion, noise and quantization error cancel
when the two words are added. The architecture follows the conference paper on a two-step open-loop
VCO-based ADC in 40 nm CMOS (sections II and III).

```
 INP,INN ──┬──────────────► coarse quantizer ──── C[13:0] ──┬──► z^-5 ──┐
  (25 Ω)   │                 (2 vco, 14 saff,               │           │
           │                  28 tspc, 14 xor)              │           ▼
           │  R (rppd)                                      ▼        encoder ──► 4 × CODE[4:0]
           └──/\/\──► RESP,RESN ◄──── dac_array (14 cascoded sinks) │           ▲   at 320 MHz
                          │                                         │           │
                          └──────► fine quantizer (same cells) ──── F[13:0] ────┘
```

Each quantizer has two 7-stage current-starved ring VCOs (one per input), whose 14 taps are sampled
by sense-amplifier flip-flops against VDD/2. Per tap, a TSPC flip-flop keeps the last sample, an XOR
of the new and the last sample marks a toggle, and a second flip-flop registers that mark. In the
coarse quantizer that register is a sense-amplifier flip-flop whose Q and QB drive the mark's DAC
switch pair and cross high (make-before-break). In the fine quantizer it is a TSPC, which drives only
the encoder's input. The count of marks in a ring's seven taps is the number of its edges in one
clock. Each coarse mark steers one
DAC unit of 41.5 uA, so unit mismatch is rotated by the ring and first-order shaped. The encoder adds
the coarse word of five clocks earlier to the fine word and gives four 5-bit codes (0 to 28) a frame
at 320 MHz. Five clocks is path 2's delay: the coarse word reaches the DAC one clock after its
capture, the fine rings answer about three clocks later (the residue settles in about two clocks and
the fine V-to-I follows), and their count is captured two clocks after that (path2_step bench).

## Results

Figures from the extracted dac_array (the Magic netlist with its wiring capacitance) and the
schematics of the other cells, with the trim codes 7 (tt), 21 (slow) and 0 (fast). None comes from
the model yet. CI is the sign-off run of revision dbad8bf on a clean clone (`.ci/run` with an empty
HOME), which took 60 minutes. It ended SIGNOFF OPEN for `signoff/adc.toml`, with every missed row
in `signoff/pending`, and SIGNOFF PASS for `signoff/dac_array.toml`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| staircase_tt, staircase | at most 0.5 LSB | 0.15 | 0.225 | 0.25 | converter |
| vco_range | 50 to 640 MHz | 174.2 to 651.5 (open) | 94.8 to 534.2 | 200.8 to 691.5 (open) | vco |
| path2_gain (open at crossings) | 0.97 to 1.03 | 0.997 | 0.984 | 0.989 | path2 |
| vtoi_stability | at least 45 deg | 73.8 | 72.2 | 81.1 | vtoi_loop |
| startup | at most 100 ns | 21.3 | 31.0 | 17.0 | startup |
| dac_noise (85 C) | at most 80 uV | 68.5 | 73.6 | 61.8 | dac_noise |
| dac_mismatch | sigma/mean at most 3% | 1.06% (30 samples) | | | dac_mismatch |
| dac_headroom | at least 0 mV at slow | 24.2 | 13.9 | 12.5 (row not at fast) | converter |
| power, worst level | at most 12 mW at tt | 11.61 | 9.42 | 14.78 | converter |
| power_midscale (project) | at most 12 mW at tt | 11.57 | 9.42 | 14.75 | converter |
| path2_rejection (project) | at least 30 dB | 31.8 | 21.6 (open) | 31.1 | path2_step |
| trim_headroom (project) | code 2 to 29 | 7 | 22 | 0 (open) | trim |

The sign-off step took 3561 s on eight cores while the transistor sine record ran beside it, over
the 30-minute aim. The encoder pairs the coarse word with the fine word five clocks later, and the
staircase window starts six clocks after each level (three pipeline clocks and three clocks of fine
path). On the schematic DAC (revision f4e1cb1) path2_rejection read 33.9, 25.6 and 32.2 dB. On the
drawn array the slow path-2 step answers 3.80 clocks after the launch with a settled gain of 0.949,
where the path2 bench reads 0.984 with the same code, which leaves 21.6 dB at a pairing of three
clocks. The trim search chose 22 at slow on the final array, and 21, chosen on the first drawn
array, is listed. At fast the search ends at code 0. The coarse ring passes 640 MHz at the top of
full scale at tt and fast, and an overload is not clipped. Rows marked open stand in
`signoff/pending` with their reasons and attempts.

### Power

The converter bench prints the power of each of its four staircase levels and of a fifth level at
0 V, each averaged over the last eight clocks of its 12, as VDD x (I(VDD) + I(INP) + I(INN) +
I(IREF)). `power_mw` is the worst level, and the project row power_midscale holds the 0 V level.
Power peaks near mid-scale, because a mark changes most often when its ring runs near a quarter of
fs, and every change charges a word line pair, its wire, an encoder input and a DAC switch latch. At
0.9 of full scale one ring runs close to fs/2, its taps toggle every clock and its marks rarely
change.

| Input, of full scale | -0.9 | -0.3 | 0 | 0.3 | 0.9 |
|---|---|---|---|---|---|
| a replica for each ring (revision 3e3ba6e), mW | 11.45 | 12.22 | 12.25 | 12.23 | 11.59 |
| one replica for each quantizer, mW | 10.78 | 11.58 | 11.57 | 11.61 | 10.91 |

Both rows come from `signoff sim signoff/adc.toml converter --corner tt` with the present bench
(extracted dac_array, schematics of the other cells, code 7). The blocks below were read at 0.3 of
full scale in a hand-run copy of the same deck that puts every block on its own supply.

| Block, mW | a replica for each ring | one replica for each quantizer |
|---|---|---|
| coarse VCOs and replica | 3.23 | 2.80 |
| fine VCOs and replica | 2.32 | 2.09 |
| clock driver | 1.43 | 1.42 |
| coarse second flip-flops (dac_flop) | 1.39 | 1.39 |
| dac_array from VDD (switch latches, VCAS leg) | 0.68 | 0.68 |
| SAFF (28) | 0.85 | 0.85 |
| first TSPC (28) | 0.30 | 0.30 |
| fine second TSPC (14) | 0.20 | 0.20 |
| XOR (28) | 0.17 | 0.17 |
| REF dividers | 0.13 | 0.13 |
| INP and INN (DAC units, common-mode dividers) | 0.77 | 0.77 |
| IREF | 0.80 | 0.80 |
| total | 12.28 | 11.59 |

Between -0.9 and 0.3 of full scale the coarse dac_flops rise by 0.51 mW and dac_array's VDD by
0.27 mW, and every other block stays within 0.03 mW.

### VCO

Each ring is driven by a degenerated NMOS V-to-I whose drain is held at VDD - 0.2 V by a flipped
voltage follower. The follower's PMOS is mirrored into the ring's bias diode by 39 fixed and 31
trimmed 3 um legs, an identical replica at the quantizer's common mode is subtracted, and 2 IBIAS
sets the centre. The replica (vco_replica) is one per quantizer. Its trimmed legs feed one diode,
MDB, whose gate line drives MSUB in both rings, and it takes its follower's biases from the P ring.
So the replica's current is drawn once per pair, and its noise and mismatch are common to both
rings and cancel in the difference of their counts. In an exploration deck (a VCO pair at its DC
point with an ideal IBIAS, .noise from 10 kHz to 16 MHz at tt) the V-to-I and its mirrors give the
fine pair 313 uV rms of differential input-referred noise, where a replica for each ring gave
407 uV. This is an estimate and stays above the 110 uV budget (`vco_noise` in `signoff/pending`).
The NMOS bias line bn drives seven 10 um sinks. MBP copies twice the ring current into a 30 um PMOS
diode, and its line bp drives seven 15 um sources, so the ring's PMOS side follows
a step in about two clocks instead of leaving a tail of several clocks (design failures). There is
no current cap. Each tap is a small inverter on the ring node followed by a 3 um driver. VLOOP and
ILOOP are 0 V and 0 A probes where the stability bench breaks the sensor loop.

The table below comes from `signoff sim signoff/adc.toml BENCH --corner C` on the schematic with
the codes 11 (tt), 28 (slow) and 8 (fast), which were searched while the path2 bench still read its
gain before path 2 had settled. The rejection at a pairing of three clocks was computed from each
path2_step post log with `measure.rejection_db(response, gain, 3, 16/1280)`. The path2 bench now
reads its second window 12 ns after the coarse step, the codes are 8, 23 and 1, and the CI figures
with them are in Results (path2_rejection 33.9, 25.6 and 32.2 dB).

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| path-2 gain at the listed code | 1.007 | 1.001 | 1.025 | path2 (tt, slow), trim (fast) |
| path-2 step, centroid after the launch, clocks | 3.07 | 3.40 | 3.21 | path2_step |
| path-2 step, settled gain | 1.070 | 1.042 | 1.173 | path2_step |
| rejection at a pairing of 3 clocks, dB | 23.9 | 26.5 | 15.7 | path2_step |
| the same with the step's gain set to 1, dB | 41.9 | 30.1 | 35.0 | path2_step |
| sensor loop phase margin, worst of four inputs, deg | 74.1 | 72.6 | 81.8 | vtoi_loop |
| coarse ring over full scale, MHz | 149.0 to 665.4 | not rerun | 180.8 to 744.2 | vco |
| coarse ring at 20% overload, MHz | 703.2 | not rerun | 794.6 | vco |
| fine rings, lowest and highest, MHz | 261.1, 531.9 | not rerun | 259.7, 564.8 | vco |
| Kc / Kf | 1.053 | not rerun | 0.985 | vco |

The step now settles within eight clocks at every corner (before, 8 to 12% of it came in over the
following six clocks), and its centroid moved from 3.22, 3.51 and 3.50 clocks to the figures above.
Slow still misses the 3.2 clocks that a pairing of three needs. The step's gain is 6% above the
path2 bench's gain at tt, 4% at slow and 14% at fast. At tt most of the gap is in the path2 bench,
whose second window opens before path 2 has settled (design failures). Read with its second window
from 37 ns instead of 33 ns, the tt trim run at the same number of legs (37 fixed, code 13) gives
1.055 instead of 1.007, within 1.5% of the step's gain. At fast the same reading moves from 1.028 to
1.083 (code 7), and the rest of the fast gap comes with the coarse ring near fs/2 (below). The
listed codes set the bench's reading near one, as the path2 row asks, so the step's gain and the
rejection stayed off until the bench waited for path 2, which it now does.

At fast the coarse rings of the path2 bench span 279 to 633 MHz with the 2 IBIAS centre, close to
fs/2, and the bench's reading no longer falls with the code (1.038 at code 6, 1.028 at 7 and 1.025
at 8). The centre current was raised so that the slow fine ring keeps three tap edges in the bench's
21 ns window, so fast and slow now pull the centre current in opposite directions.

The pair's own curvature was read in an exploration deck (one fine ring pair, ideal sources through
1 kOhm, common mode 0.55 V at tt, 5 fF on each tap, listed codes): the small-signal gain at zero input
over the secant across 280 mV differential. It is 1.012, 1.034 and 1.026 at tt, slow and fast (1.016
and 1.025 at tt and fast with the earlier cell and codes). The V-to-I alone (DC sweep of the bias
diode's current) accounts for 1.1 to 2.2% of it, and grows with the number of mirror legs, because
the mirror output's drain moves further with the larger current swing. In the same deck a 42.5 mV
step at each input moves the count with a centroid of 2.49, 2.55 and 2.86 clocks (2.65 and 3.17 at
tt and fast before), and each VCO, then with a replica of its own, drew 1.00, 0.84 and 1.23 mA
(0.83 and 1.03 mA at tt and fast before).

### DAC unit

Each DAC unit is a sink (42 um by 1 um), a switch pair (4 um) whose common node ns is the sink's
drain, and one output cascode per side (6 um by 0.13 um) with its drain on RESP or RESN, so the
residue nodes see only cascode drains. A keep-alive sink of 4 um by 2 um on each cascode source keeps
the off cascode conducting. The switch gates come from two cross-coupled NANDs in the cell,
gc = NAND(CB, gb) and gb = NAND(C, gc), with 2 um devices. A gate can fall only after the other gate
is up, so one switch is on at every moment, and the pair holds its state while both word lines are
high (the flip-flop's overlap at a change) or both sit half way after a late decision. With a plain
inverter on each gate, both switches were off for about 140 ps at every change and the sink pulled
its drain down to about 30 mV (design failures).

The cascode gates are split by side. The cascodes that sink from RESP share the line vcasp and those
that sink from RESN share vcasn. Each line is a divider between VCAS (2.9 kOhm of rppd) and the
opposite residue node (29 kOhm, half rppd and half rhigh), decoupled by 50 fF of cap_cmim, so
vcasp = 0.91 VCAS + 0.09 RESN. This is what keeps the residue's load nearly independent of the
data. When a unit changes side, its switch node moves from the source of one cascode to the source
of the other, and the charge for that step comes from the new side. With one VCAS the two sources differ by gds/gm of the cascode times the residue
difference, about 0.07 in this kit, and the DAC behaved like a switched capacitor across the residue
whose size followed the number of units changing side. Pulling each side's gate toward the other
side's residue by about the same fraction holds both sources at one voltage, and it also evens the
split of the sink current while both switches are on. The switch drivers also move charge at each
change. A gap between the two switches raises the gain change per unit and an overlap lowers it, so
k was 0.08 with the inverter drivers and is 0.09 with the latched ones (design failures). The gds/gm of the cascodes is lower at slow and higher at
fast, and the rhigh half of the long arm moves k the same way, since rhigh spreads by 25% over the
corners and has a temperature coefficient of -2300 ppm/K, against 10% and +170 ppm/K for rppd.

The 16-element master (40 um by 1 um each) keeps its cascode gate one rppd drop above vbn, so it
conducts from zero supply, but its sinks' drains then sit near vbn, above the units' ns. A 1 um sink
has an output resistance of only about 28 kOhm, so the units are 42 um wide, which puts the unit
current at 39.5, 36.9 and 42.2 uA at tt, slow and fast (dac_mismatch deck without mismatch, hand
runs), against 39.9, 37.7 and 42.1 uA for the 80 um unit. The VCO bias copies use the same 42 um
sink. VCAS comes from nine tenths of one master element, a PMOS mirror (16 um by 2 um) and a
diode-connected 0.8 um by 0.2 um NMOS under 1.5 kOhm of rppd and 3.0 um of rhigh, decoupled by
0.1 pF of cap_cmim. The rhigh share lowers VCAS at fast and raises it at slow. Its length sets the
split of the headroom between the sink and the on-side cascode in the converter, where a unit on the
higher residue has the lowest switch node. An NMOS from VDD with
its gate on the IREF pin pulls VCAS up during the supply ramp and is off once VCAS is up.

The figures below are from the schematic, with `signoff sim signoff/adc.toml BENCH --corner C` for
dac_headroom, dac_noise and dac_mismatch (`--samples 30`), and with `signoff sim
signoff/records/adc_records.toml BENCH --corner C` for dac_load, dac_step and dac_ramp, and the last
row from the converter runs. The benches launch the word through dac_flop, as the converter does.
The dac_ramp row is from the unit with inverter drivers and k = 0.08, and has not been rerun.

| Figure | Aim | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| residue gain change per unit changing side, from the input | at most 0.05% | -0.010% | +0.037% | -0.005% | dac_load |
| same, from the word | at most 0.05% | -0.057% | -0.028% | -0.037% | dac_load |
| ripple on vbn, VCAS and the cascode gate lines with 14 units toggling (p-p) | small | 2.6, 11, 51 mV | 2.5, 10, 46 mV | 2.9, 11, 52 mV | dac_load |
| sink and on-side cascode margin at the corner's lowest residue | at least 30 mV | 72.8, 3.9 mV at 0.38 V | 71.5, 11.3 mV at 0.35 V | 66.6, -13.4 mV at 0.40 V | dac_headroom |
| smaller of the two at 0.39 V | at least 30 mV | 11.9 mV | 44.9 mV | -21.2 mV | dac_headroom |
| residue node capacitance, DAC share, 14 cascodes on and off | at most 100 fF | 274, 122 fF | 260, 119 fF | 285, 124 fF | dac_headroom |
| noise at 85 C, mid-scale and full-scale code | at most 60 uV | 55.1, 68.8 uV | 59.1, 74.0 uV | 50.9, 62.0 uV | dac_noise |
| unit current sigma/mean, 30 samples | at most 1.7% | 1.52% | | | dac_mismatch |
| residue settling to 1% after the word line moves | 234 ps | 2294 ps | 2508 ps | 2070 ps | dac_step |
| DAC current settling to 1% | | 568 ps | 638 ps | 526 ps | dac_step |
| vbn, VCAS and the gate lines within 1% after the 2 ns ramp | 5 ns | -0.05, 12.1, 12.2 ns | -1.2, 12.8, 12.9 ns | 5.2, 11.3, 11.4 ns | dac_step |
| slowest bias line within 1%, from the end of the 2 ns and of the 1 us ramp | well under 100 ns | 11.3, -129 ns | 12.4, -43 ns | 10.7, -224 ns | dac_ramp |
| off-cascode charge after the launch clock, up to clock 12 | at most 0.1 fC | 0.081 fC | 0.81 fC | 0.054 fC | dac_step |
| same from the second clock after the launch clock | | 0.0008 fC | 0.0017 fC | 0.0009 fC | dac_step |
| smallest sink and on-side cascode margin over the converter run | at least 0 mV at slow | 22.7, 14.1 mV | 15.6, 21.3 mV | 15.4, -3.4 mV | converter |

The change from the word is lower than the change from the input at every corner, by 0.03 to 0.07%,
because with D1 = -1 or +1 eight units sit on one side and six on the other, so the kicks that the
switching cascodes put on their gate lines and on VCAS no longer cancel between the two sides
(design failures). k = 0.09 places the two about evenly around zero, and the word path at tt
(-0.057%) misses 0.05%. The sine record at tt gave a third harmonic of about -35 dBc with the
cascoded unit's 0.53% to 0.65%. Scaling it by the worst figure here, 0.057% at tt, gives about
-55 dBc, so the bench's figures do not show the -70 dBc aim, and the sine record has not been rerun.
A negative time in the ramp row means that the line was within 1% of its final value before the
1 us ramp ended.

The gate lines follow the residue with a time constant of about 0.3 ns, and through the sinks'
output resistance they move the unit currents by about 3.5% of a residue step, so a residue step
overshoots and settles in 2.1 to 2.5 ns instead of 1.2 ns. At slow, 0.81 fC of the off cascode's tail
falls in the clock after the launch clock, against 0.056 fC with the inverter drivers. The latch
turns the old switch off only after the new one is on, which is the likely cause (not checked).
From the second clock on the tail is below 0.002 fC at every corner. This tail is linear in the residue. The
residue settling is otherwise set by the residue node itself, 1 kOhm and about 0.28 pF with seven
units on each side and the fine VCO input, so the 234 ps aim cannot be met with this resistor.

Before the split gate lines, with the 80 um unit and one VCAS, path2 gave a gain of 1.013 and
path2_step a gain of 1.175, a delay of 3.62 clocks and a rejection of 9.2 dB at tt (trim code 23).
Neither bench has been rerun with the present unit. The converter has (below). Its saturation
probes copy the 42 um sink and take each cascode's gate from its own line (vcasp or vcasn). Rows
that miss their aim stand in `signoff/pending`.

### Path 2 with mismatch

`make mismatch` runs the path2 bench with the listed trim code at each corner, once without mismatch
and with five fixed seeds (`signoff sim signoff/adc.toml path2 --corner C --samples 5`, schematic,
about 1400 s for the three corners side by side, with the schematic DAC before it was drawn). The kit's mismatch applies to every device in the
bench, so the draws move the VCOs' gains as well as the DAC units.

| Corner | Code | No mismatch | Seeds 1 to 5 | Sigma |
|---|---|---|---|---|
| tt | 8 | 1.001 | 0.994, 1.013, 1.002, 0.977, 1.001 | 0.013 |
| slow | 23 | 0.991 | 0.977, 1.004, 1.023, 0.963, 0.987 | 0.024 |
| fast | 1 | 1.004 | 1.001, 0.996, 1.005, 0.977, 1.003 | 0.011 |

Seventeen of the eighteen runs hold path-2 gain within 3%. Seed 4 at slow reads 0.963. Each ring's
count at either level spreads with a sigma of 0.13 to 0.31 counts around 3.1 to 3.5, and the slow
corner's gain spreads about twice as far as the others'. Which devices' mismatch sets the gain's
spread was not separated. A part trimmed on its own would take seed 4 back with a
few codes, but the listed code alone does not hold it (`mismatch_record` in `signoff/pending`).

### DAC array layout

dac_array is the first drawn cell. A Magic Tcl script, `layout/dac_array.tcl`, places the kit's own
device generators (MOS, rppd, rhigh and cap_cmim) in rows and draws the wiring as plain boxes, and
`make layout` runs it in batch in about 15 s. Every bench in `signoff/adc.toml` now simulates the
netlist that Magic extracts from it, with the wiring's capacitance, and `signoff/dac_array.toml`
signs the cell off on its own (DRC, LVS and the dac_noise row).

![dac_array layout](doc/dac_array_layout.png)

Each row sits on a ptap strip and has a routing channel above it. A MOS device has its drains
strapped on metal2 above the gates, its sources below, and its gates strapped on metal1. Every
terminal rises on a metal3 stub to a metal4 track in the channel, and nets whose tracks do not
overlap share one. A net that leaves its row runs on a metal3 spine. The spines of vcasp, RESP, RESN
and vcasn lie in that order in a 16 um zone in the middle of the array, between the cascodes of the
two units of each row, at least 4 um apart, and every other spine runs right of the rows.

The residue nets and the switch gate lines get their own routing rules, because the coupling that
the plain scheme gave them slowed path 2's step (design failures). `layout/net_caps.py` sums the
extracted capacitance between nets (for example `python3 layout/net_caps.py
build/extracted/dac_array.spice RESP RESN gc0`), so a wiring change can be judged in seconds after
`signoff extract signoff/dac_array.toml dac_array`.

| Nets or devices | Rule |
|---|---|
| RESP, RESN | RESP on the top track of each channel and RESN three tracks below it, with a free track under RESN, so no other stub crosses them |
| vcasp, vcasn | the bottom tracks of each channel |
| cascodes | drain on the middle strip of the two fingers, gate brought out on the outer side of the pair |
| gc, gb | metal5 tracks, with two tracks between any two metal5 tracks |
| latch devices and switches | gate brought out on the side away from the drain |
| latch supplies | PMOS sources on a metal2 bus to the well tap, NMOS sources straight down to the ptap strip, with no stubs |

| Row, top to bottom | Contents |
|---|---|
| dummies | four dummy sinks, one over each sink column |
| bias legs, copy 1 | IBC and IBF switches and cascodes; sinks IBF, dummy, master 15, IBC |
| units, r = 6 down to 0 | P unit r on the left and N unit r + 7 on the right, each with its latch, keep-alive sinks, switches and cascodes beside two sink columns, which hold its own sink and master element 2r + 1 or 2r + 2 |
| bias legs, copy 0 | sinks IBC, master 0, dummy, IBF |
| dummies | four dummy sinks |
| capacitors | CVDEC, CDP, CDN, CIDEC |
| resistors | RBIAS, the VCAS leg's resistors and the gate-line dividers left of the zone; RINP and RINN right of it |
| VCAS leg | MVSINK, MVCAS, MVDIO, MVBOOST, MVPD, MVPO |

The sinks form four columns. In even unit rows they read master, unit, unit, master, and in odd rows
unit, master, master, unit, so the units and the master elements share one centroid, at the array's
centre, and the dummy rows close both ends. Each unit's switches and cascodes sit beside its own
sinks. Each subtractor resistor is two 2 um strips of the full length in parallel, placed dummy,
INP, INN, INN, INP, dummy. Two strips in series would have added a pair of contact ends and 1.7% of
resistance (design failures). LVS merges the parallel strips and drops the dummies, whose terminals
are all on VSS. Magic writes rppd and rhigh without the EXTBlock mark, and rhigh without nSD, so
`layout/resistor_marks.py` adds both to the resistor cells of the GDS, over the pSD that Magic does
write. `make doc/dac_array_layout.png` redraws the picture above from the GDS with KLayout.

The wire-load estimates (CRESP, CRESN, CVBN, CIREF and the CNS, CGC and CGB of each unit) left the
schematic, which now holds devices only, so schematic runs carry no wiring at all. The figures below
come from the extracted array unless marked, at the typical corner unless named.

| Figure | Value | Command |
|---|---|---|
| area | 62270 um2 | `signoff run signoff/dac_array.toml` |
| wiring capacitance, all nets | 3167 fF | same |
| DRC errors | 0 | same |
| LVS | 275 devices and 37 ports match | same |
| dac_noise at 85 C, tt, slow, fast (limit 80 uV) | 68.5, 73.6, 61.8 uV (schematic 68.8, 74.0, 62.0) | same |
| RESP and RESN wiring | 103.6 and 100.3 fF | `layout/net_caps.py` on the extracted netlist |
| of it to VSS, to their own gate line, to each other | 34.1 and 24.3 fF, 10.8 and 10.5 fF, 12.2 fF | same |
| path-2 gain, trim code 8 | 1.0216, and 1.0186 before the rewiring (schematic 1.001) | `signoff sim signoff/adc.toml path2 --corner tt` |
| path-2 step: rejection, centroid after the launch, gain | 30.46 dB (limit 30), 3.335 clocks, 1.020 (schematic 33.9 dB and 3.07 clocks) | `signoff sim signoff/adc.toml path2_step --corner tt` |
| converter staircase error, smallest saturation margin, power | 0.1625 LSB, 16.54 mV, 11.93 mW before the rewiring (schematic 0.25 LSB, 16.5 mV, 11.58 mW) | `signoff sim signoff/adc.toml converter --corner tt` |
| sink and on-side cascode margin at a 0.38 V residue | 72.8 and 3.9 mV (schematic 72.8 and 3.9) | `signoff sim signoff/adc.toml dac_headroom --corner tt` |
| smaller margin at 0.39 V | 11.9 mV (schematic 11.9) | same |
| residue node capacitance, 14 cascodes on and off | 326 and 170 fF (schematic without the estimates 233 and 92) | same |

The dac_headroom bench reads vdss from copies of unit 0's and unit 7's sink and on-side cascode,
biased from the labelled nets, as the converter's probes do, because extraction renumbers the
cell's own devices. The first drawn array put 394 fF on the residue node and 24 to 26 fF of wiring
on each switch gate line, and path 2's step answered 0.37 clock later than on the schematic, which
left 28.57 dB of rejection at tt. The wiring rules above bring the node to 326 fF and the gate lines
to 14 to 18 fF, and the step now answers 3.335 clocks after the launch, which meets the 30 dB row at
tt with 0.46 dB to spare. The design failures list the attempts. The converter's figures above are
from the array before the rewiring and were not rerun, and its power was then 11.93 mW, close to
the 12 mW limit. The trim codes were not searched again. dac_step does not run on the extracted
array, because its deck probes the operating point of a cascode inside the cell, and apart from
dac_noise no bench was run at slow or fast on the extracted array.

### Tap chains

The flip-flops, XORs and clock driver of both quantizers are characterised apart from the
converter by `make chain` (benches/chain.py). Its decks hold the 28 tap chains and the clock driver,
each block type on its own supply (the tap inverters too, outside the chain's total). Every tap is driven through a copy of the VCO's tap inverter,
each coarse mark drives one DAC switch pair (3 um unless noted) with 25 fF of wire, and each fine mark
10 fF. For power, the four rings run near 345 MHz (3.5 toggles of seven taps a clock). Figures are
from the schematic.

| Block, mW | before, tt | tt | slow | fast |
|---|---|---|---|---|
| SAFF (28) | 1.00 | 0.79 | 0.58 | 1.06 |
| first TSPC (28) | 1.05 | 0.26 | 0.20 | 0.35 |
| XOR (28) | 0.26 | 0.18 | 0.13 | 0.23 |
| second flip-flop (14 dac_flop, 14 tspc) | 2.36 | 1.82 | 1.38 | 2.29 |
| clock driver | 1.74 | 1.43 | 1.08 | 1.82 |
| total | 6.41 | 4.48 | 3.38 | 5.75 |

The tt total is about 3.2 mW with the rings near 130 MHz and 3.7 mW near 560 MHz. Mid-scale costs most,
because the marks then change most often and each change moves a DAC switch gate and its wire.

The launch delay of the DAC word, from CKIN crossing VDD/2 to the later of Q and QB crossing it at
the switch, is 398 ps at tt, 695 ps at slow and 293 ps at fast. The higher of Q and QB never falls
below 1.00 V at tt and 0.90 V at slow, so the pair crosses high. With 6 um switches the chain takes
4.58 mW at tt and the launch delay is 413, 723 and 304 ps.

A late decision is a tap edge that the SAFF took as new before the next clock edge but whose mark
came a clock late (late, a first-order shaped error), or never came because the first TSPC took the
new sample and the second flip-flop missed it (lost). The sweep moves tap edges in 1 ps steps over
32 ps around the SAFF's decision point, both polarities, in both quantizers, with tap edges of 60 to
120 ps and 175 to 225 ps. No edge is late at tt, fast, ff at -20 C, ff at 1.08 V and 85 C, sf or
fs. At slow, 1 or 2 edges (1 or 2 ps of tap phase) are late or lost for each polarity, and at ss at
85 C, 1 edge.

The chain bench builds its own chains. In the quantizer the tap subcircuit once shorted the first
TSPC's output onto the tap (see the design failures), which cost about 1 mW in the VCOs and lost
about one edge in six. With that mended, the converter took 10.48 mW at tt with the earlier VCO
(`signoff sim signoff/adc.toml converter --corner tt`, schematic).

### Start-up

The start-up bench (benches/startup.sp) holds every self-biased block of the converter: the four
VCOs and the two replicas with their sensors, the quantizers' common-mode networks, and dac_array
with the IREF source, which biases the DAC and the VCOs' IBIAS lines. Each tap carries a copy of its SAFF's input
device, which is the load that the sampler presents while the clock is off, and the DAC word is
held at the coarse code of the input. The supply and the IREF source ramp in 2 ns and in 1 us, with
the input held at +FS or -FS, which gives four cases. A ring counts as started once every period of
its internal nodes r1 to r7 stays within 1% of its final frequency, and a bias line (IREF, IBC,
IBF, vbn, VCAS, both CM nodes, xa and ya of every VCO, xb and yb of each replica) once it stays
within 1% of its value over the last 40 ns (a ring's window grows to three of its slowest tap's last periods). The bench prints the latest of these times in the worst case, counted from
the moment the supply reaches VDD, and fails if a ring stops or never runs. The figures below come
from `signoff sim signoff/adc.toml startup --corner C` on the schematic with the earlier VCO. The
sign-off run of f4e1cb1 gives 18.0, 25.9 and 14.4 ns at tt, slow and fast with the present cells.

| Case | tt | slow | fast |
|---|---|---|---|
| 2 ns ramp, +FS | 32.6 ns | 29.6 ns | 25.7 ns |
| 2 ns ramp, -FS | 32.1 ns | 28.9 ns | 25.5 ns |
| 1 us ramp, +FS | 1.4 ns | 0 ns | 1.1 ns |
| 1 us ramp, -FS | 1.3 ns | 0 ns | 0.9 ns |
| highest CM | 0.93 V | 0.93 V | 0.93 V |

After a fast ramp the last block to settle is always the coarse ring at the low end of its range
(77 to 120 MHz), whose PMOS bias line settles slowly at the low ring current. The rings start about
7 ns after the 2 ns ramp at slow and the bias lines are within 1% after 13 ns. Before the start-up
devices of the design failures were added, hand runs of the same bench showed CM at 1.6 to 1.7 V
at every corner and the rings starting 11 ns after the ramp at slow. One case takes 26 to 37
minutes on one thread, so the bench (benches/startup.py) runs the four cases side by side, each in
its own ngspice run, through the corner header and netlist that signoff gives. The tt run took
about 12 minutes that way.

The slow converter run (`signoff sim signoff/adc.toml converter --corner slow`, schematic) after the
start-up devices gave codes that move from clock edge 16 (12.5 ns) on, where the earlier run held
one code until 20 ns. Its post script stopped at the bias check, because the fine CM was within 1%
only from 15.5 ns, after the staircase start at 14.1 ns (see the design failures). The converter
bench starts its staircase at edge 21 (16.4 ns), and the samplers' threshold REF, which held the
first level dead at slow, is among the lines its bias check watches.

### Transistor sine record

`make sine` runs the converter at tt with a coherent tone of 3 cycles in 1024 samples at -1 dBFS,
through the 25 Ohm source impedance, reads the coarse and fine words at each CKIN edge and prints
SNDR, SFDR and the third harmonic over 16 MHz for the sum, the coarse word alone and the fine word
alone. The fine word's figures are taken against its own fundamental, which is small, so they only
show its spectrum's shape. The encoder is not co-simulated.

| Revision | Sum SNDR | Sum SFDR | Coarse SNDR | Coarse SFDR | Run time |
|---|---|---|---|---|---|
| 0996202, before the tap chain was mended, earlier VCO and DAC | 20.4 dB | 27.5 dB | 28.9 dB | 34.1 dB | 6265 s |
| 22e4236, tap chain mended, earlier VCO (without its start-up devices) and cascoded DAC, code 23 | 49.8 dB | 51.2 dB | 38.7 dB | 38.7 dB | 6832 s |
| 592a99f, split-gate DAC with local switch inverters, present VCO, code 18, words paired at two clocks | 42.7 dB | 42.7 dB | 47.6 dB | 48.0 dB | 5642 s |
| the same run, words paired at five clocks (the encoder's present pairing, applied by the post script) | 43.6 dB | 43.9 dB | 47.6 dB | 48.0 dB | same run |
| cells and tt code of f4e1cb1 (latched DAC switch drivers, present VCO, code 8, words paired at five clocks) | 59.9 dB | 60.8 dB | 39.8 dB | 42.4 dB | 6143 s |
| c415eff, first drawn dac_array (extracted), code 8 | 45.3 dB | 48.3 dB | 38.8 dB | 42.8 dB | 7570 s |
| dbad8bf, rewired dac_array (extracted), one replica per quantizer, code 7 | 53.7 dB | 54.7 dB | 45.3 dB | 47.7 dB | 6575 s |

The first record missed the 55 dB aim by far. Its coarse word had a flat noise floor instead of a
first-order shaped one, which led to the shorted tap chain of the design failures. With the chain
mended the sum gains 29 dB and is limited by its third harmonic (-51.2 dBc), so it still misses the
55 dB aim. That run used the DAC before its split gate lines, whose load on the residue changed by
about 0.6% per unit changing side.

The record of 592a99f has a cleaner coarse word (47.6 dB), but the sum is 4 dB below it and carries a
third harmonic at -43.9 dBc, so path 2 adds more than it cancels. We fitted the residue, averaged
over each clock, to the input at six lags and the coarse word at seven (a least-squares fit over the
1024 clocks, hand-run script on the record). A third harmonic of 2.3 mV is left. The fine word
follows that residue linearly (a cubic term of the residue explains nothing more), and 2.3 mV is
0.03 fine counts, the sum's third harmonic. With the number of units that change side in each clock,
multiplied by the input and by the coarse word, in the fit, 0.12 mV is left. So the residue's load
still changes with the data in the converter, although the dac_load bench reads at most 0.063% per
unit changing side. The local switch inverters leave both switches of a unit off for a moment at
each change (DAC unit, below). The pairing moved from two to five clocks after this run, and its
words were posted both ways.

The record with the cells of f4e1cb1 and the DAC's schematic gives 59.9 dB SNDR and 60.8 dB SFDR for the sum (third harmonic
-60.8 dBc), above the 55 dB aim, while the coarse word alone gives 39.8 dB and the fine word 22.4 dB
against its own small fundamental. It ran in a merge of the same cells before f4e1cb1 was committed
(its cells.spice, quantizer and tt code equal those of the sign-off run). The same fit of the
per-clock residue now leaves a third harmonic of 0.28 mV, where 592a99f left 2.3 mV, so the latched
switch drivers removed most of the data-dependent load. The coarse word is worse than in the record
of 592a99f (39.8 against 47.6 dB). The VCO and its code changed between the two records, and the
cause of the coarse word's loss was not examined; path 2 cancels it in the sum.

The record on the first drawn array (revision c415eff, its extracted netlist, code 8, which gave a
path-2 gain of 1.019 there) falls to 45.3 dB for the sum, limited by its third harmonic (-48.3 dBc),
while the coarse word keeps 38.8 dB. The same fit of the per-clock residue leaves 1.15 mV of third
harmonic, and 0.24 mV once the number of units changing side in each clock is in the fit, so the
drawn array's wiring brought back a load on the residue that changes with the data. That array's
residue lines coupled 24 and 21 fF to their own cascode gate lines and RESN 9 fF more to vcasp, and
its switch gate lines carried 24 to 26 fF each. The rewired array (DAC array layout, above) cut these
to 11, 11, 1 and 14 to 18 fF.

The record on the rewired array, with one replica per quantizer (the cells of revision dbad8bf,
code 7), gives 53.7 dB SNDR and 54.7 dB SFDR for the sum, limited by its third harmonic
(-54.7 dBc). The coarse word alone gives 45.3 dB SNDR with a third harmonic of -47.7 dBc, and the
fine word 25.1 dB against its own fundamental. Against the first drawn array the sum gains 8.4 dB
and its third harmonic falls by 6.4 dB, but path 2 still cancels only 7 dB of the coarse word's
third harmonic, and the sum misses the 55 dB aim. The residue fit of the earlier records was not
run on it. Before it, a shortened record had been run by hand on the rewired array with a replica
for each ring (the sine deck with 512 samples and one cycle of a 2.5 MHz tone, extracted netlist of
revision c6993a6, code 7, about 65 minutes), which gave 53.3 dB SNDR and 59.0 dB SFDR for the sum
and 44.7 dB for the coarse word. Another tone and half the samples make it not directly comparable
with the full records.

### Crossed corners

Seven crossings that the specification's ranges allow are recorded in
`signoff/records/adc_crossed.toml`, each with the trim code of its transistor corner, and
`make crossed` runs the shortest bench of each block there. Figures from
`signoff sim signoff/records/adc_crossed.toml BENCH --corner C`, with the cells of f4e1cb1 and the
DAC's schematic (its wire-load estimates included), before the DAC was drawn.

| Crossing | vtoi_loop margin | dac_noise (85 C) | path2_step rejection (gain, centroid) | startup | vco range (overload) | dac_headroom sink, cascode at the floor |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 75.7 deg | 74.0 uV | 17.7 dB (0.905, 4.08 clocks) | 20.7 ns | 159.5 to 558.0 MHz (579.9) | 35.0, -25.1 mV at 0.35 V |
| ff, 1.08 V, 85 C | 82.1 deg | 61.4 uV | 24.0 dB (0.959, 3.52 clocks) | 15.5 ns | 242.9 to 703.2 MHz (735.2) | 57.9, -8.5 mV at 0.40 V |
| ff, 1.32 V, -20 C | 74.5 deg | 62.0 uV | 20.2 dB (1.099, 2.65 clocks) | 16.6 ns | 149.7 to 702.0 MHz (750.0) | 87.8, 40.0 mV at 0.40 V |
| sf, 1.2 V, 27 C | 74.2 deg | 69.2 uV | 34.7 dB (1.003, 3.23 clocks) | 18.6 ns | 158.5 to 647.6 MHz (684.2) | 63.4, 18.7 mV at 0.38 V |
| fs, 1.2 V, 27 C | 73.7 deg | 68.7 uV | 29.5 dB (1.038, 3.08 clocks) | 16.9 ns | 182.1 to 662.3 MHz (698.0) | 83.3, -8.8 mV at 0.38 V |
| ss with res and cap at bcs, 1.08 V, -20 C | 76.7 deg | 63.6 uV | 25.4 dB (1.044, 3.49 clocks) | 40.7 ns | 40.6 to 586.5 MHz (615.1) | 26.6, 59.4 mV at 0.35 V |
| ff with res and cap at wcs, 1.32 V, 85 C | 75.2 deg | 76.1 uV | 29.6 dB (0.977, 3.20 clocks) | 13.6 ns | 235.4 to 633.8 MHz (670.4) | 112.8, -64.5 mV at 0.40 V |

The sensor loop, the DAC noise and start-up hold at every crossing. Path 2 does not: with the code
of its transistor corner each crossing keeps a gain error of up to 10% (temperature and supply move
the ring gain that the code was set for), and path 2's delay spreads from 2.65 clocks at ff and
-20 C to 4.08 clocks at ss and 85 C, so a single pairing of three clocks leaves 17.7 to 34.7 dB.
The coarse ring passes 640 MHz at the top of full scale at four crossings, as at tt and fast, and
with slow's code 23 and passives at bcs its bottom falls to 40.6 MHz, under the 50 MHz of vco_range.

With the held code, path-2 gain also misses 3% with typical and with fast transistors at -20 C and
1.08 V (0.913 and 0.967), and with slow transistors at 85 C and 1.32 V (1.091), where the coarse
ring also passes 640 MHz (655.9 MHz, and 671.1 MHz at ff, -20 C and 1.08 V). These three are not in
the record. They come from the extracted dac_array and the schematics of the other cells of dbad8bf,
each run as

    signoff sim signoff/adc.toml path2 vco --corner tt --at vdd=1.08 --at temp=-20

(`--corner fast` with 1.08 V and -20 C, `--corner slow` with 1.32 V and 85 C), which keeps the
passives and the trim code of the transistor corner. No other crossing was run.

The dac_headroom bench has no converter run at the crossings to give their lowest residue, so each
crossing is judged at the floor of its transistor corner (0.35 V for ss, 0.40 V for ff, 0.38 V for sf
and fs). The on-side cascode then has negative margin at ss and 85 C, ff at 1.08 V, fs and ff with
passives at wcs. The dac_headroom row names the slow corner only, so these are recorded and not
mended. The chain sweep (`make chain`) covers the flip-flops at ss and 85 C, ff and -20 C, ff at
1.08 V and 85 C, sf and fs with the earlier cells.

## Use

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.85 V common mode, 800 mVpp differential full scale, from a 25 Ohm source each |
| CKIN | input | 1.28 GHz clock, full swing |
| IREF | input | 664 uA (16 units) into the pin |
| T0..T4 | input | static VCO-gain trim, code 0 to 31, mirror of (37 + code) legs of 3 um |
| C0..C13, F0..F13 | output | coarse and fine toggle words to the encoder |

The trim code of each corner is listed in `spice/trim_codes.spice`. A listed code is chosen at its
own corner's supply and temperature, where it holds path-2 gain within 3%. With the code held,
path-2 gain fails 3% at other supplies and temperatures that were run (Crossed corners).

## Tools and commands

The project needs the sign-off command `signoff`, which is installed on the build machine. Only a
run whose last line reads SIGNOFF PASS is signed off. It also needs xschem, ngspice (with XSPICE and
the Icarus shim for d_cosim), Icarus Verilog, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and pytest, and a Python with KLayout's module in `$PYTHON_EXE`.

    make layout       # dac_array's GDS from the Magic script (part of make all)
    make staircase    # converter at the typical corner, prints its staircase
    make check        # the tests (make test), then signoff run on signoff/adc.toml
    make chain        # tap chains: power by block, DAC launch delay, late SAFF decisions by corner
    make sine         # transistor sine record at tt, SNDR and SFDR of the sum and of each word
    make dac_load     # DAC load on the residue at tt, slow and fast
    make mismatch     # path 2 with DAC mismatch, five seeds at each corner
    make crossed      # shortest bench of each block at the crossed corners

`make test` is the test command. `.ci/run` installs what it uses, builds the netlists and the RTL,
runs `make test`, and then `signoff run` on every configuration in `signoff/`. Rows that are not met
yet and parts that are not built yet are listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: vco, vco_replica, saff, tspc, xor, dac_flop, dac_array, clkbuf |
| layout/ | Magic Tcl layout of dac_array, the GDS fix for its resistors, the picture script |
| spice/ | quantizer and adc levels, trim codes |
| benches/ | ngspice decks and the scripts that compute their figures |
| rtl/, tb/ | encoder and its Icarus bench |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tests of the measurements and the encoder bench |
| doc/ | design review, design failures |

# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures are from the schematic runs named in each entry.

## Replica follower left without its bias

The first top-level netlist left the `rfollow` mirror of the bias block unconnected, so the replica's follower in the threshold block had no current and VTH sat a gate-source voltage too high. The `rfollow` port of the bias block is now tied to VTH in the top.

## Kick's falling edge stalled the cosimulated runs

A kick pulse that rose and fell within a nanosecond stopped a whole-VCO run with the logic in `d_cosim` at "timestep too small". The kick is now a 0.1 V step through 20 fF on each side, which puts the same 2 fC on each tank node and has only one edge.

## Code change stalled the time step

The system bench at tt stopped at 580 ns with "timestep too small" on the inverted code bit inside the top, when the `dac_bridge` ramp of a code bit drove the interface inverter directly. Each logic output now reaches the analog top through 1 kohm, as a small driving gate would, and the run completes. Adding `method=gear` also let the run through, but was not kept.

## Reserved parameter name

A subcircuit parameter named `ln` made ngspice fail, because `ln` is its natural logarithm. Parameters use whole words.

## Devices wider than the model bins

The kit's `nfet_01v8` bins end at a finger width of 1000 um, so a single device wider than that has no model. Wide devices are split into fingers (`nf`) or repeated instances.

## Detector hold started at the supply

In the first system run at tt the detector's hold node started near 1.48 V, because the tank idles near VDD while the tail is off and the followers charge the hold capacitor to the idle level. The 3 uA bleed brings 2 pF down by only 1.5 mV/ns, so DET stayed above VTH for the first three bits, which were all rejected, and the search returned code 7 instead of the knee. The hold node is now cleared by a small switch while EN is low, so DET rises from ground to the envelope within the first bit.

## Comparator hysteresis

The first StrongARM drove its NAND latch straight from the latch nodes. In the comparator bench it showed about 10 mV of false hysteresis and glitches on its output near the threshold. A pair of inverters on each side, the first of which trips low, now sits between the latch and the NAND pair, and the hysteresis is about 0.2 mV.

## Comparator offset from unequal holds

With no mismatch the comparator bench read a systematic offset of about +2.7 mV, because the strobe's kickback landed on a 1 pF hold on VTH and a 2 pF hold on DET. With equal networks it was -0.13 mV. VTH now has a 2 pF hold like DET, and the comparator bench models both sources with 2 pF. Each change of the followers or the holds moved VTH against DET at the knee, so the divider ratio of the threshold was set again from a typical staircase each time (0.17, 0.146, 0.149).

## Short EN pulse missed

An EN low pulse shorter than a clock cycle was missed by the two-flop synchronizer, so FAST stayed low on the next rise and no new search ran. EN low now clears the state machine asynchronously and is released through the synchronizer, and the logic bench checks five such pulses (during hold, mid-search, across a clock edge and with CAL_EN low).

## First bit's settling

With a true two-flop synchronizer and DONE at cycle 43, the first bit's trial code is set on the third clock edge after EN and strobed on the tenth, so it settles for 7 cycles before its strobe, as the other four bits do. Its ninth cycle is the one that leaves idle. The search of the system bench lands on the knee code at tt and ff, so the first bit was left so. DET's settling at each strobe was not measured on its own.

## Start-up overshoot

The start-up measurement first failed any envelope that rose more than 5% above its settled value, as a guard against squegging. At code 0 the envelope rises well above its settled value in the first cycles, while the tank's common mode falls from the supply after enable, and then decays without ringing: 17% at tt and 92% at ss in the first start-up runs (schematic). The overshoot is now only printed, and squegging is left to the two late windows, which must agree within 1%.

## Fault not caught by the start-up row

The planted fault that narrows the DAC's floor device leaves the core unable to start at code 0. The first start-up measurement then stopped with an error instead of a figure, so the row went from met to not measured, and the fault check did not count it as caught. A core whose differential peak stays under 50 mV in the last settling window is now reported with a start-up time equal to the record after enable, a bound that fails the 200 ns limit.

## Oxide stress at ff

At ff (1.98 V, 85 C) the supply is the oxide limit itself, so any node pushed past a rail fails the row, and only the package drop (about 0.2 mV while disabled, 0.7 mV at the knee code) separates VDD from the limit. The first four attempts were judged by a stress bench that held CMP_CLK low and the code still (stress runs at ff_085C_1v98, schematic):

| attempt | change | worst device and pair | vox_max_v |
|---|---|---|---|
| first cut | none | tail FAST switch, gate to bulk, as FAST falls | 2.026 V |
| 1 | MOS capacitors of about 0.1 pF on the EN and FAST nets | tail FAST switch, gate to bulk | 2.018 V |
| 2 | MIM capacitors of 1 pF on the EN and FAST nets, 1 ns RC on the EN, FAST and CMP_CLK inputs | enable-net inverter, gate to drain | 1.986 V |
| 3 | 3 pF on the EN net, 3 ns RC on the inputs | inner node of the EN buffer, gate to source | 1.982 V |
| 4 | EN and FAST through two inverters with 0.2 pF between them | enable net as FAST falls, and the tank nodes at the first cycles after the kick | 1.9816 V |

The stress bench now also runs a whole search with the logic acting (VCTRL 0.9 V, CAL_EN high, through DONE and 500 ns after it) and judges every 1.8 V device that ngspice's own expanded listing holds. On the design of attempt 3 it read 2.2625 V at ff, 2.0615 V at tt and 1.828 V at ss. The worst device at ff was the StrongARM's latch device `xcmp.xlnn`, gate to bulk, 913 ns after the start of the run. When the strobe ends and the precharge raises the losing latch node, the winning node is lifted through the gate capacitance of the conducting latch device while its own pull-up turns off, so it rises about 0.25 V above the comparator's supply. The SR latch and the interface cells added 90 to 130 mV where their inputs had fast edges (code inverters at ss, 130 mV below ground). No edge rate or holding device removes a lift of that size, so the switching circuits were moved onto a rail below the limit. The later attempts, each a stress run at ff_085C_1v98 on the schematic with the search included:

| attempt | change | worst device and pair | vox_max_v |
|---|---|---|---|
| 5 | comparator, its clock and output buffers, the EN and FAST buffers and the clear inverter on a rail clamped by three lvt diodes through 6 kohm; two-pole input networks with a 3% shunt; no MIM on the EN and FAST nets; kick set off by the tank's common mode | NMOS pair `xpair.xmn2`, gate to bulk, the tank lifted above VDD 6 ns after EN (search run) | 1.98021 V |
| 6 | tank pulled under the supply while disabled | code-4 inverter `xinv_c4.x0`, gate to drain, its output lifted above VDD as the reference moved at enable, against its input at 0 V (search run) | 1.98002 V |
| 7 | code shunts to the clamp's lower node, switch gates driven through 32 kohm | DAC switch `xdac.xms0`, gate to bulk, at VDD (VCTRL 0.2 V run) | 1.97985 V |
| 8 | rail resistor 1.2 kohm and clamp devices 200/0.5, EN, FAST and CMP_CLK shunts to ground, FAST bypass lvt | DAC switch `xdac.xms4`, gate to bulk, at VDD (VCTRL 1.6 V run, 23 ns) | 1.97981 V |

Attempt 7 met the row, but the search at ss returned code 30 instead of 28, because the 6 kohm rail sagged about 15 mV at ss and the FAST bypass, whose source sits near 0.72 V there, barely conducted from it. Attempt 8 is the design. The row is met at every corner (the runs and figures are in the design review, DR8). At ff the worst figure is a DAC switch gate held at ground against its bulk at VDD, so the margin left is the package drop. The comparator bench still runs the StrongARM from the full supply, not from the clamped rail.

## Kick before the tail conducted

The fixture's 1 mV kick came 5 ns after EN, but the tail conducts 8, 12 and 26 ns after EN at ff, tt and ss, so the kick had decayed before the pair had gain. It is now set off in the bench once the tail device's drain passes 30 mV, and it charges one way only, so a later dip of the drain cannot take it back. In the start-up runs of the final design (schematic) the drain passed 5 mV at 8.0, 11.3 and 17.2 ns after EN at ff, tt and ss, and the kick came at 9.1, 12.7 and 19.7 ns. A first version triggered on the tank's common mode 50 mV under VDD, and it fired at the operating point at ff, because the tank now idles 57 mV under VDD while disabled (attempt 6 above), so that trigger was dropped.

## FAST bypass at ss

With the FAST buffer on the clamped rail, the start-up bench at ss read a tail-gate change of 5.1 mV 150 ns after EN, against 3 mV. The bypass device's source sits near 0.72 V at ss, so with its gate at the clamped rail it barely conducted, and the tail gate settled from the enable kick through the 100 kohm filter. A search trace at ss with the regular device also showed the tail gate 60 mV behind its reference after the first code step, recovering with a time constant near 100 ns, which set the first bit wrong. The bypass is now an lvt device of the same size, and the change was -0.01 mV (start-up bench, ss_n40C_1v62, schematic). Because the bypass now also settles the tail during the search at ss, the calibration bench at ss moved from knee 14 and searched code 28 to knee 13 and searched code 21. The codes at tt and ff did not change.

## Threshold tracking over corners

The first threshold set VTH from a DC replica of the tank's common mode (a pfet and an nfet diode at 100 uA) and the supply. In the calibration staircases of the three corners the follower drops of detector and replica agreed within 4 mV, but the replica's common mode sat 93 mV above the tank's at the ff knee and 45 mV below it at ss, and its own mirror had only 60 mV across it at ss. The search came out 5 codes high at ff and 16 at ss. The threshold now divides between VDD and the tank's common mode, sensed through 23 kohm from each tank node, and the tail device went from 400/1 to 800/1 for headroom. The calibration row is met at tt and ff (0 codes) and missed at ss, by 14 codes on that netlist and by 8 codes since the lvt FAST bypass (see FAST bypass at ss), where the knee comes at a lower crest relative to the common mode (0.199 of the way from VDD instead of 0.149), because the low common mode at -40 C and 1.62 V leaves the pair and the tail without headroom. A tail of 1600/1 brought ss only to 11 codes and doubled the gate capacitance that the FAST switch must settle, so it was not kept.

## Threshold on the tail node

The divider between VDD and the tank's common mode followed the crest, which the PMOS pair pins 0.10 to 0.15 V under VDD at the knee, so DET against VTH moved only about 5 mV a code and a 33 mV error at ss cost 14 codes. Staircases at the three corners of the limits and at the four crossings (the staircase deck with the threshold's inner nodes recorded, run through `signoff sim` on the configuration that `make crossings` uses, schematic) gave crest, trough, mean, tail node, DET and VTH for every code. They showed three things. No linear form of crest, tail node and supply lands within one code of the knee at all seven corners without a constant near 1.1 V. A replica gate-source voltage fed from the code rises about 8 mV a code and takes the slope at ss under 12 mV a code. A replica of the pair's NMOS at a fixed inversion level of about 25 uA a square has a positive temperature coefficient, which is the direction that ss needs against tt, because the crest at the knee sits lower against the tail node when cold.

The threshold is now the tail node plus a multiplied gate-source voltage of that replica, shifted down by a follower matched to the detector's. The replica's source sits on the tail node itself, so it needs no sense network, and the multiplier is a ratio of two bars of the same poly. The attempts, each a staircase at the seven corners, are below. The margin is the distance in codes from the fractional crossing of DET against VTH to the nearer edge of the window that keeps the searched code within one of the knee, so 0.5 is the target and 1.5 the most. The crossing corners are ss at 1.98 V with passives high, ff at 1.62 V with passives low, ss at 1.62 V with passives low and ff at 1.98 V with passives high.

| attempt | change | tt | ss | ff | ss 1.98 V | ff 1.62 V | ss low | ff high | slope at tt, ss, ff |
|---|---|---|---|---|---|---|---|---|---|
| 1 | replica 2/2 lvt at 25 uA, multiplier 1.34, a tenth of VDD added | 1.15 | 0.17 | 1.14 | 1.37 | -1.65 | 1.20 | -0.65 | 21, 18, 17 mV |
| 2 | supply share removed | 0.39 | 1.28 | 0.28 | 0.91 | -3.64 | 0.29 | 0.21 | 25, 21, 21 mV |
| 3 | multiplier 1.35 | 0.70 | 0.86 | 0.58 | 1.21 | -3.32 | 0.63 | -0.13 | 24, 20, 20 mV |
| 4 | lvt FAST bypass, replica 8/2 at 100 uA for matching | 0.52 | -0.48 | -0.62 | -0.62 | 0.01 | -0.60 | -1.94 | 17, 22, 10 mV |
| 5 | follower at a quarter of the detector's density, source 2400/2 | -0.20 | -0.50 | -1.18 | -0.52 | 0.61 | -0.68 | -3.05 | 29, 27, 22 mV |
| 6 | multiplier 1.19 | 1.05 | 1.15 | 0.98 | 1.49 | -1.37 | 1.39 | -0.73 | 29, 26, 30 mV |
| 7 | replica source's bias at 40 uA, multiplier 1.20 | 1.08 | 1.47 | 1.10 | | | | | 28, 24, 28 mV |
| 8 | xcp, varactor, tail and comparator extracted, multiplier 1.20 | 0.11 | 1.13 | 1.49 | | | | | 29, 29, 29 mV |
| 9 | same, multiplier 1.23 | 0.95 | 1.05 | 0.64 | | | | | 29, 29, 28 mV |

Attempts 7 to 9 come from the calibration bench at the three corners of the limits only (`signoff sim signoff/vco.toml calibration`, schematic for attempt 7 and four extracted leaves for 8 and 9), and the crossings of the final multiplier are in Corners and crossings. Extraction moved the crossing down by one code at tt and by 0.4 code at ff, so the multiplier was raised to 1.23 (attempt 9) and then set to 1.22, between the two, to bring tt and ff to about 0.7 code of margin each. Corners and crossings holds the figures of 1.22 with every leaf extracted. Attempt 3 met the margin at the three corners of the limits, but its search at ss returned code 16 against a knee of 13, because the FAST bypass of that netlist left the tail gate 60 mV behind its reference after the first code step (see FAST bypass at ss). Attempt 4 enlarged the replica for matching, and its source, which sits only 0.06 to 0.1 V under VDD at ff, fell into triode, so the top of the replica stopped following the tail node and the slope at ff fell to 10 mV a code. Running the threshold's follower at a quarter of the detector's density puts the replica's top about 50 mV lower, and attempt 6 leaves the source 0.13 to 0.24 V at the knee. The two crossings at ff with passives high and at ff with 1.62 V stay outside the window, and no form of crest, tail node, supply and replica voltage found in the study holds them together with the other five.

## First bit read a falling VTH

With the threshold's follower at a quarter of the detector's density, its 10 uA took about 130 ns to bring the 2 pF hold on VTH down from where it sat while disabled, so at the first bit's strobe VTH still read far too high and the first bit was kept at tt and ff (calibration bench, schematic, searched code 16 at ff against a knee of 14). The hold on VTH is now cleared while EN is low, as the detector's is, and VTH rises to its level through the follower within nanoseconds.

## Replica source's gate pulled by its drain

With the hold cleared, the search at ff still kept the first bit and ended at code 16 against a knee of 14 (calibration bench, schematic, three corners). At the first strobe VTH stood 53 mV above its staircase value at ff, 51 mV at tt and 39 mV at ss, while later bits settled within 9 mV. The replica's 2400/2 source runs in triode with 0.1 to 0.15 V across it, so about half its 40 pF of gate charge couples to its drain. When the tank starts, the replica's top falls by about 0.1 V and pulls the bias node down by 20 mV, and the 10 uA diode then brings it back with a time constant near 200 ns. The diode now carries 40 uA in 800/2 at the same density, and VTH at each strobe is within 7 mV of the staircase at ff, where the search lands on the knee. A shorter source (1200/1 with a 100/1 diode) gave the same result in one trial, but it would have changed the drawn threshold.

## Mismatch of detector and threshold

With 2/0.5 lvt followers the spread of VTH against DET was 7.1 mV sigma over 30 samples at tt, against a budget of 1.5 mV (half of the smallest code step near the knee). Followers of 4/1 brought it to 3.9 mV at 19 fF of tank loading at the crest, and dropping the replica's diode stack for the sensed common mode to 3.2 mV. The comparator adds 3.3 mV sigma. The row stays pending.

## Start without the kick

A system run at tt with the fixture's kick set to zero (outside CI, on the netlist before the threshold change) started and searched exactly as with the kick on the same netlist: amplitude 1.209 V and code 14 in both. It was not repeated on the present netlist. So the enable transient alone already breaks the tank's symmetry in ngspice, and the kick is not what starts the oscillation in these benches. Which asymmetry does it was not traced. It stays in every whole-VCO deck so that the start does not rest on numerical asymmetry.

## Gate pads under the first metal's minimum area

Magic's MOS generator draws each poly contact's first-metal pad 0.31 by 0.23 um (0.29 by 0.23 um at L 0.15), under the 0.083 um2 minimum area, so every unused pad of the first cross-coupled pair failed met1.6 in Magic and m1.6 in KLayout. `layout/core.py` now stretches every gate pad away from the channel to 0.315 um when it places a device, which also leaves room for the 0.085 um via1 enclosure on the pads that are used.

## Guard-ring vias at the corners

Asking the generator for first-metal vias on all four sides of a guard ring left mcon cuts 0.19 um too close and a sliver of metal under 0.14 um at each corner. The rings now carry vias on their left and right sides only, and every strap to a ring lands there.

## Mirror gates left off the gate net

The first tail layout brought the mirror's gate bars up to the gate track on second metal and stopped there, with no via2 onto the third-metal track. LVS found the 80 mirror fingers on a net of their own and the filter, the bypass switch and the port on another. The via was added.

## Sources reached only through the substrate

The upper mirror row's sources and both filter capacitors' sources and drains were tied to their own guard rings, and those rings reached the vss port only through the substrate. The sign-off LVS refuses a source fed only through the well or substrate. The rings are now joined on first metal: the two mirror rows at both ends, and the filter capacitors to each other and to the mirror.

## Tail rule errors

The first complete tail layout failed DRC in five ways, each fixed in the script:

| rule | cause | fix |
|---|---|---|
| psdm.1 | the bypass switch's ring 0.6 um above the enable switch's | 1.2 um between the rings |
| via.1a_b | two via1 columns on one ring side overlapped into one long cut | the mim bottom plates reach the mirror's vss bus through via2 instead |
| via2.4, via2.4a | via2 on 0.26 um second-metal stubs | every via2 gets its own 0.085 um enclosure |
| capm.11 | mim plates 1.0 um apart, under the 1.34 um from a capm edge to another plate | 2.5 um between the mim plates |
| met3.3c | 2 um straps between the large bottom plates | 3 um straps |

The 38 by 38 um mim on EN was drawn as one device, above the generator's own 30 um limit, and passed both decks. It has since gone with the schematic's (see Tail layout behind its schematic).

## Tail layout behind its schematic

The schematic of the tail lost its 3 pF MIM on EN and 1 pF MIM on FAST, and its FAST bypass became an lvt device, after the tail was drawn. The drawn tail still had all three, so LVS against the present schematic failed (three MIMs in the layout against one, no `nfet_01v8_lvt` in the layout, `signoff run signoff/tail.toml --only lvs` on the old GDS, in a copy of the project). The tail is now drawn without the two MIMs and with an lvt bypass, and the one MIM left, on the tail node, sits right of the enable switch instead of under the mirror. The leaf went from 116.5 x 75.2 um to 130.0 x 34.7 um, from 8759 to 4506 um2, and from 622 to 423 fF of wiring.

## Tail MIM too close to the tail wire

With the tail MIM first placed 1.0 um right of the third-metal tail wire, DRC failed capm.2b_a in KLayout (1.2 um between a bottom plate and other third metal) and capm.11 in Magic (1.34 um from the MIM to unrelated third metal). The bottom plate now starts 1.5 um from the wire.

## Implant spacing between comparator rings

With 0.5 um between the comparator's guard rings, the rings' nsdm and psdm came 0.31 um apart, under the 0.38 um of nsdm.1 and psdm.1. The rings are now 0.7 um apart.

## Comparator offset from one routing channel

The first comparator layout put every device in one row under one channel of third-metal tracks. Extracted, it decided high at all eight strobes of the decision bench (4 of 8 wrong at every corner), and the comparator bench without mismatch (`signoff sim signoff/vco.toml comparator --corner tt_027C_1v80 --samples 0`) gave an offset of -11.4 mV, against -0.13 mV on the schematic. The extraction showed each net of a pair with 0.5 to 7 fF more or less than its partner, from the tracks it ran beside and the stubs that crossed it. A track order mirrored about clk did not help, because the nets of the right half still rose higher. The comparator is now drawn as two halves, the second the first turned by 180 degrees about the centre, with the pair's links on fourth metal, so each net sees exactly its partner's wiring. The clocked tail is split into two 2 um halves for this, which LVS merges. The decision bench then made no wrong decision at any of the three corners (extracted).

## Negative conductance at the floor

The cross-coupled pairs were sized for (gmn+gmp)/2 over twice the tank loss at the 1 mA floor, assuming gm/id near 18. The new negative-conductance bench of the xcp configuration (2.44 GHz, coil loss as a parallel conductance of 3.2 mS) gave 1.48 times the loss at tt on the schematic and 1.48, 1.76 and 1.29 times at tt, ss and ff on the extracted layout. An operating point at tt on the schematic showed gm/id of 12.7 for the NMOS and 7.6 for the PMOS devices at 0.5 mA a side. The core still starts at code 0 at every corner, but with less margin than budgeted, so the row is pending.

## Varactor range, small and large signal

The varactor configuration's row is the small-signal ratio of differential capacitance between VCTRL 0.2 and 1.6 V at a 1.0 V common mode, against the tank's 2.50 to 1.80 pF. Extracted it is 1.42 at tt, 1.38 at ss and 1.46 at ff (1.45 at tt on the schematic), and the row holds at tt, where the budget is set. A large-signal version of the bench (1.2 V differential peak at 2.44 GHz, the fundamental of the current over eight cycles, run once per corner outside CI) gave 1.354 at tt, 1.307 at ss and 1.398 at ff extracted, and 1.377 at tt on the schematic, under the 1.39 of the budget. The whole VCO still covers 2.38 to 2.50 GHz, which the tuning rows judge.

## Tuning high end at ss after extraction

With all four leaves extracted, the tuning bench at ss_n40C_1v62 searched code 24 and gave 2.3066 to 2.4848 GHz, against 2.373 to 2.570 GHz at code 28 on the schematic, so tuning_high missed 2.50 GHz. The extraction puts fixed capacitance on the tank nodes that the schematic did not have: about 52 fF from each side's varactor fingers to VCTRL, 44 fF between the tank nodes (41 fF of it from the mims' edges, found by extracting the varactor without them outside the project), 28 fF from each side's mim bottom plate and bank to VSS, and 24 fF between the nodes and 25 to 27 fF to VDD in the pairs. Narrower second-metal buses over the pairs and the banks took xcp from 150 to 136 fF and varactor from 222 to 215 fF of wiring, and the tuning bench then gave 2.3105 to 2.4897 GHz at code 24, still 10 MHz short. A trial with 14.4 um fixed mims instead of 15 um, in a copy of the project, gave 2.3508 to 2.5466 GHz at ss with the search at code 16 (one tuning run). The fixed mims are now 14.4 um in the schematic and the layout, 0.85 pF differential at typical. With the redrawn tail, `signoff sim signoff/vco.toml tuning` on the extracted leaves gave 2.3434 to 2.5690 GHz at ss (code 12), 2.2548 to 2.6179 GHz at tt (code 12) and 2.2362 to 2.6509 GHz at ff (code 16), so both tuning rows are met with at least 36.6 MHz to spare at every corner.

## Calibration staircase probed a schematic device

The calibration bench's staircase read the tail current as `@m.xvco.xtail.xmtail...[id]`, the schematic's instance. With the tail drawn, its extracted netlist has one device a finger under new names, so the staircase stopped with "no such vector tail" and the calibration row had no value at any corner of `signoff run -j 1 signoff/vco.toml`. The bench now finds, in the netlist that signoff hands it, every device of the tail cell with its gate on the gate net between drain and VSS (and likewise the reference), saves their currents and sums them. A finger that the extraction turned round reads with the same sign, because the model swaps its source and drain (checked once on the extracted tail: the 80 fingers summed to the 0.972 mA of the tail bench's source).

## Detector ring via beside its source strap

The first detector layout put the first-metal via column on the clear switch's ring, which takes the hold's bottom plate to VSS, between -0.8 and -0.3 um. Its metal came 0.1 um under the strap that ties the switch's source to the same ring, and KLayout (m1.2) and Magic (met1.2) flagged the notch. The via column now sits between -1.0 and -0.5 um.

## Calibration on a tail that no longer matched its schematic

The first calibration run with the detector and the threshold extracted stopped with "no device of tail has its gate on gate between drain and vss". The drawn tail still had the MIMs on EN and FAST and a regular FAST bypass, which the schematic no longer has, so its extraction failed LVS and kept Magic's own net names, and the bench found no device on the gate net. The tail has since been drawn again to match its schematic.

## Calibration past its time limit

With the threshold extracted, the calibration bench at tt did not finish within its 30 minutes: the search took 19 minutes, and the staircase was still running. Magic's extraction gives one device for each finger, 546 in the core, of which 240 are the threshold's 2400/2 source, and every time step cost about three times as much as on the schematic. The whole-VCO benches now simulate Magic's extraction with the parallel fingers of each leaf merged into one device (`tools/merge_fingers.py`, run by `make layout`), with every wiring capacitor kept, and `signoff/vco.toml` names those netlists as the leaves' extracted views. The start-up bench at tt took 10 minutes finger by finger and 1 minute merged.

The varactor stays finger by finger. Merged, its start-up amplitude at code 0 fell from 0.435 V to 0.309 V at tt, while merging the other five leaves moved it to 0.433 V (start-up bench, tt, one run each). The merged varactor has the same small-signal capacitance at 1.5 V on the gate and 0.9 V on VCTRL (1.984 pF a side in both), but under a 0.6 V sine at 2.6 GHz it moved 2.1% less charge in a test outside the project, and the tank at code 0 is close enough to its start-up limit that this shows in the amplitude. The cause inside the model was not found.

## Oxide at ff on the extracted core

On the extracted core the stress bench read 1.9928 V at ff against 1.98 V (`signoff run signoff/vco.toml` on commit 289c3a0), where the schematic had reached 1.9798 V. The worst device is a dummy finger at an end of the drawn NMOS pair, whose gate, drain and source all sit on the tail node, in the search run 8 ns after EN and in the code-31 run at VCTRL 1.6 V. The tail node rises to 1.993 V there, just above the supply, while the tank leaves its hold-down. The schematic has no device with its gate on the tail node, so the excursion was never judged before. A dummy gate on VSS would move the same voltage onto its gate to drain, so the fix is to keep the tail node under the supply at enable or to draw the pair without gate-connected dummies on that net. The row stays pending with 1.9928 V. At the crossings the same run read 2.121 V at ss with 1.98 V and passives high and 1.990 V at ff with passives high, which were not analysed.

## Via cuts off their pitch

With the multiplier bar lengthened from 30.1 to 35.5 um, the threshold failed via.2 in KLayout and Magic: two first-via cuts of one array stood 0.165 um apart. The array's first cut sat half a grid step off, and each cut was snapped on its own, so one pitch rounded down. `cuts` in the layout script now snaps the first cut and keeps the exact pitch from it, and all six leaves passed DRC again.

## Flow reports that are empty when clean

The stock flow writes its detailed-route DRC report and its antenna report as empty files when there is nothing to report, so an empty file cannot be told from one that a failed step never filled. The flow bench reads both counts from the route stage's metrics (`5_2_route.json`) instead, and fails when a key is missing. The antenna keys appear twice there, once from the check inside the repair loop and once from the final check, and a JSON reader keeps the last, which is the final one.

`report_parasitic_annotation` on the routed logic with the flow's SPEF found two unannotated drivers: the output of `clkload0`, a dummy load that the clock tree builder leaves without a net, and the LO output of a tie cell, whose net has no load. A check for zero unannotated drivers would fail on a clean design, so `flow/timing.tcl` counts only unannotated drivers whose net has a load. For a pin without a net, `get_nets -of_objects` returns the string NULL, not an empty list, and the script tests for both.

## Impulse of zero width

The first impulse trains of the impulse-sensitivity deck were PULSE sources with a pulse width of 0, which ngspice reads as the default width, the whole run. Every impulse therefore stayed on at 10 mA after its rise. The pulses now have a 2 ps flat top between 1 ps edges.

## Phase shift of the time step itself

At a 10 ps time step the tail node's mean sensitivity came out 10% above that of a 2.5 ps run, and the tank's mean moved by 7% of its rms (trial runs of the impulse-sensitivity deck, tt_027C_1v80, code 12, the six drawn leaves extracted, one run at each step). After each pulse corner ngspice restarts with small steps, and while they are small the numerical oscillation runs near its true frequency instead of the 0.2% slower one of 10 ps steps, which adds about 5e-4 rad to every impulse. The crossings themselves scatter by only 1 fs. The deck now runs at 5 ps, where the means and rms values of both nodes are within 1.3% of the 2.5 ps run, the tank's mean as a fraction of its rms.

## Impulse phases bunched by a period error

The impulses of a train are spaced by a whole number of periods plus a fraction of one, from the period that the deck is given, so an error of that period adds up over the train. In a trial run 0.17% off, with 24 periods between impulses, each impulse moved on by about 0.01 cycle instead of 0.05, and the twenty impulses covered a quarter of the cycle. The measurement now fails with the measured period when the phases of a node leave a gap wider than two steps, and the runs are repeated once at that period.

## Phase noise set by the tail filter

The first run of the model (`signoff sim signoff/vco.toml model` at tt_027C_1v80 on commit 32b3d17, the six drawn leaves extracted) estimated -104.4 dBc/Hz at 1 MHz against the specification's -112. The flicker share of the tail alone was -104.5 dBc/Hz, and every other share was under -125. The tail node's impulse sensitivity is almost all mean (1.33e11 rad/C mean against 1.36e11 rms), so a slow change of the tail current moves the frequency, by about 21 MHz/mA, which agrees with the 26 MHz/mA that the model's own frequency falls between codes 12 and 13. The noise current into the tail node at 1 MHz was 1.58e-19 A^2/Hz, of which the four filter bars made about 57% and the bias's diode and mirror, reaching the gate through the DAC and the reference, about 35%. The filter of 100 kohm against about 5.5 pF had its corner near 290 kHz, so it cut them only about 13 times at 1 MHz, where the plan had asked for a corner of 100 kHz or lower.

The first fix made the filter 800 kohm (32 bars) against four MOS capacitors of 20/9, about 11 pF of gate with the tail device, a corner near 18 kHz. On the schematic tail the noise current at 1 MHz fell to 9.4e-21 A^2/Hz, near the tail device's own flicker noise (one-off `.noise` runs of the model's tail deck at tt with the tail as schematic). The bypass still shorts the filter while the code moves, and the gate's time constant through the reference diode stays near 11 ns at code 0.

The first fix (32 bars against four MOS capacitors of 20/9, about 11 pF, corner near 18 kHz) estimated -115.3 dBc/Hz at tt and -115.1 at ss, but the calibration missed at ss in the clean-clone CI run on commit 7a0fa66: the search kept the first trial bit and set code 16 against a knee of 11, while the staircase still crossed at 11.9. At ss, -40 C and 1.62 V the tail gate sits only about 0.15 V above the threshold of the filter capacitors, whose 9 um channels then charge slowly, so with the bypass on the gate still crept up through the first bit's 180 ns (0.733 V 10 ns after the trial code, 0.783 V at 50 ns, 0.795 V at 110 ns) and DET crossed VTH only after the strobe. The filter now keeps the two capacitors of 20/4 that the search was closed with and takes its corner from the resistor alone, 64 bars, 1.6 Mohm by the sheet resistance alone; with the bars' heads the tail power-up bench reads 1.8 Mohm against 6.9 pF at tt, a corner near 13 kHz (extracted tail, commit c690585). On the schematic tail the noise current at 1 MHz is 1.12e-20 A^2/Hz against 9.4e-21 with the four long capacitors (one-off `.noise` runs of the model's tail deck at tt).

## Comparator decisions after the sampling edge at ss

After the tail filter changed, the calibration bench at ss searched code 16 against a knee of 11 (`signoff sim signoff/vco.toml calibration --corner ss_n40C_1v62` on commit e7e8b6e, whose staircase still crossed at 11.8). The logic kept the first trial bit although DET stood 90 mV above VTH at the strobe: the comparator's output fell 23 ns after the strobe's clock edge, 3 ns after the edge that ended the strobe and took cmp. A system run at ss of the earlier filter (same bench, tail as before) shows the same delay, 18.6 ns for trial code 8 and 24 ns for trial code 12, whose decision was taken late as well, so that search read the previous bit's decision at the third bit and ended on code 12 by chance. There the comparator's output had come up low from the operating point, so the first bit read right, while with the new filter it came up high. At ss, -40 C and 1.62 V the strongarm's input pair sits near its threshold with DET and VTH at 0.65 to 0.75 V, and the clock passes two RC poles and a buffer first. The logic now holds the strobe for two cycles and takes cmp on the edge that ends it, after five cycles of waiting instead of six, so a bit still takes 8 cycles and DONE still rises at cycle 43.

## FAST that never rose in one cosimulated search

In the CI run on commit d4ef24e the stress bench's search at tt_027C_1v80 ended without a value: the logic stepped through its search and raised DONE at 910 ns, but FAST stayed low from EN to the end of the run, so the tail gate stayed near its code-0 level (0.735 V) through the filter, every trial read DET far below VTH, the search ended on code 16, and the bench's measure of FAST's fall failed. The system and calibration benches of the same run at tt, and `signoff sim signoff/vco.toml stress --corner tt_027C_1v80` on the same circuit run alone afterwards (1.9053 V), raised FAST at EN as the logic's `fast = en & ~fast_off` says. The next clean-clone CI run, on commit f9a4579, failed the same way at the same place. Its deck, corner header, cell netlist and logic build match those of the run alone except for their paths (compared with diff; the two Icarus builds differ only in pointers), so the difference lies in how the run is made, a whole `signoff run` with the other benches beside it against one bench alone. FAST is the only output of the logic that follows an input without a clock edge, so the suspicion is that the cosimulation bridge misses that update when the machine is loaded, but no log of ngspice or Icarus shows it and the cause was not found. The missing value is recorded here and under the oxide row of the pending list.

## Model amplitude high from a drifting gate

The first model runs put the amplitude 6.3% above the transistors' at tt (1.236 against 1.163 V at code 12) and 14.7% above at ss, where the model also searched code 8 against the transistors' knee of 11 (trial runs with `signoff sim signoff/vco.toml model` before commit d0b7f0b, and a forced whole-VCO run at code 12). In the pairs' driven run the tail current at the same amplitude was 6% above the whole VCO's, because each amplitude step moved the tail device's drain and coupled onto its filtered gate, which the filter lets leak off only over microseconds: the gate rose 6 mV at tt and 9 mV at ss above the reference within the 40 ns run. Bypassing the filter was not enough at ss, where the bypass switch is weak. The pairs' run now holds the gate at the reference through an ideal follower, since no dc current flows in the filter and the settled gate sits there, and the error fell to 2.3, 2.5 and 2.8% at the three corners.

## Threshold at the frequency of use

With VCTRL at 0.9 V the VCO ran near 2.58 GHz, above the band, and the threshold had been set there. The benches now find the VCTRL that tunes 2.440 GHz at code 16 (0.552, 0.403 and 0.715 V at tt, ss and ff) and run the search and the staircase there. With the old multiplier of 1.22 the calibration bench searched 14, 13 and 16 against knees of 12, 14 and 16 (tt, ss, ff), so tt missed by two codes, with knee margins of -0.46, 1.03 and 1.13 code (`signoff sim signoff/vco.toml calibration` at each corner on commit e70aa48, six leaves extracted).

Moving VTH at the knee plus half a code onto DET would need it 54 mV lower at tt but 10 mV higher at ss and at ff. No term that moves monotonically with process, supply or temperature gives that, because ss and ff lie on opposite sides of tt in all three, and the knee itself is soft (the slope of amplitude against tail current falls about 4% a code there), so one multiplier must split the difference. From the same staircases, each code's replica gate-source voltage and DET minus VTH gave the margins for any multiplier. Three multipliers were run:

| multiplier bar | ratio | run | tt knee, searched, margin | ss | ff |
|---|---|---|---|---|---|
| 35.5 um | 1.22 | calibration bench at each corner, commit e70aa48 | 12, 14, -0.46 | 14, 13, 1.03 | 16, 16, 1.13 |
| 32.4 um | 1.20 | the same, commit f573071 | 12, 13, 0.13 | 14, 13, 0.36 | 16, 15, 0.55 |
| 31.8 um | 1.198 | clean-clone `.ci/run` on commit 372ebf8 | 12, 13, 0.25 | 14, 12, 0.23 | |

The shorter bar was meant to share the margin between tt and ss, and its staircases did (crossings at 13.75 and 13.23), but at ss the search returned 12, under the staircase's crossing by more than 0.23 code. At ss VTH is still about 6 mV under its settled level at the first strobe (a forced-code run of the threshold), and the comparator at ss decides without error at 2 mV in its own bench, so the search reads lower there than the staircase, whose codes each settle for 100 ns. The bar is back at 32.4 um, where runs of the calibration bench at ss and tt with the present comparator searched 13 at both (`signoff sim signoff/vco.toml calibration` in a clone of commit 372ebf8 with the 32.4 um bar). The row, one code, is met at all three corners, but the margin stays near 0.1 to 0.4 code at tt and ss against the plan's 0.5, and it is listed as pending.

## Tail steps near the top of the DAC

The staircases printed worst step errors of 0.77, 0.85 and 0.52 LSB (tt, ss, ff) against the plan's 0.5. The reference diode's current, which is the DAC's output, steps within 0.08, 0.09 and 0.10 LSB of its own mean step at every code. The tail current follows it to within 2.6% up to the knee, where its steps stay within 0.09, 0.32 and 0.16 LSB, and then falls behind: at code 31 it is 0.77, 0.62 and 0.89 of twenty times the reference, because the tail node has fallen to 0.16, 0.10 and 0.26 V and the tail device and the drain switch leave saturation. The error is the mirror's headroom above the knee, not the DAC (staircases of the calibration bench on commit e70aa48). The knee is found on the measured tail current, and DET against VTH still moves 20 to 27 mV a code there, so nothing was changed for the knee's slope. The plan's 0.5 LSB for codes 24 to 31 is not met at tt and ss.

## Negative conductance with the pairs' own current

The pair bench now feeds 0.85 mA, the floor's lowest less the replica's share, at 2.38 GHz, where the coil's parallel loss is 3.4 mS. The drawn pairs give 1.28, 1.52 and 1.11 times the loss (tt, ss, ff) against 2. Three attempts on the schematic pairs (scratch copies of the bench at the three corners):

| attempt | nmos | pmos | current | tt | ss | ff |
|---|---|---|---|---|---|---|
| drawn | 60/0.35 | 120/0.35 | 0.85 mA | 1.28 | 1.52 | 1.11 |
| 1 | 120/0.35 | 240/0.35 | 0.85 mA | 1.60 | 1.90 | 1.38 |
| 2 | 120/0.18 | 480/0.35 | 0.85 mA | 1.86 | 2.24 | 1.55 |
| 3 | 240/0.18 | 480/0.35 | 0.92 mA (replica at 40 uA) | 2.11 | 2.56 | 1.74 |

At ff, 85 C and 1.98 V the tank's common mode sits at 1.6 to 1.75 V, so the pmos pair runs with 0.25 to 0.4 V of gate drive, near weak inversion, and its gm per mA can hardly rise. The third attempt adds about 1 pF of gate to each tank node, more than the tuning range leaves once the fixed bank is at half of the smallest tank. The row stays pending. At ff with VCTRL 0.2 V the core settles at 0.131 V differential peak, with t90 of 22.9 ns (`signoff sim signoff/vco.toml startup --corner ff_085C_1v98` on commit f573071).

## Tail node at the rail while disabled

With EN low the tail's drain switch is open, and the threshold's replica returns its current into the tail node, which nothing else sinks. The node charged to the supply (1.9797 V at ff), EN's overlap charge on the switch lifted it 13 mV above 8 ns after EN, and a dummy finger of the drawn NMOS pair with its gate on that node reached 1.993 V. A hold that pulls the node low is a tail for the core, so it must be current-limited. A 4/2 `nfet_01v8` from the tail node to VSS with its gate on CLEAR, on the clamped rail, saturates at 0.21 to 0.28 mA, above the replica's 0.10 to 0.12 mA, and holds the node at 0.74, 0.39 and 1.11 V (tt, ss, ff) with the core still. A 14/2 hold of 0.78 mA let the disabled core oscillate at tt with VCTRL at 1.6 V. At ff the tail node rises to at most 1.112 V after EN, the worst oxide is 1.9798 V on the DAC's switches, and VTH at the first strobe moved by less than 0.5 mV (stress and disabled benches on commits 9d1263f and 4fe6c13, and scratch runs of a forced code).

While EN is low the two CLEAR switches on the detector's and the threshold's holds pull against their followers and take 0.46 to 0.77 mA, the largest share of the disabled supply current (disabled bench). They were left as they are.

## Cause of the FAST that never rose

The cause of the missing FAST lies in ngspice 45's `d_cosim`, not in the machine's load. The code model passes an output change on only when it differs from its own record of the outputs, and that record lives in event memory that `cm_event_alloc` grows with `realloc` and never initialises, so it starts with whatever the heap held. An output whose slot happens to hold ONE/STRONG loses its first rise. Valgrind on the cosimulation smoke deck flags the compare in the model's output code on memory allocated by that call. With ONE planted in FAST's slot (a small preload library, `make cosim-repro COSIM_RECORD=00100000`), the old design's system bench at tt gave the CI record exactly: DONE at 910 ns, FAST low throughout, the tail gate at 0.736 V and code 16. What sits in the slot depends on everything the process allocated before, including the deck's paths, so it changes with the clone and the deck. Without the planted value FAST rose in 12 of 12 runs of the logic alone and 12 of 12 beside four other ngspice runs, and in three whole system runs at tt, so the fault was not seen by load alone.

The cosimulation wrapper now drives every output high for 1 ps at time 0 and then low, which writes the record before the logic acts, and the pulse shows as 3.2 mV at the bridges. With the same planted value the system bench then gave code 12, 1.158 V and 857 ns as before. FAST is also taken from a flop, set on the first clock edge after EN or after a CAL_EN restart and cleared on entering HOLD. That alone does not avoid the fault, but it removes the logic's only path from an input to an output without a clock edge. With FAST up to 20 ns later at EN, the start-up bench's record stopped on two time points closer than its 9 printed digits, so it now prints 15.

## Comparator decision at the knee's common mode

The decision bench now runs at each corner's knee common mode (DET at the knee of the staircases at the 2.440 GHz level, 0.92, 0.70 and 1.15 V at tt, ss and ff), from the clamped rail, with the clock from the logic's pin through the top's input network and buffer and the output through the top's buffer, and with the detector's and the replica's source impedances. At ss the drawn comparator then decided 39.9 ns after the strobe's edge at the pin, against the 30 ns that leave margin inside the 40 ns strobe, and its first strobe was read wrong. About 14 ns of that is the clock's network and buffer at -40 C. The rest was the input pair (`nfet_01v8`, 4/0.5), in weak inversion at 0.68 V, discharging the drawn cell's 28 fF latch nodes through itself (21.0 ns on the schematic). The pair is now `nfet_01v8_lvt`, which at 4/0.5 gave 22.5, 13.0 and 9.6 ns (ss, tt, ff) with no wrong decision.

The lvt pair matched worse, and the offset at tt rose from 2.52 to 5.36 mV sigma (30 samples, extracted), over the 4 mV limit. Schematic sweeps gave 4.54, 3.71 and 3.10 mV at 4, 8 and 12 um a half, with the decision time almost unchanged. The pair is now 12 um a half, drawn as four 6 um fingers reading inp, inn, inn, inp, and the turned half reads inn, inp, inp, inn, so both sides share one centroid, where the earlier row read ABAB with the sides' centroids 0.79 um apart. `signoff run signoff/strongarm.toml` on commit a57f34e gave decisions of 13.0, 20.2 and 9.5 ns and no wrong decision, and `signoff sim signoff/vco.toml comparator --corner tt_027C_1v80 --samples 30` gave 3.56 mV sigma extracted (3.19 mV on the schematic). The cell grew to 80.8 x 31.1 um.

## Oxide at the cold crossing with a high supply

`make crossings` on commit 0893f07 found 2.085 V across the interface's comparator output buffer at ss with -40 C, 1.98 V and passives high, and on commit 336de34, with every leaf drawn, 2.064 V from gate to bulk of the comparator's `xm4` during the search, against 1.98 V. The comparator's reset lifts its latch nodes above its own supply, the clamped rail, and at -40 C with 1.98 V the rail's three lvt diodes hardly conduct, so the rail sits within about 10 mV of VDD and the lift adds on top. Nominal passives do not avoid it: the latch nodes exceed the limit at -40 C with 1.98 V at tt as well. The fix belongs at the cause, precharge and equalizer devices sized against the clock's coupling so the latch nodes no longer rise above the rail, and then a rail that clamps at every corner or none at all. No attempt has been made yet, and the case is listed as pending.

## Wait from power-up to EN

While EN is low the logic holds FAST low, so after power-up the tail gate charges through the filter alone, and an EN soon after power-up leaves code 0 unstarted: the start-up bench starts from the settled operating point and could not show it. The first statement of the wait, five time constants or about 45 us, was taken from the tail netlist's comment, 1.6 Mohm against about 5.5 pF, which left out the bars' heads and most of the tail device's gate. The tail power-up bench (`signoff run signoff/tail.toml` and `signoff sim crossings/tail.toml tail_power_up --at temp=-40,27,85` on commit c690585, extracted tail) reads 1.5 to 2.2 Mohm against 6.8 to 7.1 pF and a gate within 1 mV of its level 59 to 87 us after the reference starts, 72 us at tt, because the gate starts about 0.65 V from its level. The documents now ask for 100 us, the tail's configuration judges that time at every corner at -40, 27 and 85 C, and the netlist's comment gives the bench's values. No whole-VCO run from power-up has been made.

## Knee at the low channel at ff

`make channels` on commit cfc5dcd searched 15 against a knee of 18 at 2.402 GHz at ff (the same on commit 1464438 with the 31.8 um bar), while the other five edge cases were within one code (corner record, Channels). At ff the knee moves from 15 at 2.480 GHz through 16 at 2.440 GHz to 18 at 2.402 GHz, where VCTRL is 0.644 V and the varactors sit nearer their steep region, and DET against VTH crosses near 15 to 16 at all three. The threshold tracks the tail node and a replica's gate-source voltage, neither of which knows the tank's frequency, and the typical knee already sits two codes apart from the slow and fast ones at one frequency, so no change was tried. The miss is not confined to 2.402 GHz: at ff the search misses the knee by more than one code in the lower part of the band. The case is listed as pending.

## Model off the channel at ss

In the first model runs at the 2.440 GHz level the model took VCTRL from its own tuning curve: 0.562, 0.476 and 0.678 V at tt, ss and ff, against 0.552, 0.403 and 0.715 V from the transistors (clean-clone `.ci/run` on commit 372ebf8). Its impulse runs, which force the whole VCO to the model's searched code at that VCTRL, then oscillated at 2.445, 2.486 and 2.415 GHz, so at ss the phase noise was estimated 46 MHz above the channel. The varactors' capacitance against VCTRL is steep in the band, and a tank run at a 1% different capacitance moves the level by tens of millivolts. The model now holds VCTRL where the whole VCO at code 16 runs at the channel, found as the other benches find it, and prints its own level beside it.

## Phase noise in band against the stretch

With the model at its own level of VCTRL the estimate was -126.6, -117.9 and -117.5 dBc/Hz at tt, ss and ff (clean-clone `.ci/run` on commit 372ebf8), under the stretch's -118 at ss and ff. At ss and ff the tail's flicker noise, converted to frequency through the tail node's mean sensitivity, sets the figure, and its share moves by several dB with VCTRL because the varactors' slope changes across the band. At the transistors' level (design notes, Model off the channel at ss) the same model gave -126.2, -121.0 and -119.0 dBc/Hz (clean-clone `.ci/run` on commit 170a9bc), with the tail's flicker share at -141.2, -123.2 and -121.0 dBc/Hz, so the stretch is met at the three corners of the limits at 2.440 GHz. No circuit change was made for it. At the edge channels the model gave -116.6 dBc/Hz at 2.402 GHz at ff and -116.4 at 2.480 GHz at ss (`make channels` on commit cfc5dcd, corner record, Channels), under the stretch.

## DAC floor gate short of the pbias bar

In the first drawing of the DAC the bar that joins the floor's gates started at the array's ring, while the units' gate bar ends at the last gate pad, 2.7 um inside it, so LVS found the floor's gate open (`signoff extract signoff/tail_dac.toml tail_dac`). The floor's bar now starts at the array's centre, over the units' bar.

## DAC end dummy kept by LVS

The left dummy of the unit array had its drain and source on the LSB's node s0 and its gate on VDD, and netgen drops a dummy only when all its terminals share one net, so LVS reported one device more than the schematic. Its gate is now tied to s0 as well.

## Bleed sink under its ratio

The bias leaf's own row compares each output with its ratio of IREF. On the extraction, and on the schematic within 0.01%, the 1.5/2 bleed sink gives 14.6%, 23.3% and 7.4% under its 3 uA (tt, ss, ff), against 8%, while pbias, pweak and the follower sink are within 4.8% (`signoff run signoff/bias.toml` on commit cdc62ed). The narrow bleed device's threshold sits 13 to 15 mV above the 5/2 IREF diode's, near weak inversion. A 3/4 bleed gave 3.4 to 6.0% in a schematic run. It was not taken, because the detector and the threshold were set with the bleed as drawn, and by a hand estimate the larger current lowers DET by a few millivolts, about a quarter code at tt where the knee margin is 0.13 code. The bleed is listed as pending, to be resized with the threshold over the whole range.

## Rail strip beside its MIM

The rail's VLOGIC strip on third metal first ended 1.0 um from the MIM's bottom plate, against 1.2 um (capm.2b_a in KLayout) and 1.34 um (capm.11 in Magic). The riser was moved so that the strip ends 1.7 um away.

## Rail level with the latch half-way

The rail's level bench loads VLOGIC with the comparator and its buffers. Its first operating point left the comparator's latch at 0.82 V on each side at ff, and the crowbar current pulled the idle rail about 20 mV low, which would have made the upper bound look safer than it is. A `.nodeset` on the latch's outputs starts it resolved, and the idle level rose from 1.666 to 1.690 V at ff. The row bounds that idle level at 1.73 V, which with the comparator's 0.25 V reset lift keeps its latch under the oxide limit. A lower bound of 1.61 V, tried first, had no need behind it and was dropped. The bench prints the loaded level too (1.608 V at ss with every code shunt draining CLAMP_LO), and the comparator's speed from the rail is judged by its decision row and by the whole VCO's searches.

## Interface shunts and plates

The 630 um shunts of the interface's input networks cannot be one bar, so each is drawn and written in the schematic as 35 series bars of 18 um, which LVS matches bar for bar. In the first drawing the VSS rail stopped at the tank holds, short of the last code network's plate drop, and two MIM bottom plates were left on a floating net in LVS. The rail now runs past every connection to VSS. The via stacks' third metal first sat 0.5 um from the MIMs' bottom plates (capm.2b_a, capm.11), and the plates now keep 1.3 um. Where the two mirrored rows of kit cells share the VSS rail, cells at nearby but unequal x merged their rail contacts into over-long ones (ct.1_b), so every cell now sits on the 0.46 um site grid.

## Interface clock row from a wrong budget

The interface's own row was first bounded at 10 ns from CMP_CLK's pin to CLK_INT, on the reading that the comparator alone takes up to 20 ns at ss. The 20 ns of the comparator's decision row already includes the clock's network and buffer (about 13 ns at ss), so the comparator alone takes about 7 ns. Against the 10 ns bound the clock's MIMs were shrunk to 7 um, a change the whole VCO had not been verified with. They are back at 10 um like the other networks, and the row's bound is 20 ns, what the 30 ns decision row leaves beside the comparator's own 7 ns. The extracted interface gives 9.4, 14.4 and 6.7 ns (tt, ss, ff).

## Tuning range at the slow crossing

`make crossings` on commit 0893f07 found that at ss with -40 C, 1.62 V and passives low the VCO cannot reach the band. Code 16 ran at 2.542 GHz with VCTRL at 0.35 V and at 2.680 GHz at 0.75 V, so 2.440 GHz would need about 0.06 V, and the tuning, calibration and stress benches stopped there with no figure. Slow, cold devices raise the varactors' threshold, so less of each varactor's channel forms at a given VCTRL, and low passives take 12% off the MIMs. At ff with 85 C, 1.98 V and passives high the same bench gave 2.145 GHz at VCTRL 0.2 V and 2.513 GHz at 1.6 V, so the frequency at 0.2 V moves by about 16% between the two crossings, as much as one corner's whole tuning range. A larger tank moves both ends down and loses the 2.50 GHz end at ff with passives high (0.5% of margin), so a fixed shift cannot cover both. A wider range needs more of the tank in the varactors and less in the fixed MIMs, or a switched band bank, and either moves K_VCO, the knee and the threshold's setting. The same misses stood on the drawn leaves (`make crossings` on commit 336de34).

Attempt 1 took 43% more varactor (33 fingers of 25 um a device instead of 23) and MIMs of 12 um instead of 14.4 um, drawn and extracted in a working copy of commit 7dba598 that was not committed. The tuning bench then met both rows at the two extreme crossings: 2.368 to 2.721 GHz at ss with 1.62 V and passives low (band at VCTRL 0.281 V) and 2.047 to 2.554 GHz at ff with 1.98 V and passives high, K_VCO 252 and 362 MHz/V (`signoff sim crossings/vco.toml tuning`). It broke two rows of the limits' corners. At tt code 0 no longer started at VCTRL 0.2 V, because the larger varactor takes the bottom of the range down to about 2.1 GHz, where the coil's parallel loss is about 11% larger and code 0 had settled at only 0.18 V before. The calibration bench searched 13, 13 and 15 against knees of 12, 15 and 13 at tt, ss and ff, two codes off at ss and ff, because the channel's VCTRL moved (0.617, 0.414 and 0.828 V) and with it the knee. The attempt was not kept.

Attempt 2 took a smaller step, 22% more varactor (28 fingers a device) with 13.2 um MIMs, drawn and extracted in a working copy of commit c9d462a that was not committed. Code 0 then started at tt in 27.5 ns at VCTRL 0.2 V (settled peak 0.12 V), and at ff with 1.98 V and passives high the range was 2.098 to 2.539 GHz, but at ss with 1.62 V and passives low the band still needed VCTRL 0.158 V, under the control range. The attempt was not kept. The tuning range and code 0's start at the bottom of the range pull against each other through the coil's loss, and a firmer code 0 moves the knee (Start-up at ff with passives high), so a switched band bank, which the specification allows later, is the likely fix. Two attempts are recorded, and the case stays pending.

## Start-up at ff with passives high

In the same run the core did not start at code 0 at ff with 85 C, 1.98 V and passives high with VCTRL at 0.2 V. Its envelope rose to about 0.77 V while the tank's common mode settled after enable and then decayed to 0.009 mV. At the bottom of the tuning range the coil's parallel loss is largest, and at ff the pairs' negative conductance at code 0 is only 1.11 times that loss at the corner of the limits (xcp's own row, pending), so the high MIMs, which lower the frequency to where the coil's loss is larger, tip it under. The same miss stood on the drawn leaves (`make crossings` on commit 336de34), where the envelope decays to 0.022 mV with a time constant of about 47 ns. Against a differential tank of about 2.75 pF at 2.15 GHz that is a shortfall of about 0.12 mS of negative conductance, some 3% of the loss.

Attempt 1 raised the floor from 1.0 to 1.2 mA (five fingers of 12 um instead of 10 um, drawn and extracted) in a working copy of commit 7dba598 that was not committed. Code 0 then started at this crossing in 31.4 ns at VCTRL 0.2 V and 25.4 ns at 1.6 V (`signoff sim crossings/vco.toml startup`). The calibration bench at the limits' corners then gave knees of 13, 15 and 18 against searched codes of 12, 12 and 14 at tt, ss and ff, missing the row by 3 and 4 codes at ss and ff (`signoff sim signoff/vco.toml calibration`). The knee is read against code 0's onset slope, and a firmer code 0 flattens that slope, so the knee moves up while DET against VTH does not follow. The attempt was not kept.

Attempt 2 took a smaller step, a 1.1 mA floor (five fingers of 11 um), drawn and extracted in a working copy of commit c9d462a that was not committed. Code 0 still started at the crossing, in 31.2 ns at VCTRL 0.2 V with a settled peak of 0.10 V. The calibration bench gave knees of 12, 14 and 17 against searched codes of 13, 12 and 14 at tt, ss and ff, missing by 2 and 3 codes at ss and ff, with margins of 0.75, -0.27 and -1.07 code. So even a tenth more floor moves the ff knee up a code and the search down one, and the floor stays at 1 mA until the threshold is set over the whole range. A wider nmos pair was considered as a third attempt, but on the schematic code 0 already starts at this crossing (28.7 ns, settled peak 0.086 V, `signoff sim crossings/vco.toml startup --schematic` on commit c9d462a), so the miss comes from the extracted leaves' capacitance and loss, and only a drawn pair can judge it. The drawn pair's fingers are fixed at 5 um by its interleaved layout, so that attempt was not made. Two attempts are recorded, and the case stays pending.

## Tuning bench past its time-out

A clean-clone `.ci/run` on commit 587dbfe stopped the tuning bench at ss after the default 30 minutes, so its two rows gave no value there. The bench runs a band search, a whole search and then four forced runs side by side, in turn, while the other benches of the configuration share the cores. By the run folder's file times, at ss the band search took about 4 minutes and the whole search 13, and the forced runs had run about 12 minutes when the time-out stopped them; at tt in the same run the forced runs took 11 to 12.5 minutes. So at ss the bench needed more than 30 minutes in that run; how much more was not measured. The design and the bench are unchanged; the bench's entry in the configuration now allows 45 minutes, as the stress and model benches do. The clean-clone runs on commits 78376e1, 63e8930 and d73b784 finished it within their limits, at ss in about 21 minutes on d73b784.

## Threshold over supply and temperature

The calibration bench at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff (corner record, Supply and temperature) missed the knee at three cases, all hot: at tt with 1.62 V by 4 codes (knee 13, searched 17), at tt with 1.98 V by 2 and at ss with 1.62 V by 8 (knee 14, searched 22). The other nine were within one code. The corners of the limits and of the crossings' configuration pair ss with -40 C and ff with 85 C, so typical transistors were never run hot at the low supply, nor slow ones hot.

The staircases of those twelve runs, of tt at 27 C and of ff with 1.98 V, 85 C and passives high show where the knee sits. Its crest stands under VDD by an amount that follows the process (0.11 to 0.12 V at ff, 0.14 to 0.16 V at tt and 0.16 to 0.18 V at ss) and barely the supply or the temperature, and its trough stands above the tail node by an amount that follows the temperature (0.065 to 0.086 V at -40 C, 0.128 to 0.152 V at 85 C). The threshold's replica top stands 1.20 times the replica's gate-source voltage above the tail node, and that height rises 52 to 72 mV from -40 to 85 C at all three process corners, because the 8/2 lvt replica at 100 uA sits in strong inversion. At the knee the crest's height above the tail node changes from -40 to 85 C by -18 and -2 mV at ss, +12 and +46 mV at tt and +79 and +116 mV at ff (1.62 and 1.98 V). The threshold's height over the tail node therefore needs a temperature coefficient that depends on the process, near zero or slightly negative at ss and well positive at ff, and the supply term of attempt 1 below did not give it.

A threshold referred to VDD alone would track the crest at the knee within about 13 mV if its offset followed the process, but DET rises only 2 to 6 mV a code there, so by a hand estimate the comparator's 3.6 mV sigma would move the search by about a code and the detection chain's row (0.3 code sigma) would no longer hold. The tail node's term is what gives DET against VTH its 15 to 29 mV a code at the knee.

Candidates were first compared without the whole VCO: each threshold netlist was swept alone in ngspice against the tail node at each case's corner and temperature, and its change of VTH was added to the staircase's VTH code by code (a one-off script outside the project). Over the replica's width and kind, the multiplier, a divider from VDD into the followers' gates, a resistor share in the replica's source current and a source of 1200 or 1800 um, none put all fourteen cases within one code: in the best candidate the crossing's place against the knee spread over 3.6 codes, against the 3 codes of the window, and in no candidate were the case at tt with 1.62 V and 85 C, the corner of the limits at ff (85 C, 1.98 V) and the cold cases at ff all within one code. Three attempts were then run on the whole VCO, each a working copy of commit 2b50293 with the threshold's schematic and its merged extraction edited alike (not drawn; every other leaf extracted), through the calibration bench (`signoff sim crossings/vco.toml calibration` at each case named):

| attempt | change | tt, 1.62 V, 85 C: knee, searched, margin | ff, 1.98 V, 85 C (limits) | tt, 1.80 V, 27 C | other |
|---|---|---|---|---|---|
| 1 | a divider from VDD to the replica's top, 180 and 20 um bars, the followers' gates on its tap (a tenth of VDD less the top), multiplier bar 22 um | 13, 16, -0.85 (missed, 3 codes) | 16, 14, -0.45 (missed, 2 codes) | not run | |
| 2 | replica at half the density, lvt 16/2 in eight fingers, multiplier bar 60 um | 13, 14, 0.35 | 16, 14, -0.81 (missed, 2 codes) | 12, 13, 0.91 | |
| 3 | replica a regular nfet_01v8 of 28/2 in fourteen fingers, multiplier bar 52 um | 13, 14, 0.60 | 17, 15, -1.05 (missed, 2 codes) | 12, 13, 0.04 | ff, 1.62 V, -40 C: 10, 14, -2.74 (missed, 4 codes) |

The prediction was within 0.15 code of the whole VCO's crossing in every run of the table, though in attempt 3 the knee itself moved by one code at both ff cases. The supply term of attempt 1 moved the crossing at tt with 1.62 V and 85 C by 1.8 codes but took the corner of the limits at ff two codes under its knee, because at the knee the replica's top sits only 0.14 to 0.26 V under VDD, so a share of VDD less the top is nearly the same at both supplies and mostly lowers the slope. Attempt 2 lowers the replica's temperature coefficient and brings every other of the fourteen cases within one code by the prediction, but leaves the corner of the limits at ff, whose knee needs the threshold to rise when hot, two codes under its knee. Attempt 3 turns the coefficient negative, and the cold cases at ff and tt then lie two to four codes above the knee by the prediction; the run at ff with 1.62 V and -40 C searched four codes above it.

None was kept. The threshold is as before, and the three misses are listed as pending with their figures. The knee itself is soft: at ff with 85 C and 1.98 V the central slope is 0.53, 0.51 and 0.50 of the low-current slope at codes 14, 15 and 16, so a 2% change of slope moves the knee by two codes. A threshold that holds over the whole range needs a term that follows the temperature differently at each process corner, such as one taken from the tank's trough against the tail node, whose height at the knee follows the temperature alone; that changes the detector and was not tried.

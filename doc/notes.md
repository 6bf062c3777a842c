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

With the FAST buffer on the clamped rail, the start-up bench at ss read a tail-gate change of 5.1 mV 150 ns after EN, against 3 mV. The bypass device's source sits near 0.72 V at ss, so with its gate at the clamped rail it barely conducted, and the tail gate settled from the enable kick through the 100 kohm filter. The bypass is now an lvt device of the same size, and the change was -0.01 mV (start-up bench, ss_n40C_1v62, schematic). Because the bypass now also settles the tail during the search at ss, the calibration bench at ss moved from knee 14 and searched code 28 to knee 13 and searched code 21. The codes at tt and ff did not change.

## Threshold tracking over corners

The first threshold set VTH from a DC replica of the tank's common mode (a pfet and an nfet diode at 100 uA) and the supply. In the calibration staircases of the three corners the follower drops of detector and replica agreed within 4 mV, but the replica's common mode sat 93 mV above the tank's at the ff knee and 45 mV below it at ss, and its own mirror had only 60 mV across it at ss. The search came out 5 codes high at ff and 16 at ss. The threshold now divides between VDD and the tank's common mode, sensed through 23 kohm from each tank node, and the tail device went from 400/1 to 800/1 for headroom. The calibration row is met at tt and ff (0 codes) and missed at ss, by 14 codes on that netlist and by 8 codes since the lvt FAST bypass (see FAST bypass at ss), where the knee comes at a lower crest relative to the common mode (0.199 of the way from VDD instead of 0.149), because the low common mode at -40 C and 1.62 V leaves the pair and the tail without headroom. A tail of 1600/1 brought ss only to 11 codes and doubled the gate capacitance that the FAST switch must settle, so it was not kept.

## Mismatch of detector and threshold

With 2/0.5 lvt followers the spread of VTH against DET was 7.1 mV sigma over 30 samples at tt, against a budget of 1.5 mV (half of the smallest code step near the knee). Followers of 4/1 brought it to 3.9 mV at 19 fF of tank loading at the crest, and dropping the replica's diode stack for the sensed common mode to 3.2 mV. The comparator adds 3.3 mV sigma. The row stays pending.

## Start without the kick

A system run at tt with the fixture's kick set to zero (outside CI, on the netlist before the threshold change) started and searched exactly as with the kick on the same netlist: amplitude 1.209 V and code 14 in both. It was not repeated on the present netlist. So the enable transient alone already breaks the tank's symmetry in ngspice, and the kick is not what starts the oscillation in these benches. Which asymmetry does it was not traced. It stays in every whole-VCO deck so that the start does not rest on numerical asymmetry.

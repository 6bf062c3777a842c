# Corners and crossings

The corners of the limits are tt (27 C, 1.80 V), ss (-40 C, 1.62 V, passives high) and ff (85 C, 1.98 V, passives low). The crossings are four more corners that `make crossings` adds in `crossings/vco.toml`: ss at 1.98 V with passives high, ff at 1.62 V with passives low, ss at 1.62 V with passives low and ff at 1.98 V with passives high. A fifth corner there, tt at 85 C and 1.62 V with nominal passives, is run through the calibration bench alone (Supply and temperature). They are run outside CI.

## Knee margin

The margin is the distance in codes from the fractional crossing of DET against VTH in the calibration staircase to the nearer edge of the window that keeps the searched code within one code of the knee, so 0.5 is the target and 1.5 the most. The slope is DET minus VTH from the knee code to the next.

The first six rows are the earlier design's, searched at VCTRL 0.9 V above the band. The nine rows at 2.440 GHz are the present threshold's, the last six of them with every leaf drawn and extracted, and the last four rows the crossings of an older staircase study (the present design's crossings are under Crossings).

| corner | knee | crossing | searched | margin | slope | run |
|---|---|---|---|---|---|---|
| tt | 13 | 12.95 | 13 | 0.95 | 28.7 mV | calibration bench, multiplier 1.23, xcp, varactor, tail and comparator extracted (attempt 9 of the design notes) |
| ss | 11 | 11.95 | 12 | 1.05 | 29.4 mV | same run |
| ff | 14 | 15.36 | 15 | 0.64 | 28.0 mV | same run |
| tt | 13 | 12.75 | 12 | 0.75 | 28.8 mV | CI run of `.ci/run` on commit e79e95a, multiplier 1.22, six leaves extracted |
| ss | 11 | 11.78 | 12 | 1.22 | 29.5 mV | same run |
| ff | 14 | 15.10 | 15 | 0.90 | 28.2 mV | `signoff run signoff/vco.toml` on commit 289c3a0, multiplier 1.22, six leaves extracted |
| tt, 2.440 GHz (VCTRL 0.552 V) | 12 | 13.87 | 13 | 0.13 | 27.4 mV | clean-clone `.ci/run` on commit 170a9bc, multiplier 1.20 (32.4 um bar), six leaves extracted, VCTRL where code 16 runs at 2.440 GHz |
| ss, 2.440 GHz (0.403 V) | 14 | 13.36 | 13 | 0.36 | 20.5 mV | same run |
| ff, 2.440 GHz (0.715 V) | 16 | 15.55 | 15 | 0.55 | 26.4 mV | same run |
| tt, 2.440 GHz (0.543 V) | 12 | 13.88 | 13 | 0.12 | 28.8 mV | clean-clone `.ci/run` on commit 4fcdfe4, every leaf extracted, wires from the floorplan |
| ss, 2.440 GHz (0.394 V) | 14 | 13.36 | 13 | 0.36 | 21.0 mV | same run |
| ff, 2.440 GHz (0.707 V) | 16 | 15.54 | 15 | 0.54 | 28.2 mV | same run |
| tt, 2.440 GHz (0.543 V) | 12 | 13.87 | 13 | 0.13 | 28.7 mV | clean-clone `.ci/run` on commit 4958547, as above with the staircase and searches at a 20 ps step |
| ss, 2.440 GHz (0.394 V) | 14 | 13.35 | 13 | 0.35 | 20.8 mV | same run |
| ff, 2.440 GHz (0.707 V) | 16 | 15.52 | 15 | 0.52 | 28.1 mV | same run |
| ss, 1.98 V, passives high | 11 | 11.49 | | 1.49 | 30.7 mV | staircase study, attempt 6, schematic |
| ff, 1.62 V, passives low | 18 | 15.63 | | -1.37 | 15.2 mV | same study |
| ss, 1.62 V, passives low | 10 | 10.61 | | 1.39 | 29.3 mV | same study |
| ff, 1.98 V, passives high | 14 | 16.73 | | -0.73 | 26.4 mV | same study |

In the run on commit 289c3a0 the calibration bench at tt and ss ran past its 30-minute limit, because the crossings and the whole sign-off ran together on the 8 cores at a load near 26, so tt and ss of the final multiplier come from the CI run on commit e79e95a, whose circuit is the same. The four crossings of the final multiplier were not measured for the same reason, and the crossings above are those of the staircase study on the earlier threshold, schematic. The two crossings at ff that miss stand in the pending list.

## Channels

`make channels` runs the calibration and model benches at the three corners with VCTRL held where code 16 tunes the edge channels, 2.402 and 2.480 GHz, as the loop would hold it. The run below is `make channels` on commit cfc5dcd (32.4 um multiplier bar, the model at the transistors' level of VCTRL), with the six drawn leaves extracted and the rest schematic, three runs at a time, and every run finished within its limit. The 2.440 GHz level is in the sign-off run (Results in the README).

| channel, corner | VCTRL | knee | searched | crossing | margin | slope | model's knee, searched | phase noise at 1 MHz, model |
|---|---|---|---|---|---|---|---|---|
| 2.402 GHz, tt | 0.474 V | 13 | 14 | 14.26 | 0.74 | 27.4 mV | 14, 13 | -122.1 dBc/Hz |
| 2.402 GHz, ss | 0.314 V | 14 | 13 | 13.84 | 0.84 | 20.3 mV | 13, 13 | -126.1 dBc/Hz |
| 2.402 GHz, ff | 0.644 V | 18 | 15 | 15.94 | -1.06 (missed, 3 codes) | 26.4 mV | 16, 14 | -116.6 dBc/Hz |
| 2.480 GHz, tt | 0.640 V | 12 | 13 | 13.42 | 0.58 | 27.8 mV | 14, 12 | -123.8 dBc/Hz |
| 2.480 GHz, ss | 0.510 V | 13 | 12 | 12.70 | 0.70 | 23.8 mV | 11, 11 | -116.4 dBc/Hz |
| 2.480 GHz, ff | 0.792 V | 15 | 15 | 15.12 | 1.12 | 28.4 mV | 17, 14 | -122.8 dBc/Hz |

The margin is as defined under Knee margin, and the slope is DET minus VTH from the knee to the next code. The search is within one code of the knee at five of the six, and misses at 2.402 GHz at ff, where the knee moves up to code 18 (16 at 2.440 GHz and 15 at 2.480 GHz) while the crossing stays near 15.9. At ff the knee moves three codes over the band, about twice as far as at tt and ss, and the threshold, which has no term for frequency, does not follow it. At ff the search misses the knee by more than one code in the lower part of the band, not only at 2.402 GHz. The phase noise meets the specification's -112 dBc/Hz at every channel and corner, and the stretch's -118 dBc/Hz at four of the six (missed at 2.402 GHz at ff and 2.480 GHz at ss). An earlier run on commit 1464438, with the 31.8 um bar and the model at its own level of VCTRL, gave the same knees and searched codes but for 15 against 14 at 2.480 GHz at ff.

## Crossings

One nominal run of each block's shortest bench at the four crossings, `make crossings` on commit 336de34, two benches at a time on the 8 cores (load 2 to 11, with single-corner design runs beside it), with every leaf drawn and extracted and the wires of the floorplan. No bench ran past its limit, and the whole run took 72 minutes. Every searching bench first finds the VCTRL where code 16 runs at 2.440 GHz at that crossing. The detection chain was run a second time at each crossing's own knee, with the tank and tail-node levels of the knee code and the next from that crossing's calibration staircase (`signoff sim crossings/vco.toml chain --samples 0 --at crest0=... --at tail1=...` on the same commit).

| bench, figure | limit | ss, 1.98 V, high | ff, 1.62 V, low | ss, 1.62 V, low | ff, 1.98 V, high |
|---|---|---|---|---|---|
| start-up, t90 at VCTRL 0.2 and 1.6 V | at most 200 ns | 25.6, 22.3 ns | 27.0, 21.4 ns | 25.3, 21.6 ns | not started at 0.2 V (missed), 25.7 ns |
| start-up, settled peak at code 0, VCTRL 0.2 and 1.6 V | | 0.246, 0.462 V | 0.089, 0.393 V | 0.313, 0.481 V | 0.022 mV, 0.358 V |
| VCTRL at 2.440 GHz, code 16 | 0.2 to 1.6 V | 0.667 V | 0.437 V | 0.044 V by extrapolation (missed) | 0.983 V |
| tuning, f_low and f_high at the searched code | at most 2.38, at least 2.50 GHz | 2.220, 2.584 GHz | 2.316, 2.646 GHz | not measured (missed) | 2.148, 2.517 GHz |
| tuning, searched code | | 12 | 16 | | 15 |
| calibration, knee and searched code | within 1 code | 13, 12 | 15, 16 | not measured | 15, 15 |
| calibration, crossing and margin | | 12.15, 0.15 code | 16.79, 0.21 code | | 15.72, 1.28 code |
| calibration, DET against VTH at the knee | | 26.0 mV, 27.5 mV a code | -37.1 mV, 21.8 mV a code | | -21.1 mV, 29.3 mV a code |
| stress, largest oxide voltage | at most 1.98 V | 2.064 V (missed) | 1.646 V | not measured | 1.9797 V |
| comparator, nominal offset and hysteresis | | 1.88, 0.65 mV | 2.47, -1.58 mV | 3.24, 2.11 mV | 1.11, 0.08 mV |
| detection chain, decision point from the knee, typical stimulus | | 1.78 codes | 0.01 code | -0.63 code | 2.58 codes |
| detection chain, decision point from the knee, own knee | | -0.72 code | 2.05 codes | not measured | 1.23 codes |
| disabled, swing after the kick | at most 10 mV | under 1e-9 mV | under 1e-9 mV | under 1e-9 mV | under 1e-9 mV |
| disabled, supply current | | 1.32 mA | 0.93 mA | 0.79 mA | 1.28 mA |

The misses are those of the run before the four leaves were drawn (`make crossings` on commit 0893f07, with the tail DAC, bias, rail and interface schematic), and the figures moved little: the settled peaks and start-up times by under 2 ns, the tuning ends by under 6 MHz, the knees by at most one code (16 to 15 at ff with 1.98 V and passives high), and the oxide at ss with 1.98 V and passives high from 2.085 to 2.064 V.

At ss with 1.62 V and passives low the VCO cannot reach the band at all: code 16 runs at 2.542 GHz with VCTRL at 0.35 V and at 2.680 GHz at 0.75 V (the two runs of the band search), so the 2.440 GHz level would lie near 0.04 V, under the control range, and the tuning, calibration and stress benches stop there with no figure. Against ff at 1.98 V with passives high, the frequency at VCTRL 0.2 V differs by about 16%, as much as the tuning range of one corner (design notes, Tuning range at the slow crossing).

At ff with 1.98 V and passives high the core does not start at code 0 with VCTRL at 0.2 V: the envelope rises while the tank's common mode settles after enable and then decays to 0.022 mV, the margin of the pairs' negative conductance that the pending pair row states. At 1.6 V it starts in 25.7 ns (design notes, Start-up at ff with passives high).

The oxide miss at ss with 1.98 V and passives high is now inside the comparator (`xvco.xcmp.xm4`, gate to bulk, 2.064 V during the search, with `xm25` and `xm22` at 2.063 V gate to drain): the comparator's reset lifts its latch nodes above its own clamped rail, and at -40 C with 1.98 V the rail's lvt diodes barely clamp. The comparator's latch nodes exceed the oxide limit at -40 C with 1.98 V, at ss with passives high and at tt as well. At ff with 1.98 V and passives high the largest voltage is the supply itself across a DAC switch's gate and bulk at code 31. The calibration at the three crossings that reach the band is within one code, with margins under the plan's 0.5 code at two of them.

The design attempts made on these misses, with their runs, are in the design notes (Start-up at ff with passives high, Tuning range at the slow crossing).

## Supply and temperature

The calibration bench at every crossing of 1.62 and 1.98 V with -40 and 85 C, for each process corner of the limits with its own passives (tt nominal, ss high, ff low), `make supply-temperature`, run on the circuit of commit 2b50293 as `signoff sim crossings/vco.toml calibration --corner tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 --at vdd=1.62,1.98 --at temp=-40,85 --samples 0`, every leaf extracted with the floorplan's wires, VCTRL where code 16 runs at 2.440 GHz at each case. The calibration row is one code; the margin is as under Knee margin.

| process, supply, temperature | VCTRL | knee | searched | error | crossing | margin | DET against VTH at the knee |
|---|---|---|---|---|---|---|---|
| tt, 1.62 V, -40 C | 0.334 V | 12 | 12 | 0 | 12.85 | 1.15 | -22.1 mV |
| tt, 1.98 V, -40 C | 0.611 V | 11 | 11 | 0 | 12.07 | 0.93 | -29.8 mV |
| tt, 1.62 V, 85 C | 0.479 V | 13 | 17 | 4 (missed) | 17.61 | -2.61 | -80.7 mV |
| tt, 1.98 V, 85 C | 0.749 V | 13 | 15 | 2 (missed) | 15.09 | -0.09 | -59.6 mV |
| ss, 1.62 V, -40 C | 0.394 V | 14 | 13 | 1 | 13.35 | 0.35 | 14.9 mV |
| ss, 1.98 V, -40 C | 0.667 V | 13 | 12 | 1 | 12.15 | 0.15 | 25.9 mV |
| ss, 1.62 V, 85 C | 0.541 V | 14 | 22 | 8 (missed) | 22.49 | -6.49 | -72.1 mV |
| ss, 1.98 V, 85 C | 0.814 V | 13 | 14 | 1 | 14.81 | 0.19 | -52.3 mV |
| ff, 1.62 V, -40 C | 0.294 V | 11 | 12 | 1 | 12.73 | 0.27 | -45.3 mV |
| ff, 1.98 V, -40 C | 0.568 V | 11 | 12 | 1 | 12.09 | 0.91 | -29.9 mV |
| ff, 1.62 V, 85 C | 0.437 V | 15 | 16 | 1 | 16.76 | 0.24 | -36.6 mV |
| ff, 1.98 V, 85 C | 0.707 V | 16 | 15 | 1 | 15.52 | 0.52 | 12.6 mV |

Three of the twelve miss, all at 85 C: tt at both supplies and ss at 1.62 V. The case at tt with 1.62 V and 85 C is also a corner of the crossings' configuration, `tt_085C_1v62`, which `make crossings` runs through the calibration bench; `signoff sim crossings/vco.toml calibration --corner tt_085C_1v62` on the same circuit gave the same figures (VCTRL 0.479 V, knee 13, searched 17, crossing 17.61, the row missed by 4 codes). The runs at ss with -40 C and 1.62 V and at ff with 85 C and 1.98 V are the corners of the limits and repeat the sign-off's figures. In a run of the same circuit at tt and three of the crossings (`signoff sim crossings/vco.toml calibration --corner tt_027C_1v80,ss_n40C_1v98_high,ff_085C_1v62_low,ff_085C_1v98_high`), the crossings at ss with 1.98 V and passives high and at ff with 1.62 V and passives low repeated the rows above, tt at 27 C and 1.80 V gave knee 12, searched 13 and margin 0.13, and ff with 1.98 V and passives high gave knee 15, searched 15 and margin 1.29.

At the knee the crest sits under VDD by an amount that follows the process (0.11 to 0.12 V at ff, 0.14 to 0.16 V at tt and 0.16 to 0.18 V at ss) and barely the supply or the temperature, while the trough sits above the tail node by an amount that follows the temperature (0.065 to 0.086 V at -40 C, 0.117 V at 27 C and 0.128 to 0.152 V at 85 C) and barely the process or the supply. The threshold's replica top stands 1.20 times the replica's gate-source voltage above the tail node, and at the knee that height rises 52 to 72 mV from -40 to 85 C at all three process corners, while the crest's height above the tail node at the knee changes by -18 and -2 mV at ss, +12 and +46 mV at tt and +79 and +116 mV at ff (at 1.62 and 1.98 V). So the threshold stands too high when hot at tt and ss, and a smaller temperature coefficient would leave it too low when hot at ff. The design attempts are in the design notes (Threshold over supply and temperature).

## Chip bias

System and calibration benches at tt with IREF 10% low and high, `signoff sim signoff/vco.toml system calibration --schematic --corner tt_027C_1v80 --at iref_bias=9u,11u` on commit 5c29964 (multiplier 1.20, schematic).

| IREF | knee | searched, calibration bench | crossing | margin | searched, system bench | peak after the search | supply current |
|---|---|---|---|---|---|---|---|
| 9 uA | 13 | 13 | 13.92 | 1.08 | 13 | 1.082 V | 2.99 mA |
| 11 uA | 13 | 12 | 12.37 | 0.37 | 12 | 1.176 V | 3.41 mA |

The knee code did not move in these staircases, while the crossing moved 1.5 codes over the 20% of IREF, because the replica's source current, and with it the replica's gate-source voltage, comes from IREF. Both searched codes are within one code of the knee.

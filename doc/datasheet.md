# 2.4 GHz calibrated LC VCO: datasheet

The IP is a complementary cross-coupled LC VCO for the frequency synthesizer of a low-power Bluetooth transceiver, on SKY130. At enable a 5-bit search sets the tail current at the knee between the current-limited and voltage-limited regimes, where phase noise per unit of current is best, with VCTRL where the synthesizer's loop holds the VCO in the band. The 2 nH coil (Q of 10) lies outside the drawn core. The synthesizer must hold VCTRL at its loop's level from the start of a search (EN, or a rise of CAL_EN while EN is high) until DONE, driven as the operating conditions state.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| bias current into IREF | | 10 | | uA |
| VCTRL, tuning | 0.2 | | 1.6 | V |
| VCTRL during the search, at 2.440 GHz (code 16) | 0.39 (ss) | 0.54 (tt) | 0.71 (ff) | V |
| search clock CLK | | 50 | | MHz |
| source resistance on VCTRL during the search | | | 1 | kohm |
| time from VDD and IREF to the rise of EN | 100 | | | us |

During a search VCTRL must be driven through 1 kohm or less from a stiff source, such as the synthesizer's VCTRL reference. Held on the loop filter alone, VCTRL drifts as the amplitude rises, and the search then missed the knee by more than one code at tt.

EN must rise only after VDD and IREF have been applied for at least 100 us, because while EN is low the logic holds FAST low and the tail gate charges only through its filter (1.5 to 2.2 Mohm against about 7 pF). From an empty gate it comes within 1 mV of its level in at most 81 us at the corners of the limits and 87 us at the crossings, from -40 to 85 C (tail power-up bench, extracted tail, commit c690585). An EN soon after power-up leaves the core unstarted.

## Performance

The transistor figures are from the whole sign-off run of `.ci/run` on a clean clone of commit 4958547, with every leaf simulated from its extracted layout (parallel fingers merged, the varactor finger by finger) and the wires between the leaves as the floorplan's estimated loads. Every bench that searches held VCTRL where code 16 runs at 2.440 GHz. The phase noise is the model's estimate from the same run, and says so. The specification's limits are in the last column but one.

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | limit | source |
|---|---|---|---|---|---|
| VCTRL at 2.440 GHz, code 16 | 0.543 V | 0.394 V | 0.707 V | | transistors, every searching bench |
| searched code | 13 | 13 | 15 | | transistors, system and calibration |
| knee code of a code staircase | 12 | 14 | 16 | searched within 1 | transistors, calibration |
| knee margin, DET against VTH | 0.13 code | 0.35 code | 0.52 code | | transistors, calibration |
| DET against VTH at the knee | 28.7 mV a code | 20.8 mV a code | 28.1 mV a code | | transistors, calibration |
| model's knee code, searched code | 14, 13 | 12, 12 | 16, 14 | | model |
| enable to code set and held | 857 ns | 857 ns | 857 ns | 1000 ns | transistors, system |
| differential peak after the search | 1.131 V | 1.145 V | 1.136 V | 0.6 V or more | transistors, system |
| supply current after the search | 3.29 mA | 2.97 mA | 3.94 mA | 8 mA at tt | transistors, system |
| frequency at VCTRL 0.2, 0.4, 0.7 and 1.6 V, searched code | 2.262, 2.358, 2.512, 2.618 GHz | 2.348, 2.450, 2.548, 2.568 GHz | 2.238, 2.286, 2.432, 2.659 GHz | 2.38 or less at 0.2 V, 2.50 or more at 1.6 V | transistors, tuning |
| mean K_VCO over VCTRL 0.2 to 1.6 V | 254 MHz/V | 157 MHz/V | 300 MHz/V | | transistors, tuning |
| start-up at code 0, EN to 90%, VCTRL 0.2 and 1.6 V | 26.7, 21.9 ns | 35.1, 30.7 ns | 23.1, 18.1 ns | 200 ns | transistors, startup |
| settled differential peak at code 0, VCTRL 0.2 and 1.6 V | 0.182, 0.456 V | 0.259, 0.405 V | 0.135, 0.433 V | | transistors, startup |
| phase noise at 1 MHz after the search | -126.0 dBc/Hz | -121.4 dBc/Hz | -118.6 dBc/Hz | -112 (-118 stretch) | model, estimate |
| model's amplitude against the transistors' | 1.2% | 0.9% | 2.9% | 5% | model and transistors |
| comparator offset, sigma of 30 samples | 3.61 mV | | | 4 mV | transistors, comparator |
| detection-chain decision point, sigma of 30 samples | 0.198 code | | | 0.3 code | transistors, chain |
| largest oxide voltage, code 31 and a search | 1.848 V | 1.809 V | 1.980 V (1.97971) | 1.98 V | transistors, stress |

The model's knee is the calibration bench's rule applied to the model's own amplitudes, and it lies two codes above the transistors' at tt and two under at ss. The model's amplitude is compared at the model's own searched code. At code 0 with VCTRL 0.2 V the core settles at only 0.135 V at ff, because the pairs' negative conductance there is 1.1 times the coil's loss against the planned 2 (pending). The knee margin is under the plan's 0.5 code at tt and ss (pending, design notes). The comparator's offset and the chain's sigma are simulated with the comparator, detector, threshold, bias and rail extracted and the benches' own kit buffers from the kit's SPICE netlists.

The corners of the limits are not the whole range. At the crossings (corner record, Crossings, `make crossings` on commit 336de34 with every leaf drawn) the band lies under the tuning range at ss with 1.62 V and passives low, code 0 does not start at VCTRL 0.2 V at ff with 1.98 V and passives high, and a comparator device sees 2.064 V at ss with 1.98 V and passives high. The comparator's latch nodes exceed the oxide limit at -40 C with 1.98 V, at ss with passives high and at tt as well. Calibration misses the knee at typical transistors with 1.62 V and 85 C, where the search sets code 17 against a knee of 13 (calibration bench on the circuit of commit 2b50293, every leaf extracted). Run at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff (`make supply-temperature`, corner record, Supply and temperature), it also misses when hot at ss with 1.62 V, by 8 codes, and at tt with 1.98 V, by 2, and is within one code at the other nine. All of these are pending.

## Disabled

With EN low the tail switch is open, a 4/2 hold on CLEAR keeps the tail node under the rail, and the core stays still after a 1 mV kick. Same run, VCTRL 1.6 V:

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 |
|---|---|---|---|
| differential swing | under 1e-9 mV | under 1e-9 mV | under 1e-9 mV |
| supply current | 1.10 mA | 0.79 mA | 1.36 mA |
| of it, bias, DAC and reference | 0.10 mA | 0.10 mA | 0.10 mA |
| of it, clamped rail | 0.08 mA | 0.01 mA | 0.24 mA |
| of it, tail-node hold | 0.23 mA | 0.20 mA | 0.21 mA |
| of it, the two hold-clearing switches against their followers | 0.65 mA | 0.46 mA | 0.77 mA |
| tail node | 0.74 V | 0.40 V | 1.11 V |

The supply current includes the 10 uA chip bias of the bench. The hold-clearing switches of the detector and the threshold take the largest share, because they pull against their followers while EN is low.

## Start-up

The slowest start at the corners of the limits is at ss with VCTRL 0.2 V. The envelope overshoots while the tank's common mode falls from the supply after enable, then settles without ringing.

![Start-up envelope at code 0 at the slowest corner and VCTRL end](startup.png)

## Phase noise

The estimate follows the impulse-sensitivity expression of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators". The impulse sensitivity of the tank and of the tail node comes from charge impulses injected into the whole VCO forced to the searched code at the channel's VCTRL, 16 phases a node in one run, and the noise densities from `.noise` of the blocks at their operating points. Each impulse is small enough that doubling it nearly doubles the phase shift: the ratio was 1.983 and 2.080 (tank and tail) at tt, 2.013 and 1.973 at ss, and 2.002 and 2.030 at ff. VCTRL is driven from a noiseless source, so the loop's own noise on VCTRL adds through K_VCO. The shares at 1 MHz in the same run were:

| source | node | tt white | tt flicker | ss white | ss flicker | ff white | ff flicker |
|---|---|---|---|---|---|---|---|
| cross-coupled pairs | tank | -128.2 | -156.6 | -128.7 | -169.4 | -126.7 | -153.7 |
| coil's series resistance | tank | -132.2 | | -132.5 | | -131.1 | |
| varactors | tank | -155.8 | | -155.8 | | -154.6 | |
| tail device with filter, reference, DAC and bias | tail | -138.8 | -136.7 | -132.7 | -123.7 | -129.1 | -120.5 |
| threshold's sense network | tail | -155.8 | -146.2 | -149.0 | -132.0 | -146.1 | -131.2 |

All in dBc/Hz. At ss and ff the tail's flicker noise, converted to frequency through the tail node's mean sensitivity, sets the figure. At tt the pairs' and the coil's white noise set it.

![Phase noise against offset at the three corners, model estimate](model_phase_noise.png)

![Impulse sensitivity of the tank and of the tail node at tt](model_isf.png)

## Tuning

The transistors' curve comes from the whole VCO at the searched code, each VCTRL point from its own operating point. The band sits on the steep part of each curve, between VCTRL 0.31 and 0.79 V over the corners of the limits and the edge channels (corner record, Channels). The model's curve, from the tank's capacitance at its searched code, gives 2.268 to 2.631 GHz at tt, 2.321 to 2.588 GHz at ss and 2.258 to 2.675 GHz at ff in the same run. Its own level of VCTRL for 2.440 GHz differs from the transistors' (0.553, 0.466 and 0.670 V against 0.543, 0.394 and 0.707 V), so the model takes its VCTRL from the transistors, as the loop does.

![Frequency against VCTRL at the searched code, transistors](tuning.png)

![Frequency against VCTRL at the searched code, model](model_tuning.png)

## Calibration

The search keeps the tail current at the knee of amplitude against current, with VCTRL held at the channel. The knee code is the first code whose central slope of amplitude against the tail current is at most half the least-squares slope over codes 0 to 4. The plot shows the calibration bench's staircases of the same run, with each corner's knee and searched code. The knee and searched codes at 2.402 and 2.480 GHz are in the corner record (Channels). At ff the search misses the knee by more than one code in the lower part of the band, not only at 2.402 GHz (pending).

![Amplitude and DET minus VTH against code at the three corners](staircase.png)

## Comparator offset

The offset of the untrimmed comparator over its 30 fixed-seed mismatch samples at tt, at the typical knee's common mode, from the same run.

![Comparator offset over 30 mismatch samples](comparator_offset.png)

## Search logic

`rtl/cal_sar.sv` goes through the stock OpenROAD flow for sky130hd at 50 MHz, with FAST from a flop and the CAL_EN restart, into 162 cells (30 of them taps) at 57% utilization (`signoff sim signoff/vco.toml flow` on commit de4d2eb). In the run named above its worst setup and hold slack with a 5% derate were 11.397 and 1.299 ns at the kit's slow Liberty and 15.278 and 0.230 ns at the fast one, with no routing or antenna violation.

## Layout

Every leaf of the IP is drawn and passes DRC (KLayout's deck and Magic's full rules) and LVS: xcp (409 um2), varactor (2873 um2), tail (9706 um2), tail DAC (2849 um2), bias (4207 um2), comparator (2515 um2), peak detector (1517 um2), threshold (15579 um2), rail (3290 um2) and interface (15016 um2), 57961 um2 of leaves in all. The areas are from the leaves' own `signoff run`s named in the README's layout section. The floorplan places them beside the coil's two pads in an outline of 585 x 215 um. The wiring between the leaves is estimated from the floorplan's distances, and the coil is an external part.

![The ten drawn leaves](core_layout.png)

![Floorplan beside the coil's pads](floorplan.png)

# 2.4 GHz calibrated LC VCO: datasheet

The IP is a complementary cross-coupled LC VCO for the frequency synthesizer of a low-power Bluetooth transceiver, on SKY130. At enable a 5-bit search sets the tail current at the knee between the current-limited and voltage-limited regimes, where phase noise per unit of current is best, with VCTRL where the synthesizer's loop holds the VCO in the band. The 2 nH coil (Q of 10) lies outside the drawn core. The synthesizer must hold VCTRL at its loop's level, with the loop open, from the start of a search (EN, or a rise of CAL_EN while EN is high) until DONE.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| bias current into IREF | | 10 | | uA |
| VCTRL, tuning | 0.2 | | 1.6 | V |
| VCTRL during the search, at 2.440 GHz (code 16) | 0.40 (ss) | 0.55 (tt) | 0.72 (ff) | V |
| search clock CLK | | 50 | | MHz |

## Performance

The transistor figures are from the whole sign-off run of `.ci/run` on a clean clone of commit 170a9bc, with xcp, tail, comparator, peak detector and threshold simulated from their extracted layout with parallel fingers merged, the varactor from its extraction finger by finger, and the tail DAC, bias, rail and coil as schematic. Every bench that searches held VCTRL where code 16 runs at 2.440 GHz. The phase noise is the model's estimate from the same run, and says so. The specification's limits are in the last column but one.

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | limit | source |
|---|---|---|---|---|---|
| VCTRL at 2.440 GHz, code 16 | 0.552 V | 0.403 V | 0.715 V | | transistors, every searching bench |
| searched code | 13 | 13 | 15 | | transistors, system and calibration |
| knee code of a code staircase | 12 | 14 | 16 | searched within 1 | transistors, calibration |
| knee margin, DET against VTH | 0.13 code | 0.36 code | 0.55 code | | transistors, calibration |
| DET against VTH at the knee | 27.4 mV a code | 20.5 mV a code | 26.4 mV a code | | transistors, calibration |
| model's knee code, searched code | 14, 13 | 12, 12 | 16, 14 | | model |
| enable to code set and held | 857 ns | 857 ns | 857 ns | 1000 ns | transistors, system |
| differential peak after the search | 1.129 V | 1.149 V | 1.136 V | 0.6 V or more | transistors, system |
| supply current after the search | 3.28 mA | 2.99 mA | 3.94 mA | 8 mA at tt | transistors, system |
| frequency at VCTRL 0.2 V and 1.6 V, searched code | 2.259, 2.613 GHz | 2.345, 2.563 GHz | 2.235, 2.654 GHz | 2.38 or less, 2.50 or more | transistors, tuning |
| mean K_VCO over VCTRL 0.2 to 1.6 V | 253 MHz/V | 156 MHz/V | 299 MHz/V | | transistors, tuning |
| start-up at code 0, EN to 90%, VCTRL 0.2 and 1.6 V | 25.3, 20.6 ns | 33.2, 28.8 ns | 22.0, 17.0 ns | 200 ns | transistors, startup |
| settled differential peak at code 0, VCTRL 0.2 and 1.6 V | 0.179, 0.452 V | 0.258, 0.401 V | 0.131, 0.430 V | | transistors, startup |
| phase noise at 1 MHz after the search | -126.2 dBc/Hz | -121.0 dBc/Hz | -119.0 dBc/Hz | -112 (-118 stretch) | model, estimate |
| model's amplitude against the transistors' | 1.3% | 1.0% | 2.9% | 5% | model and transistors |
| comparator offset, sigma of 30 samples | 3.56 mV | | | 4 mV | transistors, comparator |
| detection-chain decision point, sigma of 30 samples | 0.210 code | | | 0.3 code | transistors, chain |
| largest oxide voltage, code 31 and a search | 1.867 V | 1.832 V | 1.980 V (1.97978) | 1.98 V | transistors, stress |

The model's knee is the calibration bench's rule applied to the model's own amplitudes, and it lies two codes above the transistors' at tt and two under at ss. The model's amplitude is compared at the model's own searched code. At code 0 with VCTRL 0.2 V the core settles at only 0.13 V at ff, because the pairs' negative conductance there is 1.1 times the coil's loss against the planned 2 (pending). The knee margin is under the plan's 0.5 code at tt and ss (pending, design notes).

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

## Phase noise

The estimate follows the impulse-sensitivity expression of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators". The impulse sensitivity of the tank and of the tail node comes from charge impulses injected into the whole VCO forced to the searched code at the channel's VCTRL, 16 phases a node in one run, and the noise densities from `.noise` of the blocks at their operating points. The forced VCO ran at 2.440, 2.453 and 2.436 GHz (tt, ss, ff). Each impulse is small enough that doubling it nearly doubles the phase shift: the ratio was 1.960 and 2.219 (tank and tail) at tt, 1.994 and 1.987 at ss, and 1.986 and 2.029 at ff. VCTRL is driven from a noiseless source, so the loop's own noise on VCTRL adds through K_VCO. The shares at 1 MHz in the same run were:

| source | node | tt white | tt flicker | ss white | ss flicker | ff white | ff flicker |
|---|---|---|---|---|---|---|---|
| cross-coupled pairs | tank | -128.0 | -162.7 | -128.7 | -162.8 | -126.7 | -153.1 |
| coil's series resistance | tank | -132.0 | | -132.4 | | -131.1 | |
| varactors | tank | -155.6 | | -155.7 | | -154.6 | |
| tail device with filter, reference, DAC and bias | tail | -139.9 | -141.2 | -132.2 | -123.2 | -129.5 | -121.0 |
| threshold's sense network | tail | -156.9 | -150.7 | -148.6 | -131.5 | -146.5 | -131.7 |

All in dBc/Hz. At ss and ff the tail's flicker noise, converted to frequency through the tail node's mean sensitivity, sets the figure. At tt the tank's sensitivity to the tail node is small at this VCTRL, and the pairs' and the coil's white noise set it.

![Phase noise against offset at the three corners, model estimate](model_phase_noise.png)

![Impulse sensitivity of the tank and of the tail node at tt](model_isf.png)

## Tuning

The transistor figures above come from the whole VCO at each VCTRL end. The model's curve below, from the tank's capacitance at the searched code, gives 2.264 to 2.626 GHz at tt, 2.317 to 2.583 GHz at ss and 2.255 to 2.669 GHz at ff in the same run. In the band its level of VCTRL for 2.440 GHz differs from the transistors' (0.562, 0.476 and 0.678 V against 0.552, 0.403 and 0.715 V), so the model takes its VCTRL from the transistors, as the loop does.

![Frequency against VCTRL at the searched code, model](model_tuning.png)

## Calibration

The search keeps the tail current at the knee of amplitude against current, with VCTRL held at the channel. The plot below was made by `tools/plots.py` from the calibration staircases of an older schematic run on commit 4f31cc4, at VCTRL 0.9 V and before the threshold was moved onto the tail node, and was not made again, so it shows the older design. The knee and searched codes of the present design are in the table above, and those at 2.402 and 2.480 GHz in the corner record (Channels).

![Amplitude and DET minus VTH against code at the three corners](staircase.png)

## Search logic

`rtl/cal_sar.sv` goes through the stock OpenROAD flow for sky130hd at 50 MHz, with FAST from a flop and the CAL_EN restart, into 162 cells (30 of them taps) at 57% utilization (`signoff sim signoff/vco.toml flow` on commit de4d2eb). In the run named above its worst setup and hold slack with a 5% derate were 11.397 and 1.299 ns at the kit's slow Liberty and 15.278 and 0.230 ns at the fast one, with no routing or antenna violation.

## Layout

Every leaf of the IP is drawn and passes DRC (KLayout's deck and Magic's full rules) and LVS: xcp (409 um2), varactor (2873 um2), tail (9706 um2), tail DAC (2849 um2), bias (4207 um2), comparator (2515 um2), peak detector (1517 um2), threshold (15579 um2), rail (3290 um2) and interface (15016 um2), 57961 um2 of leaves in all. The areas are from the leaves' own `signoff run`s named in the README's layout section. The floorplan places them beside the coil's two pads in an outline of 585 x 215 um. The wiring between the leaves is estimated from the floorplan's distances, and the coil is an external part.

![The ten drawn leaves](core_layout.png)

![Floorplan beside the coil's pads](floorplan.png)

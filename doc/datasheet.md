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

The transistor figures are from the whole sign-off run in the CI run on commit d4ef24e (`.ci/run` on a clean clone), with xcp, tail, comparator, peak detector and threshold simulated from their extracted layout with parallel fingers merged, the varactor from its extraction finger by finger, and the tail DAC, bias, rail and coil as schematic. The phase noise is the model's estimate from the same run, and says so. The specification's limits are in the last column.

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | limit | source |
|---|---|---|---|---|---|
| searched code at VCTRL 0.9 V | 12 | 11 | 15 | | transistors, system |
| knee code of a code staircase | 13 | 11 | 14 | searched within 1 | transistors, calibration |
| enable to code set and held | 857 ns | 857 ns | 857 ns | 1000 ns | transistors, system |
| differential peak after the search | 1.158 V | 1.153 V | 1.188 V | 0.6 V or more | transistors, system |
| supply current after the search | 3.11 mA | 2.72 mA | 3.93 mA | 8 mA at tt | transistors, system |
| frequency at VCTRL 0.2 V and 1.6 V, searched code | 2.255, 2.617 GHz | 2.341, 2.573 GHz | 2.235, 2.654 GHz | 2.38 or less, 2.50 or more | transistors, tuning |
| mean K_VCO over VCTRL 0.2 to 1.6 V | 259 MHz/V | 166 MHz/V | 299 MHz/V | | transistors, tuning |
| start-up at code 0, EN to 90% | 25.7 ns | 41.8 ns | 25.3 ns | 200 ns | transistors, startup |
| phase noise at 1 MHz after the search | -115.1 dBc/Hz | -115.1 dBc/Hz | -124.1 dBc/Hz | -112 (-118 stretch) | model, estimate |
| model's amplitude against the transistors' | 2.3% | 2.5% | 2.8% | 5% | model and transistors |
| comparator offset, sigma of 30 samples | 3.73 mV | | | 4 mV | transistors, comparator |
| detection-chain decision point, sigma of 30 samples | 0.248 code | | | 0.3 code | transistors, chain |
| largest oxide voltage, code 31 and a search | not measured (1.905 V in the bench run alone) | 1.831 V | 1.993 V | 1.98 V | transistors, stress |

The oxide figure is missed at ff and is pending. In that run the stress bench's search at tt ended without FAST rising and gave no value; the 1.905 V in its cell is from `signoff sim signoff/vco.toml stress --corner tt_027C_1v80` on the same circuit, run alone (design notes). The model's amplitude is compared at the model's own searched code, which is the transistors' searched code at tt and ss and one code below it at ff (14 against 15). The stretch figure of -118 dBc/Hz is met at ff only.

## Phase noise

The estimate follows the impulse-sensitivity expression of Hajimiri and Lee, "A general theory of phase noise in electrical oscillators". The impulse sensitivity of the tank and of the tail node comes from charge impulses injected into the whole VCO forced to the searched code, 16 phases a node in one run, and the noise densities from `.noise` of the blocks at their operating points. Each impulse is small enough that doubling it doubles the phase shift: the ratio was 2.006 and 1.988 (tank and tail) at tt, 2.002 and 1.990 at ss, and 1.997 and 1.893 at ff. VCTRL is driven from a noiseless source, so the loop's own noise on VCTRL adds through K_VCO. The shares at 1 MHz in the same run were:

| source | node | tt white | tt flicker | ss white | ss flicker |
|---|---|---|---|---|---|
| cross-coupled pairs | tank | -126.4 | -162.5 | -128.2 | -169.7 |
| coil's series resistance | tank | -131.1 | | -132.5 | |
| varactors | tank | -153.6 | | -154.5 | |
| tail device with filter, reference, DAC and bias | tail | -125.5 | -116.5 | -125.8 | -116.4 |
| threshold's sense network | tail | -142.4 | -126.1 | -142.1 | -124.6 |

All in dBc/Hz. The tail node's sensitivity is nearly all mean, so the tail current's noise near 1 MHz sets the phase noise, and the tail's gate filter (1.6 Mohm against about 5.5 pF, corner near 18 kHz) is sized for it.

![Phase noise against offset at the three corners, model estimate](model_phase_noise.png)

![Impulse sensitivity of the tank and of the tail node at tt](model_isf.png)

## Tuning

The transistor figures above come from the whole VCO at each VCTRL end. The model's curve below, from the tank's capacitance at the searched code, gives 2.261 to 2.630 GHz at tt, 2.317 to 2.586 GHz at ss and 2.255 to 2.669 GHz at ff in the same run.

![Frequency against VCTRL at the searched code, model](model_tuning.png)

## Calibration

The search keeps the tail current at the knee of amplitude against current. The plot below was made by `tools/plots.py` from the calibration staircases of an older schematic run on commit 4f31cc4, before the threshold was moved onto the tail node, and was not made again. The knee and searched codes of the present design are in the table above.

![Amplitude and DET minus VTH against code at the three corners](staircase.png)

## Search logic

`rtl/cal_sar.sv` goes through the stock OpenROAD flow for sky130hd at 50 MHz into a block of 60 x 60 um with a 48.76 x 48.96 um core, 149 cells (30 of them taps) at 54% utilization. In the same run its worst setup and hold slack with a 5% derate were 10.106 and 1.338 ns at the kit's slow Liberty and 11.66 and 0.235 ns at the fast one, with no routing or antenna violation.

## Layout

The drawn core holds xcp (409 um2), varactor (2873 um2), tail (9706 um2), comparator (2515 um2), peak detector (1517 um2) and threshold (15579 um2), and passes DRC and LVS. The areas are from the leaves' own `signoff run`s named in the README's layout section. The coil, the tail DAC, the bias and the interface cells are not drawn.

![The six drawn leaves](core_layout.png)

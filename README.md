# 2.4 GHz calibrated LC VCO in SKY130

A complementary cross-coupled LC VCO for the frequency synthesizer of a low-power Bluetooth transceiver, on the SKY130 process. A start-up search sets its tail current at the knee between the current-limited and the voltage-limited regimes, where phase noise per unit of current is best. The search runs in SystemVerilog logic at 50 MHz and sets a 5-bit tail-current code within 1 us of enable. The circuit is hand-written SPICE on the kit's devices, and every block is simulated as transistors with the logic acting through `d_cosim`.

## Block diagram

```
                     VDD
                      |
                 xcp: PMOS pair (lvt)
      OUTP -----------+-----------+----------- OUTN
        |     coil 2 nH, 3.07 ohm (model, off the core)     |
        |     varactor: nfet_01v8 on the tank + 0.85 pF MIM -- VCTRL
        |          xcp: NMOS pair (lvt)                      |
        |                     | TAIL (MIM)                   |
        |   tail: EN switch in the drain, 1:20 mirror,       |
        |         100 kohm filter, FAST bypass               |
        |                     | REF                          |
        |   tail_dac: 50 uA floor + 5 binary units <-- bias <-- IREF 10 uA
        |
   peak_det: lvt followers, 2 pF hold -- DET --> strongarm <-- VTH -- threshold: VDD and tank CM
                                                    | CMP
   CLK, RST_N, EN, CAL_EN --> cal_sar.sv --> CODE[4:0], FAST, CMP_CLK, DONE

   VDD -- 1.2 kohm -- VLOGIC (three lvt diodes to VSS): strongarm, clock, EN and FAST buffers
```

Each leaf is one subcircuit in `spice/` (`xcp`, `tail`, `tail_dac`, `bias`, `varactor`, `peak_det`, `threshold`, `strongarm`, `coil`). The analog top `spice/vco.spice` wires them with the kit's interface cells, the input networks and the clamped rail, and `spice/wires.spice` holds the estimated wire loads. The search logic is `rtl/cal_sar.sv`.

## Results

All figures are from the schematic (no layout is drawn yet). The rows that the system, start-up, tuning, calibration and stress benches measure are from one `signoff sim signoff/vco.toml BENCH --corner CORNER` of each bench at each corner on the design of commit da5ce3c. The comparator, tracking and logic rows are from the older `signoff run` on commit 4f31cc4, because their benches do not include the analog top or the tail, which are all that changed. No whole `signoff run` was made on the present design. The model and the flow are not built, so their rows are not measured.

| row | limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | status |
|---|---|---|---|---|---|
| function_typical, function (`amp_v`) | at least 0.6 V | 1.206 V | 1.314 V | 1.142 V | met |
| calibration_time (`cal_time_ns`) | at most 1000 ns | 857 ns | 857 ns | 857 ns | met |
| supply_current (`idd_ma`) | at most 8 mA | 3.39 mA | (3.58 mA) | (3.72 mA) | met at tt, the only corner it bounds |
| startup (`t90_ns`) | at most 200 ns | 23.3 ns | 30.9 ns | 22.8 ns | met |
| tuning_low (`f_low_ghz`) | at most 2.38 GHz | 2.289 GHz | 2.372 GHz | 2.260 GHz | met |
| tuning_high (`f_high_ghz`) | at least 2.50 GHz | 2.647 GHz | 2.577 GHz | 2.704 GHz | met |
| calibration (`code_error`) | at most 1 code | 0 | 8 | 0 | missed at ss, pending |
| comparator_offset (`offset_mv`, sigma of 30) | at most 4 mV | 3.27 mV | | | met at tt, the corner of the mismatch run (older run) |
| oxide_stress (`vox_max_v`) | at most 1.98 V | 1.920 V | 1.806 V | 1.980 V (1.97981) | met |
| tracking_offset, the project's own (`vth_minus_det_mv`, sigma of 30) | at most 1.5 mV | 3.21 mV | | | missed, pending (older run) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met (Icarus, no corner, older run) |
| phase_noise, phase_noise_stretch, model_agreement | -112 dBc/Hz, -118 dBc/Hz, 5% | | | | not built (model) |
| flow rows (slack, route violations) | | | | | not built (flow) |

The calibration bench also prints the knee code, the searched code and DET minus VTH at the knee code: knee 14, searched 14 and -1.45 mV at tt; knee 13, searched 21 and -32.3 mV at ss; knee 14, searched 14 and -0.86 mV at ff. The stress bench judges both code-31 runs and a whole search, and its worst device was a DAC switch gate at ground against its bulk at VDD at ff, a StrongARM latch device 760 ns into the search at tt, and a StrongARM buffer device in the search at ss. The planted faults were caught in the older run and were not run again.

Rows that are not met are listed, with their best figure and the reason, in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make typical` | runs the whole VCO at tt_027C_1v80 with the search acting, and prints its figures |
| `make layout` | draws the core leaves into `build/gds/` with Magic's device generators and gdstk |
| `make check` | builds the cosimulated logic, the gm/ID tables and the layout, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `$PYTHON_EXE tools/layout_png.py` | redraws `doc/core_layout.png` from the built GDS with KLayout |

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45, Icarus Verilog 13, Yosys, Magic 8.3, and Python 3.11 with NumPy, gdstk and pytest (`requirements.txt`), with the SKY130 kit under `$PDK_ROOT`. The layout picture needs KLayout's Python module, which `$PYTHON_EXE` has. Only a run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs what is missing and calls `make check`.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain, logic included. The comparator and the EN, FAST and clock buffers run from an inner rail clamped near 1.69 V |
| OUTP, OUTN | analog | tank nodes | the divider's input cell is the load |
| VCTRL | analog in | 0.2 to 1.6 V | varactor source and drain. The synthesizer must hold VCTRL at 0.9 V, with its loop open, from the rise of EN until DONE |
| IREF | analog in | 10 uA sunk | the IP is off without it |
| EN | digital in | | closes the tail switch and starts a search on every rise |
| CAL_EN | digital in | | low holds code 0 |
| CLK | digital in | 50 MHz | search clock |
| RST_N | digital in | | asynchronous reset of the logic |
| DONE | digital out | | the code is set and held |

The searched code depends on VCTRL during the search, because the tank's parallel resistance follows the square of frequency. At tt the search returned code 28 with VCTRL held at 0.2 V and code 12 with 1.6 V, against 14 at 0.9 V (system bench at tt_027C_1v80, one run each, outside CI).

## Operation

Every digital input passes two RC poles of about 3 ns with a shunt, so its edges start with no slope and its high level stays 3% under the pin. With IREF applied and EN low, the bias, the DAC and the filtered tail gate are settled, the tail's drain switch is open, and the tank is pulled a little under VDD. The detector's hold node is cleared while EN is low. EN closes the switch and raises FAST through the interface buffers, whatever CAL_EN is, so the filter resistor is bypassed while the code moves. The logic synchronizes EN in two flip-flops and searches from the most significant bit. For each bit it sets the trial code, waits, strobes the comparator for one cycle, and keeps the bit if DET is below VTH. The first bit takes 9 cycles and the other four take 8, so DONE rises at cycle 43 (860 ns). FAST falls 3 cycles after the final code, and the comparator clock stops. With CAL_EN low, code 0 is held and FAST falls 8 cycles after EN. EN low at any time opens the tail switch and clears the logic, and the next rise searches again.

VTH comes from a resistive divider between VDD and the tank's common mode, sensed through 23 kohm from each tank node, shifted down by a follower that copies the detector's. The divider ratio was set from the typical staircase, so that VTH sits half a code step above DET at the knee code and the search, which rounds down, lands on the knee. Because VTH falls as the common mode falls with rising current, DET minus VTH moves about 5 mV a code near the knee.

## Datasheet

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | bench |
|---|---|---|---|---|
| searched code at VCTRL 0.9 V | 14 | 21 | 14 | system |
| differential peak after the search | 1.206 V | 1.314 V | 1.142 V | system |
| supply current after the search | 3.39 mA | 3.58 mA | 3.72 mA | system |
| tuning range at the searched code, VCTRL 0.2 to 1.6 V | 2.289 to 2.647 GHz | 2.372 to 2.577 GHz | 2.260 to 2.704 GHz | tuning |
| mean K_VCO over VCTRL 0.2 to 1.6 V | 256 MHz/V | 146 MHz/V | 317 MHz/V | tuning |
| start-up to 90% at code 0, from EN | 23.3 ns | 30.9 ns | 22.8 ns | startup |
| differential peak at code 0 | 0.429 V | 0.407 V | 0.315 V | startup |
| tail gate change 150 ns after EN | -0.37 mV | -0.01 mV | -0.07 mV | startup |
| largest oxide voltage, code 31 and search | 1.920 V | 1.806 V | 1.980 V | stress |
| comparator offset, sigma of 30 samples | 3.27 mV | | | comparator |

All are schematic figures from the runs named under Results. The comparator offset is from the older run, and its bench runs the StrongARM from VDD, not from the clamped rail. Phase noise is not given, because the model that estimates it is not built. The plot below was made by `tools/plots.py` from the calibration staircases of the older run on commit 4f31cc4 and was not made again.

![Amplitude and DET minus VTH against code at the three corners](doc/staircase.png)

## Layout

`layout/core.py` draws xcp, varactor, tail, strongarm, peak_det and threshold, each as its own top cell in `build/gds/{cell}.gds`, with every port of its subcircuit labelled on metal. Transistors, resistors and MIM capacitors come from Magic's own sky130 generators, which the script runs in batch into `build/magic/`, and the script places and wires them with gdstk. Every device has its own guard ring, on VSS for NMOS and on VDD for PMOS, with first-metal vias on its left and right sides, and the rings of a group are strapped on first metal. Each leaf is one function in `core.py` listed in its `LEAVES` table. The comparator, the detector and the threshold are built from `guarded_row`, which places groups of guarded devices in one row under a `Channel` of third-metal tracks, one a net.

The detector's and the threshold's followers must match, so the two cells are drawn to meet at x = 0. The detector's row ends there with `xmfp` and `xmfn`, and the threshold's row starts there with `xmf1` to `xmf4`. All six come from one generator call (lvt, 4/1, one finger), in the same orientation (drain strip on the left, source strip on the right, gate pad up), 0.7 um apart between rings, and their source, drain and gate tracks lie at the same heights in both channels. Placed at one origin, the two cells abut and the six followers form one row at one pitch, which is how the layout picture shows them. The threshold's multiplier is two bars of res_high_po along x, with `xrmul` (30.1 um) centred over `xrref` (161 um), so a gradient along them moves both alike. Their lengths are the constants `MULTIPLIER_LENGTH` and `REFERENCE_LENGTH` just above the threshold's function, so a retune changes one line there and the two resistors of the schematic. The bars are drawn 0.7 um wide as in the schematic, because Magic extracts that width as the generic res_high_po, while 0.69 um would be extracted as the res_high_po_0p69 model, whose head and sheet resistance set a different ratio. For peak_det and threshold, `signoff run` gives SIGNOFF PASS (DRC in both decks, LVS and the row at the three corners, extracted), and their figures are from those runs on the layout of commit cd4beb9. The rows' figures on the schematic agree within 0.1 mV.

| leaf | arrangement | size | area | wiring | own row, extracted |
|---|---|---|---|---|---|
| xcp | PMOS and NMOS pairs each in one diffusion of 26 fingers, drain strips in mirrored ABBA order, a dummy finger at each end on the source net | 19.7 x 20.8 um | 409 um2 | 136 fF | negative conductance 1.48, 1.76 and 1.29 times the coil's loss (tt, ss, ff) against 2, pending |
| varactor | one bank of 46 fingers a side, mirrored about the centre, a 14.4 um MIM beyond each bank with its bottom plate crossed over on third metal | 94.1 x 30.5 um | 2873 um2 | 211 fF | small-signal capacitance ratio 1.44 at tt against 1.39, met |
| tail | mirror in two rows of 42 fingers with the reference's four at the centre, enable switch beside it with the lvt bypass above, tail MIM to the right, filter capacitors and the resistor's four bars to the left | 130.0 x 34.7 um | 4506 um2 | 423 fF | floor current 0.972, 0.964 and 0.977 mA against 0.92 to 1.08 mA, met |
| strongarm | one half of the latch in a row under its tracks, the other half the same turned by 180 degrees, input pair as two ABBA halves | 77.7 x 29.1 um | 2261 um2 | 191 fF | no wrong decision at +-2 mV at any corner, met |
| peak_det | clear and bleed switches, then the two followers, in one row under seven tracks that ends at the shared edge, 2 pF hold below the row | 33.6 x 45.2 um | 1517 um2 | 106 fF | crest minus DET 749, 778 and 726 mV (tt, ss, ff) against 700 to 800 mV, met |
| threshold | four followers from the shared edge, then the clear switch and the replica, in one row under six tracks, holds to the right of the row, multiplier bars above it, and the 2400/2 source in three rows of 80 fingers of 10 um at the top | 186.2 x 83.7 um | 15579 um2 | 2059 fF | VTH with the tail node at 0.4 V, 0.919, 0.842 and 0.970 V (tt, ss, ff) against 0.82 to 1.02 V, met |

Each leaf has its own configuration `signoff/{cell}.toml` of kind analog, with the three corners of the limits and one row. DRC (KLayout's deck and Magic's full rules) and LVS pass on all four, and `signoff run` gives SIGNOFF PASS for varactor, tail and strongarm and SIGNOFF OPEN for xcp, whose row is pending. The planted layout fault `tail_drain_via` (one drain strip of the mirror left without its via) is caught by LVS. The varactor and tail rows are from `signoff run signoff/varactor.toml` and `signoff run signoff/tail.toml` on commit 9d29845. The xcp and strongarm rows are from the runs on the layout of commit 8ad26e2, and those two leaves have not changed since.

![The six drawn leaves: xcp, varactor, tail, strongarm, and peak_det abutting threshold](doc/core_layout.png)

In `signoff/vco.toml` the four leaves have their layout keys, so every bench of the whole VCO simulates their extracted netlists (capacitance only), and their estimated loads are gone from `spice/wires.spice`. The figures below are from `signoff sim signoff/vco.toml tuning --corner CORNER` at each corner, `signoff sim signoff/vco.toml startup -j 2` and `signoff sim signoff/vco.toml comparator`, the last also with `--corner ss_n40C_1v62,ff_085C_1v98`, all on commit 9d29845. The four drawn leaves are extracted and the other leaves are schematic. The schematic column repeats the figures of the Results section (commit da5ce3c), which had 15 um fixed MIMs.

| quantity | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | schematic, tt, ss, ff |
|---|---|---|---|---|
| searched code at VCTRL 0.9 V | 12 | 12 | 16 | 14, 21, 14 |
| tuning range, VCTRL 0.2 to 1.6 V | 2.255 to 2.618 GHz | 2.343 to 2.569 GHz | 2.236 to 2.651 GHz | 2.289 to 2.647, 2.372 to 2.577, 2.260 to 2.704 GHz |
| mean K_VCO | 259 MHz/V | 161 MHz/V | 296 MHz/V | 256, 146, 317 MHz/V |
| start-up to 90% at code 0 | 25.8 ns | 42.1 ns | 25.4 ns | 23.3, 30.9, 22.8 ns |
| differential peak at code 0 | 0.431 V | 0.405 V | 0.279 V | 0.429, 0.407, 0.315 V |
| tail gate change 150 ns after EN | 0.09 mV | 0.22 mV | -0.02 mV | -0.37, -0.01, -0.07 mV |
| comparator offset, sigma of 30 samples | 3.79 mV | 3.48 mV | 4.19 mV | 3.27 mV at tt (older bench from VDD) |
| comparator offset, mean of the same samples | -0.31 mV | -0.44 mV | -0.25 mV | |

Both tuning rows are met at every corner with the extracted leaves. The closest ends are at ss, 36.6 MHz under the 2.38 GHz of tuning_low and 69.0 MHz over the 2.50 GHz of tuning_high. The start-up row is met at every corner. The comparator row is judged at tt, where its 3.79 mV is under the 4 mV limit. At ff the same 30 samples give 4.19 mV, which no row judges. The comparator bench now runs the StrongARM from the clamped rail.

One `signoff run -j 1 signoff/vco.toml` on the layout of commit 8ad26e2 (with 15 um fixed MIMs, MIMs on EN and FAST and a regular FAST bypass in the tail, and the calibration bench before it was mended) gave, with the extracted leaves: amplitude after the search 1.163 V at tt (code 12), 1.359 V at ss (code 24) and 1.148 V at ff (code 14), supply current 3.00 mA at tt, start-up 30.9, 54.7 and 30.9 ns, tuning 2.206 to 2.609 GHz at ff, comparator offset 3.09 mV sigma over 30 samples at tt, oxide stress 1.9818 V at ff, tracking offset 3.21 mV sigma, and both planted faults caught. Its tuning run at tt was ended by a signal from outside the run, and its calibration rows had no value because of the bench's device probe (see the design notes), so neither was measured there. The mended calibration bench, run alone at tt on that layout, gave knee 14 and searched code 12 (2 codes against the limit of 1, DET minus VTH 8.0 mV at the knee), so the threshold set from the schematic's staircase no longer lands on the knee. No whole `signoff run` and no other bench of the whole VCO has been run on the present layout.

The detector and the threshold now have their layout keys as well, and their hold estimates (`cdet`, `cvth`) are gone from `spice/wires.spice`. One `signoff sim signoff/vco.toml calibration --corner tt_027C_1v80` on commit c93ac86, with all six leaves extracted and the tail as drawn in commit d0b37ca (the drawing that matches the present tail schematic), gave the figures below. No other bench or corner was run on this core.

| quantity | tt_027C_1v80, six leaves extracted |
|---|---|
| knee code | 13 |
| searched code | 12 |
| code error | 1 (limit 1) |
| DET minus VTH at the knee code | 13.8 mV |
| slope of DET minus VTH | 30.1 mV a code |
| crossing of DET and VTH | code 12.55, 0.55 code from the nearer edge of the window that keeps the search within one code of the knee |
| differential peak and supply current after the search | 1.137 V, 3.09 mA |

## CPU time of the benches

The system, start-up, tuning, calibration and stress rows are from the runs on commit da5ce3c, each bench run alone at tt_027C_1v80 through `signoff sim`, one ngspice thread a run, beside other work on the 8 cores. The comparator, tracking and logic rows are from the older run, when the eight benches were started together beside two other ngspice runs, so their wall times overlap and are longer than alone.

| bench | runs at tt | wall time | CPU time |
|---|---|---|---|
| system | 1 whole-VCO run of 1.42 us with the logic | 168 s | 148 s |
| startup | 1 whole-VCO run of 0.6 us with the logic | 72 s | 59 s |
| tuning | 1 search, then 2 runs of 0.4 us | 180 s | 214 s |
| calibration | 1 search and a staircase of 3.3 us | 285 s | 411 s |
| stress | 2 listing runs, 2 runs of 0.4 us at code 31 and 1 search of 1.42 us, two at a time | 134 s | 200 s |
| comparator | 30 mismatch samples | 212 s | 582 s |
| tracking | 30 mismatch samples | 200 s | 501 s |
| logic | Icarus, both testbenches | 2.2 s | 1.3 s |

With the six leaves extracted, the calibration bench at tt took 50 minutes of wall time and 69 minutes of CPU time (commit c93ac86, beside about twenty ngspice runs of other work in its last half hour), because the threshold's 2400/2 source is extracted as 240 devices. The bench is allowed 90 minutes.

The whole `signoff run` of the older design (three corners, the mismatch samples and both faults) took 513 s of wall time and 3593 s of CPU time. It was not repeated on the present design.

## Files

| folder | contents |
|---|---|
| `spice/` | leaf subcircuits, the analog top and the wire loads |
| `rtl/` | search logic and its `d_cosim` wrapper |
| `benches/` | ngspice decks and the command benches that run them |
| `vcolib/` | measurement code (waveform reader, amplitude and frequency, start-up, staircase, knee, oxide stress from the ngspice listing) |
| `tests/` | tests of the measurement code, the logic's testbenches, test cases and planted faults |
| `layout/` | `core.py`, the gdstk script that places and wires the drawn leaves (`make layout`) |
| `tools/` | gm/ID table generator (`make gmid`), the plot generator and the layout picture generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

# 2.4 GHz calibrated LC VCO in SKY130

A complementary cross-coupled LC VCO for the frequency synthesizer of a low-power Bluetooth transceiver, on the SKY130 process. A start-up search sets its tail current at the knee between the current-limited and the voltage-limited regimes, where phase noise per unit of current is best. The search runs in SystemVerilog logic at 50 MHz and sets a 5-bit tail-current code within 1 us of enable, or of a rise of CAL_EN, with VCTRL held where the synthesizer's loop keeps the VCO in the band. The circuit is hand-written SPICE on the kit's devices, and every block is simulated as transistors with the logic acting through `d_cosim`.

## Block diagram

```
                     VDD
                      |
                 xcp: PMOS pair (lvt)
      OUTP -----------+-----------+----------- OUTN
        |     coil 2 nH, 3.07 ohm (external, across the pads) |
        |     varactor: nfet_01v8 on the tank + 0.85 pF MIM -- VCTRL
        |          xcp: NMOS pair (lvt)                      |
        |                     | TAIL (MIM)                   |
        |   tail: EN switch in the drain, 1:20 mirror,       |
        |         1.8 Mohm filter, FAST bypass               |
        |                     | REF                          |
        |   tail_dac: 50 uA floor + 5 binary units <-- bias <-- IREF 10 uA
        |
   peak_det: lvt followers, 2 pF hold -- DET --> strongarm <-- VTH -- threshold: TAIL + 1.2 Vgs of
                                    (lvt input pair)    |          a replica of the NMOS pair, lvt
                                                        CMP        follower, 2 pF hold, CLEAR hold on TAIL
   CLK, RST_N, EN, CAL_EN --> cal_sar.sv --> CODE[4:0], FAST, CMP_CLK, DONE

   VDD -- 1.2 kohm -- VLOGIC (three lvt diodes to VSS): strongarm, clock, EN and FAST buffers
   interface: input networks, kit buffers and inverters, tank holds between the logic and the leaves
```

Each leaf is one subcircuit in `spice/` (`xcp`, `tail`, `tail_dac`, `bias`, `varactor`, `peak_det`, `threshold`, `strongarm`, `rail`, `interface`), and every one is drawn. The analog top `spice/vco.spice` wires them, and `spice/wires.spice` holds the wire loads between them, estimated from the floorplan. The coil is an external part, so it is no leaf of the IP: the benches place it across OUTP and OUTN in their fixture (`benches/fixture.spice`). The search logic is `rtl/cal_sar.sv`.

## Results

The figures are from the whole `signoff run signoff/vco.toml` in a run of `.ci/run` on a clean clone of commit 4958547, with an empty HOME, alone on the 8 cores. Every leaf was simulated from its extracted layout, with parallel fingers merged but for the varactor, which is simulated finger by finger, and the wires between the leaves as the floorplan's estimated loads. The comparator-offset and chain rows are called "met on the schematic" by signoff, because their benches drive the comparator through their own kit buffers, which are simulated from the kit's SPICE netlists; the comparator, detector, threshold, bias and rail in those benches are extracted. Every bench that searches held VCTRL where code 16 runs at 2.440 GHz, 0.543, 0.394 and 0.707 V at tt, ss and ff. The phase-noise and agreement rows come from the model, the flow rows from the routed logic, which has no SPICE corner, so their figures stand in the tt column.

| row | limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | status |
|---|---|---|---|---|---|
| function_typical, function (`amp_v`) | at least 0.6 V | 1.131 V | 1.145 V | 1.136 V | met |
| calibration_time (`cal_time_ns`) | at most 1000 ns | 857 ns | 857 ns | 857 ns | met |
| supply_current (`idd_ma`) | at most 8 mA | 3.29 mA | | | met at tt, the only corner it bounds |
| startup (`t90_ns`, slower of VCTRL 0.2 and 1.6 V) | at most 200 ns | 26.7 ns | 35.1 ns | 23.1 ns | met |
| tuning_low (`f_low_ghz`) | at most 2.38 GHz | 2.262 GHz | 2.348 GHz | 2.238 GHz | met |
| tuning_high (`f_high_ghz`) | at least 2.50 GHz | 2.618 GHz | 2.568 GHz | 2.659 GHz | met |
| calibration (`code_error`) | at most 1 code | 1 (knee 12, searched 13) | 1 (knee 14, searched 13) | 1 (knee 16, searched 15) | met, knee margins 0.13, 0.35 and 0.52 code against the plan's 0.5, pending; missed at 85 C at tt with 1.62 and 1.98 V and at ss with 1.62 V (`make supply-temperature` on the circuit of commit 2b50293, corner record, Supply and temperature), pending |
| comparator_offset (`offset_mv`, sigma of 30) | at most 4 mV | 3.61 mV | | | met |
| oxide_stress (`vox_max_v`) | at most 1.98 V | 1.8479 V | 1.8085 V | 1.9797 V | met |
| chain_offset, the project's own (`offset_codes`, sigma of 30) | at most 0.3 code | 0.198 code | | | met |
| disabled_swing, the project's own (`swing_mv`) | at most 10 mV | 6e-11 mV | 5e-11 mV | 7e-11 mV | met |
| phase_noise (`pn_1mhz_dbc`, model estimate) | at most -112 dBc/Hz | -126.01 dBc/Hz | -121.35 dBc/Hz | -118.58 dBc/Hz | met |
| phase_noise_stretch | at most -118 dBc/Hz | -126.01 dBc/Hz | -121.35 dBc/Hz | -118.58 dBc/Hz | stretch, met, gates nothing |
| model_agreement (`amp_error_pct`) | at most 5% | 1.20% | 0.93% | 2.87% | met, at the model's searched code (13, 12, 14) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met (Icarus, no corner) |
| flow_setup_slow, flow_setup_fast (`setup_slack_slow_ns`, `setup_slack_fast_ns`) | at least 0 ns | 11.397 ns, 15.278 ns | | | met, slow and fast Liberty, routed and extracted |
| flow_hold_slow, flow_hold_fast (`hold_slack_slow_ns`, `hold_slack_fast_ns`) | at least 0 ns | 1.299 ns, 0.230 ns | | | met, slow and fast Liberty, routed and extracted |
| flow_route (`route_violations`) | at most 0 | 0 | | | met |

`signoff run signoff/vco.toml` ended SIGNOFF PASS in that run (spec group 2487 s, its three faults 1128 s). The leaves' own configurations gave SIGNOFF PASS for interface, peak_det, rail, strongarm, tail, tail_dac, threshold and varactor, and SIGNOFF OPEN for xcp on its negative-conductance row and for bias on its current row (both pending). The oxide figure at ff is the supply itself across a DAC switch's gate and bulk at code 31. The planted faults were caught in the same run: `logic_keeps_wrong_bit` gave 146 failures of the logic bench, `startup_floor_width` (the floor's length slipped from 2 to 20 um in the drawn DAC and its schematic) left the core unstarted at every corner (t90 beyond the 547 ns record), `tail_filter_tap`, rebuilt from its patched layout, took the model's phase noise to -104.2 dBc/Hz at ff and under the limit at two corners, and the layout fault `tail_drain_via` was caught by LVS in `signoff/tail.toml`. Rows and cases that are not met, the crossings' misses among them, are listed with their best figure and the reason in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make typical` | runs the whole VCO at tt_027C_1v80 with the search acting, and prints its figures |
| `make layout` | draws every leaf into `build/gds/` with Magic's device generators and gdstk, and writes their extractions with merged fingers |
| `make flow` | takes the search logic through the stock OpenROAD flow into `build/flow/` |
| `make channels` | runs the calibration and model benches at the three corners with VCTRL held where code 16 tunes 2.402 and 2.480 GHz, outside CI, into `build/channels/` |
| `make crossings` | runs each block's shortest bench at the four crossings, the tail's power-up bench there at -40, 27 and 85 C, and the calibration bench at tt with 1.62 V and 85 C, outside CI |
| `make supply-temperature` | runs the calibration bench at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff, four at a time, outside CI, into `build/supply_temperature/` |
| `make cosim-repro` | runs the cosimulated logic alone several times at once and counts the runs in which FAST reached its bridge, outside CI |
| `make check` | builds the cosimulated logic, the gm/ID tables and the layout, runs the tests, then `signoff run` on every configuration in `signoff/` |
| `$PYTHON_EXE tools/layout_png.py` | redraws `doc/core_layout.png` from the built GDS with KLayout |
| `$PYTHON_EXE layout/floorplan.py --all` | places the built leaves beside the coil's pads, prints the distances between their ports and redraws `doc/floorplan.png` |
| `python3 tools/datasheet_plots.py build/signoff/vco --out doc --source TEXT` | redraws the datasheet's plots in `doc/` from the run folder of a whole sign-off run (staircase, start-up envelope, comparator offset, tuning, and the model's plots); TEXT says what was simulated |

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45, Icarus Verilog 13, Yosys, Magic 8.3, OpenROAD and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3.11 with NumPy, gdstk and pytest (`requirements.txt`), with the SKY130 kit under `$PDK_ROOT`. The layout picture needs KLayout's Python module, which `$PYTHON_EXE` has. Only a run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs what is missing and calls `make check`.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain, logic included. The comparator and the EN, FAST and clock buffers run from an inner rail clamped near 1.69 V |
| OUTP, OUTN | analog | tank nodes | the divider's input cell is the load |
| VCTRL | analog in | 0.2 to 1.6 V | varactor source and drain. The synthesizer must hold VCTRL where its loop keeps the VCO in the band, from the start of a search until DONE. During a search VCTRL must be driven through 1 kohm or less from a stiff source, such as the synthesizer's VCTRL reference. Held on the loop filter alone, VCTRL drifts as the amplitude rises, and the search then missed the knee by more than one code at tt |
| IREF | analog in | 10 uA sunk | the IP is off without it |
| EN | digital in | | closes the tail switch and starts a search (CAL_EN high) or holds code 0 (CAL_EN low) on every rise. EN must rise only after VDD and IREF have been applied for at least 100 us, so that the filtered tail gate has settled (Operation). An EN soon after power-up leaves the core unstarted |
| CAL_EN | digital in | | its level at EN's rise chooses a search or code 0; a rise while EN is high starts a new search, and a fall leaves the code held |
| CLK | digital in | 50 MHz | search clock |
| RST_N | digital in | | asynchronous reset of the logic |
| DONE | digital out | | the code is set and held |

The searched code depends on VCTRL during the search, because the knee moves with the varactors' state and the tank's parallel resistance follows the square of frequency, so the search must run at the loop's level. At tt the VCO is at 2.440 GHz with code 16 at VCTRL 0.552 V, at ss at 0.403 V and at ff at 0.715 V (calibration bench, `signoff sim signoff/vco.toml calibration` at each corner on commit f573071). The recommended sequence is:

1. EN rises, at least 100 us after VDD and IREF are applied (EN above), with CAL_EN low (code 0) or high (a first search at the loop's power-up level of VCTRL).
2. The loop locks, and is then opened with VCTRL driven at its level through 1 kohm or less from a stiff source (VCTRL above).
3. CAL_EN rises, and the search sets the code within 1 us.
4. The loop closes.

## Operation

Every digital input passes two RC poles of about 3 ns with a shunt, so its edges start with no slope and its high level stays 3% under the pin. While EN is low the logic holds FAST low, so after power-up the tail gate charges only through its filter, 1.5 to 2.2 Mohm over the resistor corners against about 7 pF of gate. From an empty gate, with the floor's 50 uA switched on, the gate comes within 1 mV of its level in 63 to 81 us at the three corners of the limits and 59 to 87 us at the four crossings, each at -40, 27 and 85 C (tail power-up bench, `signoff run signoff/tail.toml` on commit c690585, extracted tail, and `signoff sim crossings/tail.toml tail_power_up --at temp=-40,27,85` on the same commit). EN must rise only after VDD and IREF have been applied for at least 100 us. An EN soon after power-up leaves the core unstarted; the start-up bench starts from the settled operating point, and no whole-VCO run from power-up has been made. With IREF applied for that time and EN low, the bias, the DAC and the filtered tail gate are settled, the tail's drain switch is open, and the tank is pulled a little under VDD. The detector's and the threshold's hold nodes are cleared, and a 4/2 hold on CLEAR sinks 0.20 to 0.23 mA from the tail node (disabled bench), more than the threshold's replica returns into it, so the node stays well under the rail (0.39 to 1.11 V) and the core cannot oscillate.

EN closes the switch. The logic raises FAST on the first clock edge after EN, whatever CAL_EN is, so the filter resistor is bypassed while the code moves, synchronizes EN in two flip-flops and searches from the most significant bit. For each bit it sets the trial code, waits six cycles, strobes the comparator for two cycles, and keeps the bit if DET is below VTH at the edge that ends the strobe. At ss the comparator decides 20 ns after the strobe's edge at the logic's pin, inside the 40 ns strobe. The first bit takes 9 cycles and the other four take 8, so DONE rises at cycle 43 (860 ns). FAST falls 3 cycles after the final code, and the comparator clock stops. With CAL_EN low at EN's rise, code 0 is held and FAST falls 8 cycles after EN. A rise of CAL_EN while EN is high, after either, is synchronized in two flip-flops, taken as an edge and restarts the search from the most significant bit with FAST raised, and DONE falls until the new code is set. EN low at any time opens the tail switch and clears the logic, and the next rise starts again.

VTH is the tail node plus 1.20 times the gate-source voltage of a replica of the pair's NMOS (lvt 8/2, its source on the tail node, 120 uA from IREF), shifted down by a follower that copies the detector's. The multiplier is a ratio of two poly bars, so it holds over the corners. As the code rises past the knee the tail node keeps falling while the crest stays pinned under VDD, so DET minus VTH rises 20 to 27 mV a code at the knee. The multiplier was set from staircases at the 2.440 GHz level of VCTRL at tt, ss and ff, so that the search, which rounds down, lands within one code of the knee at each. The knee code is the first code whose central slope of amplitude against the tail current is at most half the least-squares slope over codes 0 to 4.

## Datasheet

The datasheet is `doc/datasheet.md`: operating conditions, the performance at the three corners, the phase-noise estimate with its shares, the tuning curve, and the plots, each naming its run.

## Layout

Every leaf is drawn by its own short script in `layout/` (`xcp.py`, `varactor.py`, `tail.py`, `tail_dac.py`, `bias.py`, `strongarm.py`, `peak_det.py`, `threshold.py`, `rail.py`, `interface.py`), beside one shared module, `layout/common.py`, and `layout/draw.py` (`make layout`) writes each as its own top cell in `build/gds/{cell}.gds`, with every port of its subcircuit labelled on metal. Transistors, resistors and MIM capacitors come from Magic's own sky130 generators, which the scripts run in batch into `build/magic/`, and the scripts place and wire them with gdstk. The interface places the kit's standard cells as instances of the kit's GDS, each beside its own tap cell. Every device has its own guard ring, on VSS for NMOS and on VDD for PMOS, with first-metal vias on its left and right sides, and the rings of a group are strapped on first metal. The comparator, the detector, the threshold and the DAC are built from `guarded_row` in the shared module, which places groups of guarded devices in one row under a `Channel` of third-metal tracks, one a net.

The detector's and the threshold's followers must match, so the two cells are drawn to meet at x = 0. The detector's row ends there with `xmfp` and `xmfn`, and the threshold's row starts there with `xmf1` to `xmf4`. All six come from one generator call (lvt, 4/1, one finger), in the same orientation (drain strip on the left, source strip on the right, gate pad up), 0.7 um apart between rings, and their source, drain and gate tracks lie at the same heights in both channels. Placed at one origin, the two cells abut and the six followers form one row at one pitch, which is how the layout picture shows them. The threshold's multiplier is two bars of res_high_po along x, with `xrmul` (32.4 um) centred over `xrref` (161 um), so a gradient along them moves both alike. Their lengths are the constants `MULTIPLIER_LENGTH` and `REFERENCE_LENGTH` just above the threshold's function, so a retune changes one line there and the two resistors of the schematic. The bars are drawn 0.7 um wide as in the schematic, because Magic extracts that width as the generic res_high_po, while 0.69 um would be extracted as the res_high_po_0p69 model, whose head and sheet resistance set a different ratio.

The DAC's 31 binary units are one row of 33 fingers (8/2) with a dummy at each end. The LSB's finger sits beside the left dummy, because every inner drain strip serves two fingers, and the other 15 drain strips are ordered so that bits 4 and 3 have their centroid exactly on the array's, bit 2 within half a finger and bit 1 within two and a half. The array starts at x = 0, where the bias cell's pbias diode (`xmp1`, which the units copy) ends its own row, so the two cells abut at one origin and join pbias there. The nmos mirrors of the bias sit in one row beside the IREF diode that they copy, the pbias and pweak legs split about it.

| leaf | arrangement | size | area | wiring | own row, extracted |
|---|---|---|---|---|---|
| xcp | PMOS and NMOS pairs each in one diffusion of 26 fingers, drain strips in mirrored ABBA order, a dummy finger at each end on the source net | 19.7 x 20.8 um | 409 um2 | 136 fF | negative conductance at 2.38 GHz with the pairs' 0.85 mA, 1.28, 1.52 and 1.11 times the coil's loss (tt, ss, ff) against 2, pending |
| varactor | one bank of 46 fingers a side, mirrored about the centre, a 14.4 um MIM beyond each bank with its bottom plate crossed over on third metal | 94.1 x 30.5 um | 2873 um2 | 211 fF | small-signal capacitance ratio 1.44 at tt against 1.39, met |
| tail | mirror in two rows of 42 fingers with the reference's four at the centre, enable switch beside it with the lvt bypass above, tail MIM to the right, the two filter capacitors and the resistor's 64 bars in one row to the left | 280.0 x 34.7 um | 9706 um2 | 531 fF | floor current 0.972, 0.964 and 0.977 mA against 0.92 to 1.08 mA, met; gate within 1 mV of its level after power-up with EN low in at most 73.6, 81.1 and 64.8 us (tt, ss, ff, each at -40, 27 and 85 C) against 100 us, met |
| strongarm | one half of the latch in a row under its tracks, the other half the same turned by 180 degrees, lvt input pair in four fingers a half reading inp, inn, inn, inp, so the two sides share one centroid | 80.8 x 31.1 um | 2515 um2 | 215 fF | at +-2 mV about each corner's knee common mode, no wrong decision and a decision 13.0, 20.2 and 9.5 ns (tt, ss, ff) after the strobe's edge at the logic's pin, against 30 ns, met |
| peak_det | clear and bleed switches, then the two followers, in one row under seven tracks that ends at the shared edge, 2 pF hold below the row | 33.6 x 45.2 um | 1517 um2 | 106 fF | crest minus DET 749, 778 and 726 mV (tt, ss, ff) against 700 to 800 mV, met |
| threshold | four followers from the shared edge, then the clear switch, the tail hold and the replica, in one row under six tracks, holds to the right of the row, multiplier bars above it, and the 2400/2 source in three rows of 80 fingers of 10 um at the top | 186.2 x 83.7 um | 15579 um2 | 2063 fF | VTH with the tail node at 0.4 V, 0.931, 0.849 and 0.979 V (tt, ss, ff) against 0.75 to 1.10 V, met |
| tail_dac | the 31 units in one row of 33 fingers as above, the switches in a row to its right, the floor's five 10 um fingers beside them, because they cannot share the units' 8 um diffusion | 133.8 x 21.3 um | 2849 um2 | 456 fF | worst step against the mean step over all 32 codes at the reference diode, with the tail's drain held, 0.0003, 0.0004 and 0.0020 LSB (tt, ss, ff) and no falling step, against 0.5 LSB, met |
| bias | one nmos row: follower sink, half the pweak leg, IREF diode, pbias leg, the other half, bleed, with the pbias diode at the edge that meets the DAC, and the 800/2 pweak diode in two rows of 40 fingers above | 94.7 x 44.4 um | 4207 um2 | 579 fF | worst current of pbias, pweak, bleed and follower against its ratio of IREF, 14.6%, 23.3% and 7.4% (tt, ss, ff) against 8%, pending (the bleed) |
| rail | the three 200/0.5 lvt clamp diodes stacked from VLOGIC down to VSS, each source bus strapped on third metal to the next drain bus, the 1 x 3 um resistor upright above them and the 45 um MIM to the right | 67.8 x 48.5 um | 3290 um2 | 332 fF | VLOGIC at its highest, 1.697, 1.616 and 1.690 V (tt, ss, ff) against 1.73 V, met |
| interface | each input network's 37 bars of 0.35 x 18 um with its two 10 um MIMs over the kit cell that it drives, the three VLOGIC buffers in a row above a shared VSS rail and the five code inverters mirrored below it, each beside its tap cell, the drive resistors, the comparator's buffer, the clear inverter and the tank holds to the right | 235.7 x 63.7 um | 15016 um2 | 512 fF | CMP_CLK's leading edge through its network and buffer, 9.4, 14.4 and 6.7 ns (tt, ss, ff) against 20 ns, met |

Each leaf has its own configuration `signoff/{cell}.toml` of kind analog, with the three corners of the limits and one row, two for the tail. DRC (KLayout's deck and Magic's full rules) and LVS pass on all ten. `signoff run` gives SIGNOFF PASS for varactor, tail, strongarm, peak_det, threshold, tail_dac, rail and interface, and SIGNOFF OPEN for xcp and bias, whose rows are pending. The planted layout fault `tail_drain_via` (one drain strip of the mirror left without its via) is caught by LVS. The figures of the first six leaves are from the runs named in earlier releases of this table: areas and wiring from `signoff run` of each configuration on commit 289c3a0, the tail's floor current from commit e7e8b6e and its power-up settling from commit c690585, the comparator's from commit 05bfe9f, the threshold's from the clean-clone run on commit 170a9bc, and the pair's from `signoff sim signoff/xcp.toml xcp_gm` at each corner on commit e70aa48. The figures of the DAC, bias, rail and interface are from `signoff run` of their configurations on commit cdc62ed. The DAC's row simulates no mismatch, and a separate `signoff sim signoff/tail_dac.toml dac_steps --samples 30 --corner tt_027C_1v80` on the extraction gave a worst step of 0.021 to 0.121 LSB over the 30 samples (sigma 0.028 LSB), none falling.

![The ten drawn leaves: xcp, varactor, tail, strongarm, peak_det abutting threshold; bias abutting tail_dac, rail and interface](doc/core_layout.png)

The floorplan (`layout/floorplan.py`, which writes `build/gds/floorplan.gds` and `doc/floorplan.png` with KLayout) places the leaves as the IP sits beside the coil's two pads (60 um squares on the top metal, 100 um apart). The pair sits between the pads with the varactor under it, the detector and the threshold abut beside the varactor with the comparator under them, the tail runs under the pair, and the bias with the DAC, the interface (turned over, so that its tank holds face the tank) and the rail form the row toward the logic. The script prints the distance between the ports of every net between leaves, and `spice/wires.spice` takes each net's load from those lengths at 0.094 fF/um of 1 um third metal (Magic's sky130A rules), summed over every leaf on the net from its first.

![Floorplan of the ten leaves beside the coil's pads](doc/floorplan.png)

In `signoff/vco.toml` every leaf has its layout key. Magic's extraction (capacitance only) has one device a finger, which made every whole-VCO bench about three times slower, so `make layout` also writes each leaf's extraction with its parallel fingers merged into one device (`tools/merge_fingers.py`), and the whole-VCO benches simulate those netlists. The varactor is simulated finger by finger, because merged it lowered the amplitude at code 0 (see the design notes). What stays schematic is the wiring between the leaves, as the estimated loads of `spice/wires.spice`, and the coil, which is the benches' external part.

## Model

`model/` is a behavioural model of the VCO in Python and NumPy, one quantity a module, run as the command bench `model` at each corner (`python3 -m model`). It takes every parameter from block simulations that it makes itself at the bench's corner, through the corner's models and the cell netlists that `signoff` gives, so the drawn leaves are their extractions. It shares no result with another bench.

| module | quantity | block runs |
|---|---|---|
| `pair.py`, `describing.py` | fundamental current of the cross-coupled pairs against differential amplitude at every code, as a conductance and a capacitance | xcp with tail, tail DAC, bias and threshold, driven by a floating sine at 2.5 GHz whose amplitude steps from 0.15 to 2.1 V, eight cycles a step; the filtered gate is held at the reference, where it settles |
| `tank.py` | conductance and capacitance of varactors, fixed bank and tank loads against amplitude, common mode and VCTRL, and the coil's series R and L | varactor, wires, divider inputs and peak detector driven about three common modes at nine VCTRL values, six of them across the band's levels; the coil by `.ac` |
| `amplitude.py` | the amplitude at which the pairs' fundamental current meets the loss of tank and coil, and the frequency at which the coil resonates with pairs and tank, at every code; the VCTRL at which the model's code 16 runs at the channel's frequency; the knee code by the calibration bench's rule | three short whole-VCO runs at code 16 for the transistors' level |
| `sense.py` | DET and VTH against code, and the search run on them | detector driven by each code's swing in turn (40 ns a code), threshold swept against the tail node |
| `isf.py` | impulse sensitivity of the tank (a differential charge) and of the tail node | the whole VCO forced to the searched code, 16 impulses into each node at 16 phases of one cycle in one run, and a second run at twice the charge |
| `noise.py` | noise current densities at 1 MHz and at the carrier | `.noise` of the pair, varactor and coil at 16 phases of the swing, and of the tail with its filter, reference, DAC and bias, and of the threshold's sense network, into the tail node |
| `phase_noise.py` | phase noise by the impulse-sensitivity expression | none |

The phase noise follows Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (the section on the impulse sensitivity function). For each source the white term is the cycle mean of its density times the square of its node's sensitivity, and the flicker term is the square of the cycle mean of the sensitivity times the root of its flicker density, so flicker noise enters through the function's mean. The sum over sources, divided by 2(2 pi df)^2, is the phase noise at the offset df. The densities come from `.noise`, because ngspice's devices are silent in transient and ngspice has no periodic noise analysis, so the result is an estimate, and the bench says so where it prints it. VCTRL is driven from a noiseless source.

The model holds VCTRL where the whole VCO at code 16 runs at the channel's frequency (2.440 GHz unless the run sets `f_band_ghz`), found from three short runs as the other benches find it, because the loop holds the transistors, not the model, on the channel. Every code, the search, the impulse runs and the noise runs are taken there. The bench also prints the level that the model's own tuning curve gives (`vctrl_model_v`), which differs from the transistors' by up to 73 mV (0.476 against 0.403 V at ss in the clean-clone run on commit 372ebf8, where the model still used its own level and its impulse runs oscillated at 2.486 GHz).

`model.amp_error_pct` compares the model's differential amplitude at its own searched code, not the transistors' searched code, with the amplitude of the whole VCO forced to that code, read from the impulse run in the 20 ns before its first impulse. The bench also prints the model's knee code, searched code, tuning ends and K_VCO, each source's white and flicker share, and the ratio of the phase shifts at twice the charge to those at the charge (`isf_linearity_tank`, `isf_linearity_tail`), which is near 2 when each impulse is small enough.

## Logic flow

`flow/run.sh` (`make flow`) takes `rtl/cal_sar.sv` through the stock OpenROAD-flow-scripts flow for sky130hd, with the configuration and SDC in `flow/`. The stock Yosys script reads the SystemVerilog as it is. The SDC gives `clk` 50 MHz, leaves 4 ns (20% of the period) to the analog side at every input and output, and sets 5% early and late derates on cell and net delays. The flow repairs timing at the kit's ss_n40C_1v40 and ff_n40C_1v95 Liberty together (CORNERS = slow fast), with a hold margin of 0.1 ns. The `flow` bench then times the routed design on the flow's extracted SPEF in one OpenROAD session for each Liberty (`flow/timing.tcl`), and adds the detailed router's DRC count to the antenna violations of its last check.

In `signoff sim signoff/vco.toml flow --corner tt_027C_1v80` on commit de4d2eb, with FAST from a flop and the CAL_EN restart, the routed block held 162 cells, 30 of them taps, at 57% utilization, with setup and hold slack of 11.397 and 1.299 ns at the slow Liberty and 15.278 and 0.230 ns at the fast one and no routing violation. The worst setup path was from the state register to the wait counter at the slow Liberty and from the strobe register to its output at the fast one, and the worst hold path the second stage of the EN synchronizer at both.

## CPU time of the benches

The table gives each bench's CPU time and wall time in the clean-clone `.ci/run` on commit 4958547, alone on the 8 cores. The CPU times are the ngspice processes' own, sampled every 5 s from `/proc` during the run and summed over a bench's runs at one corner, so each run's share can read up to 5 s low. The wall times are from the times of the files in the run folders. signoff ran up to eight benches at once, and most of them start several ngspice runs side by side, so the load stood between 10 and 20 and the wall times overlap.

| bench | runs at each corner | CPU time, tt, ss, ff | wall time in CI, tt, ss, ff |
|---|---|---|---|
| system | the VCTRL of 2.440 GHz (3 runs of 160 ns at code 16, two at a time), then 1 whole-VCO run of 1.42 us with the logic | 617, 683, 592 s | 738, 837, 719 s |
| startup | 2 whole-VCO runs of 0.6 us with the logic, VCTRL 0.2 and 1.6 V | 202, 214, 202 s | 194, 191, 190 s |
| tuning | the VCTRL of 2.440 GHz, 1 search, then 4 runs of 0.4 us (VCTRL 0.2, 0.4, 0.7 and 1.6 V) | 1195, 1214, 1104 s | 1075, 1148, 1021 s |
| calibration | the VCTRL of 2.440 GHz, then 1 search and a staircase of 3.3 us side by side | 1243, 1335, 1280 s | 1059, 1288, 1384 s |
| stress | the VCTRL of 2.440 GHz, 2 listing runs, 2 runs of 0.4 us at code 31 and 1 search of 1.42 us, two at a time | 915, 946, 914 s | 1103, 1164, 1104 s |
| disabled | 1 whole-VCO run of 0.4 us with EN low | 85, 98, 73 s | 159, 192, 93 s |
| model | the VCTRL of 2.440 GHz beside 2 pair and 3 tank runs, 1 detector and threshold run, 2 whole-VCO impulse runs of 448 ns at a 5 ps step (run again once at the measured period when the first period misses, as at tt and ss) and 2 `.noise` runs | 1532, 1516, 1068 s | 1154, 1148, 869 s |
| comparator | 30 mismatch samples at tt | 12 to 20 s a sample, 497 s in all | |
| chain | 30 mismatch samples at tt, each 1.9 us | 39 to 55 s a sample, 1384 s in all | |
| logic | Icarus, both testbenches | under 1 s | under 1 s |
| flow | the stock flow, then one timing session at each Liberty corner | | 160 s |
| the ten leaves' own configurations | DRC in both decks, LVS, extraction and one row at three corners each | 208 s of ngspice in all | about 3 minutes for all ten, extraction included |
| fault `startup_floor_width` | the start-up bench at three corners on the patched layout | 145, 154, 110 s | |
| fault `tail_filter_tap` | the model bench at three corners on the patched layout | 1445, 1414, 927 s | |

In that run the build and the tests took about 3 minutes, the leaves' configurations about 3 minutes, the spec group of `signoff/vco.toml` 41 minutes (2487 s) and its three faults 19 minutes (1128 s), 63.5 minutes of wall time in all, over the 30 minutes that CI aims at. The ngspice runs took 389 minutes of CPU time, 315 of them in the spec group, 70 in the faults and 3.5 in the leaves, so on 8 cores the spec group cannot finish in much under 40 minutes. The spec group was CPU-bound, not held by one bench.

In the clean-clone `.ci/run` on commit 587dbfe the spec group took 3709 s, and the tuning bench at ss ran past the 30 minutes that signoff gives a bench by default (a band search, a whole search and four forced runs, in turn, while the other benches shared the cores), so its two rows gave no value there. The tuning bench now allows 45 minutes, as the stress and model benches do; in the clean-clone `.ci/run` on commits 63e8930 and d73b784 the spec group took 1960 and 2776 s and all 21 rows passed.

The staircase, the searches of the system, tuning and calibration benches and the start-up runs use a 20 ps step, since only levels are read from them, with crests taken from parabolas through the samples. The step was compared at tt only, in hand runs of the benches' assembled decks on commit 336de34 with every leaf extracted, two at a time beside other runs. The staircase at 20 ps ran in 8.8 minutes against 14.8 at 10 ps, with DET against VTH within 0.8 mV of the 10 ps run at every code and the knee margin at 0.128 against 0.123 code, and the start-up time moved from 26.52 to 26.66 ns. A start-up run at code 0, whose swing is small, ran in half the time, while runs at a large swing gained less, because the error control then takes steps under 20 ps. Frequency is read at a 10 ps step (the band search, the tuning points and the impulse runs at 5 ps), because the trapezoidal rule lowers the frequency by about (omega h)^2/12, 0.16% at 10 ps and 0.64% at 20 ps (2.218 against 2.208 GHz in one start-up run at tt). Stress keeps 10 ps in its search, because its oxide maxima are read from the samples. The earlier run on commit 4fcdfe4, with every run at 10 ps and a 2 us ramp in the chain, took 60.5 minutes of wall time (spec group 2437 s, faults 1045 s) on the same machine kind, so the shorter runs did not shorten CI, whose wall time follows the CPU time of the benches that run at once. The KLU solver (`option klu`) gave 6% on one start-up run and was not taken.

## Files

| folder | contents |
|---|---|
| `spice/` | leaf subcircuits, the analog top and the wire loads |
| `rtl/` | search logic and its `d_cosim` wrapper |
| `flow/` | configuration, SDC and script of the stock OpenROAD flow for the logic, its timing script and report reader |
| `benches/` | ngspice decks and the command benches that run them |
| `model/` | the behavioural model (one quantity a module) and its block decks in `model/decks/`, run as the `model` bench |
| `vcolib/` | measurement code (waveform reader, amplitude and frequency, start-up, staircase, knee, oxide stress from the ngspice listing) |
| `tests/` | tests of the measurement code, the logic's testbenches, test cases and planted faults |
| `layout/` | one gdstk script a leaf, their shared module, `draw.py` that draws them all (`make layout`) and the floorplan |
| `tools/` | gm/ID table generator (`make gmid`), the plot generators of the datasheet and the layout picture generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, corner record, design notes and the plots |

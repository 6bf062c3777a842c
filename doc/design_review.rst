Design review
=============

The plan was reviewed before design work by hand calculation only, and a second reading of the plan added two cases (S1 and S2). Row C1 is a later change to the threshold block, reviewed here in the same way. Rows R1 to R7 come from a review of the first whole design, made from its runs at the corners and the crossings and from hand calculation, and C1 and S2 are superseded by them. Rows T1 to T9 come from a review of the signed-off design against its use in the band, with short runs of its own, and from a second reading of the plan's answer. Rows L1 to L7 cover the drawing of the whole IP: the leaves that were still schematic, the wires between the leaves and the crossings run on the drawn design. The table keeps each failing case, its severity, the fix taken or the reason for none, and the run that covers it. Figures are from schematic runs of the benches named in the last column, made through ``signoff sim`` or ``signoff run`` on ``signoff/vco.toml``, with the corner given. The figures of DR1 to DR3, DR5, DR7 to DR9 and C1 are from one ``signoff sim`` of each bench at each corner on the design of commit da5ce3c.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Start-up with the search held at code 0, ss, 1.62 V, -40 C. An enable switch in the tail's source lets the mirror's channel vanish while disabled, so enabling pulls charge from the filtered gate and the floor current recovers only through the slow filter.
     - fatal
     - The enable switch sits in the tail's drain, and EN raises FAST through the interface buffer on every rise, whatever CAL_EN is. The FAST bypass is an lvt device, because at ss its source sits near 0.72 V and its gate comes from the clamped rail of DR8. The fixture's kick is set off once the tail device's drain passes 30 mV, so it comes after the tail conducts at every corner, and t90 is counted from EN. The settled amplitude comes from two late windows that must agree within 1%.
     - Start-up bench, every corner. It prints the tail gate 1 ns before EN and its change 150 ns after (``gate_step_mv``): -0.37 mV at tt, -0.01 mV at ss and -0.07 mV at ff, against 3 mV. t90 was 23.3 ns at tt, 30.9 ns at ss and 22.8 ns at ff, with a differential peak of 0.429, 0.407 and 0.315 V. The kick came 12.7, 19.7 and 9.1 ns after EN.
   * - DR2
     - Calibration at -40 C and 85 C. The detector's followers conduct only near each crest, so DET sits below a DC follower by a term that grows with temperature, and a DC replica leaves 1 to 2.6 codes of error.
     - fatal
     - The threshold's follower copies the detector follower (same device and size) and runs at 10 uA. The follower drops of detector and threshold agree within 4 mV at all three corners. VTH was set half a step above DET at the typical knee from the typical staircase. The row is met at tt and ff and missed at ss (see C1), and is pending.
     - Calibration bench, every corner, printing ``det_minus_vth_mv`` at the knee code: -1.45 mV at tt, -32.3 mV at ss, -0.86 mV at ff.
   * - DR3
     - Tuning at ss with capacitors high. The MIM capacitor moves by about 12%, so a fixed bank near two thirds of the tank leaves no margin at the high end.
     - serious
     - The fixed MIM bank is 0.85 pF differential, a little under half of the smallest tank. K_VCO is given in the README.
     - Tuning bench, every corner (``f_low_ghz``, ``f_high_ghz``, ``kvco_mhz_per_v``): 2.289 to 2.647 GHz at tt, 2.372 to 2.577 GHz at ss, 2.260 to 2.704 GHz at ff. The crossings (ss with cap low, ff with cap high) were not run. Those figures are from the 0.9 pF bank on the schematic. With 0.85 pF and the four drawn leaves extracted (commit 9d29845), the bench gave 2.255 to 2.618 GHz at tt, 2.343 to 2.569 GHz at ss and 2.236 to 2.651 GHz at ff.
   * - DR4
     - Search and tuning with AC-coupled varactors. Quiet bias resistors give microsecond time constants, so the common-mode step at enable and the tuning steps leave the gates unsettled.
     - serious
     - The varactor gates are DC-coupled to the tank. Each VCTRL end of the tuning bench starts from its own operating point at the searched code.
     - Tuning bench. The oxide row covers the DC-coupled gates.
   * - DR5
     - High codes at ff. A source switch degenerates only the tail side of the mirror, so the upper steps shrink and the knee moves toward code 30.
     - serious
     - The drain switch of DR1 leaves the source undegenerated. The DAC's reference current steps by 8.1 uA at every code at tt. The tail device (800/1) still loses current at high codes, because the swing pulls its drain down to 0.1 to 0.2 V, most at ss, so the tail current compresses above the knee. The plan's 0.5 LSB is not met by the tail current.
     - Calibration staircase, every corner, tail current for each code (``dac_step_error_lsb``: 0.76 LSB at tt, 0.85 at ss, 0.55 at ff, all from the compression above the knee).
   * - DR6
     - Longest CI run. At 2 to 4 CPU-minutes a simulated microsecond the plan came to 170 to 350 CPU-minutes.
     - serious
     - A staircase of 100 ns a code with FAST held, circuit faults aimed at the start-up row, and a CPU table for each bench in the README.
     - The README's CPU table.
   * - DR7
     - Last bit. When the LSB trial is rejected, the code falls on the same edge as FAST, so the last step settles through the slow filter inside the window of ``amp_v`` and ``idd_ma``.
     - minor
     - FAST falls 3 cycles after the final code, and DONE still rises at cycle 43.
     - Logic bench (FAST timing checked for every knee code) and system bench (``gate_drift_mv``, tail gate 200 ns after DONE against its mean in the window): 0.16 mV at tt, -4.55 mV at ss, -0.56 mV at ff. The figure is one sample of a gate that carries about 7 mV peak to peak of second-harmonic ripple at ss (code 21), and the mean of the gate moved 0.6 mV over the 400 ns after FAST fell in the stress bench's search run at ss.
   * - DR8
     - Oxide at ff, 1.98 V. Every rail-driven gate already sits at 1.98 V, so a Miller bump on any edge fails the row. The StrongARM's reset lifts its winning latch node about 0.25 V above the comparator's supply, and the SR latch and the interface cells add up to 130 mV where their inputs have fast edges.
     - minor
     - The comparator, its clock and output buffers, the EN and FAST buffers and the clear inverter run from a rail clamped by three lvt diodes through 1.2 kohm, near 1.69 V at tt and ff and within 15 mV of VDD at ss. Every input passes two RC poles of about 3 ns with a shunt that holds its high level 3% under the pin, and the code inputs' shunts go to the clamp's lower node, so their low level sits about 15 mV off ground. The tail switch gates are driven through 32 kohm, and the tank is pulled under the supply while disabled. The eight attempts are in the design notes. The row is met.
     - Stress bench, every corner: both code-31 runs (VCTRL 0.2 and 1.6 V) and a search at VCTRL 0.9 V through DONE, over every 1.8 V device that ngspice's listing holds below the VCO, checked against the project's flattener. The largest was 1.9798 V at ff (DAC switch ``xdac.xms4``, gate to bulk, 23 ns, VCTRL 1.6 V), 1.9197 V at tt (latch device ``xcmp.xlnp``, gate to bulk, 760 ns, search) and 1.8064 V at ss (buffer ``xcmp.xbp1``, gate to drain, 765 ns, search), against 1.98 V. On the design before the clamped rail the search read 2.2625 V at ff and 2.0615 V at tt.
   * - DR9
     - A deck without a kick may never start, and the search would then keep every bit.
     - minor
     - Every whole-VCO deck applies the same 1 mV differential kick from the fixture, set off by the tail device's drain (DR1), and the analog top has CODE and FAST as ports for the staircase.
     - Fixture of every whole-VCO bench. One system run at tt without the kick (outside CI, on the netlist before the threshold change C1) started and searched as with it (1.209 V, code 14), so the enable transient alone starts the oscillation in ngspice. It was not repeated on the present netlist. The design notes keep the run.
   * - DR10
     - FAST settling against filter noise. At code 0 the reference diode's conductance limits the gate node, and a resistor quiet enough at 1 MHz is several megohm.
     - minor
     - The filter is 100 kohm against about 5.5 pF of gate, a corner near 290 kHz, above the plan's 100 kHz. The FAST switch shorts the resistor during the search. An operating point at 156 uA of reference current gives 1.7 mS for the reference diode, so the FAST time constant is about 3 ns there. The filter noise against the tail's own is open until the model's ``.noise`` runs.
     - Model bench, every corner: the filter's noise set the phase noise to -104.4 dBc/Hz at tt, so the filter was changed (R8).
   * - S1
     - The searched code depends on VCTRL during the search. The tank's parallel resistance follows frequency squared, so the knee current moves with VCTRL, and the loop filter can hold VCTRL anywhere in its range at enable.
     - serious
     - The synthesizer must hold VCTRL at 0.9 V, with its loop open, from the rise of EN until DONE. The rule is in the port table of the README.
     - System bench at tt with VCTRL held at 0.2 V and at 1.6 V through the search (one run each, outside CI): code 28 and code 12, against 14 at 0.9 V.
   * - C1
     - Threshold over corners. The first threshold took its common mode from a DC replica of the tail stack (a diode pair at 100 uA). In the staircases that replica sat 93 mV above the tank's common mode at the ff knee and 45 mV below it at ss, and the searched code was 5 codes high at ff and 16 at ss. Its own mirror had only 60 mV across it at ss.
     - serious
     - The threshold now senses the tank's common mode through 23 kohm from each tank node (46 kohm across a tank of about 300 ohm, under 1% of its Q) onto 1 pF, and divides between VDD and that node, all in one poly, so the ratio holds over corners. VTH then falls as the common mode falls with rising current, which raises the slope of DET minus VTH near the knee from 3.5 to about 5 mV a code. Met at tt and ff. At ss the knee comes at a crest 0.199 of the way from VDD to the common mode instead of 0.149, and no passive divider of VDD, common mode and tail node fits all three corners, so ss stays open.
     - Calibration bench, every corner: 0 codes at tt, 8 at ss (knee 13, searched 21), 0 at ff. Superseded by the threshold on the tail node (R1), which has no sense network on the tank.
   * - S2
     - Mismatch of the detector followers and the threshold replica is neither budgeted nor simulated. DET moves only a few millivolts per code at the knee, so a few millivolts of follower mismatch move the searched code.
     - serious
     - The combined offset is budgeted at half the smallest code step near the knee (1.5 mV sigma), and a 30-sample fixed-seed run measures it. It was 7.1 mV sigma with 1 um2 followers and is 3.2 mV with 4 um2 followers and the common-mode threshold of C1, so the row is pending. The comparator adds 3.3 mV sigma.
     - Tracking bench (30 samples, tt) and comparator bench (30 samples, tt). Superseded by the detection-chain row in codes (R7), which replaced the tracking bench.
   * - R1
     - Calibration at ss, -40 C, 1.62 V. DET follows the crest, which the PMOS pair pins 0.10 to 0.15 V under VDD at the knee, so DET against VTH moved about 5 mV a code and a 33 mV threshold error cost 14 codes.
     - fatal
     - The threshold is built on the tail node, which falls about 24 mV a code at the knee. VTH is the tail node plus 1.20 times the gate-source voltage of a replica of the pair's NMOS (lvt 8/2 at 120 uA, source on the tail node), taken down by a follower matched to the detector's. The ratio is two bars of the same poly. The replica's source is biased from IREF at 40 uA, so its gate recovers within one bit after the drain steps that couple onto it (design notes, Replica source's gate pulled by its drain).
     - Staircase (inside the calibration bench), every corner, printing crest, trough, mean, tail node, DET and VTH at every code; calibration bench, every corner. On the schematic (``signoff sim signoff/vco.toml calibration --schematic`` on commit 5c29964's circuit) the knee and searched code were 13 and 13 at tt, 12 and 12 at ss, 14 and 14 at ff, with DET against VTH moving 27.5, 23.5 and 27.5 mV a code at the knee and 1.08, 1.47 and 1.10 codes of margin. With the four leaves xcp, varactor, tail and comparator extracted and a multiplier of 1.23, the same bench gave knee and searched code 13 and 13 at tt, 11 and 12 at ss, 14 and 15 at ff, with 0.95, 1.05 and 0.64 codes of margin (attempt 9). With the multiplier at 1.22 and all six leaves extracted, ``signoff run signoff/vco.toml`` on commit 289c3a0 gave knee 14 and searched code 15 at ff (0.90 code of margin), and the CI run on commit e79e95a (same circuit) gave knee 13 and searched code 12 at tt and knee 11 and searched code 12 at ss, with 0.75 and 1.22 codes of margin. The slope was 28.8, 29.5 and 28.2 mV a code.
   * - R2
     - Calibration at the four crossings, where the knee moves from 10 to 18 and the first threshold missed by up to 5 codes.
     - serious
     - The threshold's structure and multiplier were chosen from staircases at all seven corners (seven attempts in the design notes, Threshold on the tail node). Two crossings at ff still miss and are listed as pending.
     - ``make crossings`` (start-up, tuning, calibration, stress, comparator and detection-chain benches at the four crossings, outside CI) with the table in the corner record. The calibration bench ran past its 30-minute limit at every crossing in that run. The staircase study of the earlier threshold (schematic) gave margins of 1.49, -1.37, 1.39 and -0.73 codes at the four crossings, and the two crossings at ff are pending.
   * - R3
     - Oxide at ff, 1.9818 V in the EN buffer's first stage, and the stress bench never judged the search itself.
     - serious
     - The stress bench judges a whole search as well as both code-31 runs, and the design was closed against it (DR8): clamped logic rail, two-pole input filters, gate drive through 32 kohm and the tank held under the supply while disabled.
     - Stress bench, every corner (see DR8), over ngspice's own listing of the expanded devices. On the extracted core the row is missed at ff (1.9928 V on a dummy finger of the nmos pair whose gate sits on the tail node) and is pending.
   * - R4
     - Start-up: the kick came 5 ns after EN, before the tail conducted at any corner.
     - minor
     - The fixture's kick is set off by the tail device's drain, so it comes 9 to 20 ns after EN, once the tail conducts, and t90 still counts from EN (DR1).
     - Start-up bench, every corner (see DR1).
   * - R5
     - The fitted criterion needed a constant near 1.1 V held to about 2 mV, which no passive network, gate-source voltage or IREF through poly holds over temperature and the resistor corners.
     - fatal
     - The criterion has no free constant. The replica is the pair's own device type, its source is the tail node itself and its multiplier is a poly ratio, so the threshold's constant is a gate-source voltage of the same kind as the one that sets the pair's edge of triode. The replica runs at a fixed density from IREF rather than from the code, because a replica fed from the code rose about 8 mV a code and took the slope at ss under 12 mV a code in the staircase study. IREF therefore enters as a logarithm through the replica's gate-source voltage.
     - Seven-corner staircases (design notes, attempts 1 to 7). System and calibration benches at tt with IREF at 9 and 11 uA (outside CI, schematic): searched codes 13 and 12 against a knee of 13, with 1.08 and 0.37 codes of margin.
   * - R6
     - A follower biased at DC does not copy the detector, which conducts only near each crest, so a threshold fitted on the crest errs with temperature by 0.45 to 0.9 code.
     - serious
     - VTH is compared against DET in every staircase and the multiplier was chosen on DET minus VTH, not on the crest. The threshold's follower is four of the detector's 4/1 lvt followers in parallel at 10 uA, a quarter of the detector's density at its crest current, which keeps the rectification term alike and leaves the replica's source about 50 mV more headroom.
     - Calibration bench, every corner, printing ``det_minus_vth_mv`` at the knee and the crossing (R1).
   * - R7
     - Slope and mismatch. With the followers' bulk at VSS each passes about 0.84 of its input, and the comparator alone takes most of a 0.3-code budget at 11 mV a code.
     - serious
     - The slope comes from the tail node, 23 to 28 mV a code at the knee at the three corners of the limits, so the followers were kept on the substrate with no isolated p-well. The threshold's follower is four times the detector's and its replica has 16 um2 of gate. The mismatch row is now the whole detection chain in codes.
     - Detection-chain bench, 30 fixed-seed samples at tt (detector, threshold, comparator on the clamped rail), each sample's offset over its own step: 0.248 code sigma against 0.3 in ``signoff run signoff/vco.toml`` on commit 289c3a0, with detector, threshold and comparator extracted.
   * - R8
     - Phase noise: the tail node's impulse sensitivity is almost all mean (1.33e11 rad/C mean, 1.36e11 rms), so noise of the tail current at 1 MHz goes straight into frequency, and the 100 kohm filter against 5.5 pF (corner near 290 kHz) passed the resistor's and the bias's noise. The model estimated -104.4 dBc/Hz at tt against -112.
     - serious
     - The filter is 64 bars, 1.8 Mohm at tt, against the two MOS capacitors of 20/4, about 6.9 pF with the tail device, a corner near 13 kHz (tail power-up bench, extracted, commit c690585). The bypass still shorts it while the code moves, so the search is unchanged. A first form with four capacitors of 20/9 settled too slowly through the bypass at ss and missed calibration there (design notes). The tail is redrawn with the new filter.
     - Model bench, every corner (phase_noise row), and the planted fault ``tail_filter_tap`` (the gate taken from the second bar), which must fail that row. In the CI run on commit d4ef24e the estimate was -115.1 dBc/Hz at tt and ss and -124.1 dBc/Hz at ff on the extracted core, and the fault was caught.
   * - T1
     - Oxide at ff, 1.993 V on a dummy finger of the drawn NMOS pair. With EN low the drain switch is open and the threshold returns its replica current into the tail node, which charges to the supply, and EN's overlap charge on the switch lifts it 13 mV above.
     - serious
     - A 4/2 ``nfet_01v8`` hold on CLEAR in the threshold sinks 0.20 to 0.23 mA from the tail node while EN is low (disabled bench in the clean-clone run on commit 170a9bc; 0.21 to 0.28 mA in saturation in one-off DC runs), more than the replica's 0.10 to 0.12 mA, so the node sits at 0.74, 0.39 and 1.11 V (tt, ss, ff) before EN. Its gate is on the clamped rail, so the current is limited (T7).
     - Stress bench, every corner, which prints the tail node 1 ns before EN and its highest value after. At ff it read 1.105 V before EN and 1.112 V at most after, and the worst oxide was 1.9798 V on a DAC switch at the supply (``signoff sim signoff/vco.toml stress --corner ff_085C_1v98`` on commit 9d1263f).
   * - T2
     - The search ran at VCTRL 0.9 V, where the VCO runs near 2.58 GHz, 140 MHz above the band. The knee moves with VCTRL, and a search at the band's level with the threshold set at 0.9 V returned 14 against a knee of 12 at tt.
     - fatal
     - Every bench that searches plays the loop: three short runs at code 16 find the VCTRL that tunes 2.440 GHz at the bench's corner, and the search and the staircase run there. The threshold's multiplier was set again from staircases at that level, from 1.22 to 1.20 (design notes, Threshold at the frequency of use). The channels at 2.402 and 2.480 GHz are the ``make channels`` target, recorded in the corner record.
     - Calibration bench, every corner (calibration row). With the multiplier of 1.22 it searched 14, 13 and 16 against knees of 12, 14 and 16 (tt, ss, ff), and with 1.20 it searched 13, 13 and 15, each one code from the knee, with margins of 0.13, 0.36 and 0.55 code (``signoff sim signoff/vco.toml calibration`` on commits e70aa48 and f573071), the same in the clean-clone run on commit 170a9bc. A 31.8 um bar searched 12 against 14 at ss (design notes). The margin stays under the plan's 0.5 code at tt and ss, and at 2.402 GHz at ff the search missed by three codes (``make channels``), both pending.
   * - T3
     - Start-up at code 0, ff, VCTRL 0.2 V settles at 0.134 V differential peak, because the pairs get the floor less the threshold's replica current at the bottom of the tuning range, while the pair bench fed an ideal 1 mA at 2.44 GHz.
     - serious
     - The start-up bench runs at both VCTRL ends and the row takes the slower. The pair bench runs at 2.38 GHz with 0.85 mA, the floor's lowest less the replica's share. Its row stays pending after three recorded attempts with wider and shorter pairs and a smaller replica current, which reached twice the loss at tt and ss but 1.74 times at ff (design notes, Negative conductance with the pairs' own current).
     - Start-up bench, every corner, both ends. At ff it read t90 of 22.9 ns at 0.2 V and 17.1 ns at 1.6 V, settling at 0.131 and 0.430 V (``signoff sim signoff/vco.toml startup --corner ff_085C_1v98`` on commit f573071). Pair bench of the xcp configuration, every corner: 1.28, 1.52 and 1.11 times the loss (tt, ss, ff), pending.
   * - T4
     - The decision bench ran at 0.9 V common mode from the full supply with ideal clock edges, while in the VCO at ss DET and VTH sit near 0.70 V, the comparator runs from the clamped rail and its clock passes the input network. It decided 18 to 25 ns after its clock there.
     - serious
     - The decision bench runs at each corner's knee common mode (0.92, 0.70 and 1.15 V from the staircases), from the rail, with the clock and the output through the top's networks and buffers, and a row holds its decision time under 30 ns, inside the 40 ns strobe. At ss the drawn comparator first decided in 39.9 ns, so its input pair is now ``nfet_01v8_lvt`` (design notes, Comparator decision at the knee's common mode).
     - Decision bench of the strongarm configuration, every corner (decision and decision_time rows): 13.0, 20.2 and 9.5 ns (tt, ss, ff) with no wrong decision after the lvt pair was widened to 12 um a half for its offset. Offset row at the typical knee's common mode: 3.56 mV sigma (``signoff run signoff/strongarm.toml`` and ``signoff sim signoff/vco.toml comparator --samples 30`` on commit a57f34e).
   * - T5
     - No fixed calibration level is in band at both ss and ff: the 2.440 GHz level moves from 0.40 to 0.72 V over the corners of the limits.
     - fatal
     - The search runs at the VCTRL that the loop holds. A rise of CAL_EN while EN is high starts a new search from the most significant bit, with FAST raised again, and sets the code within 1 us of the rise.
     - Logic bench, with a CAL_EN rise in hold after a search and after a code-0 start, during a search and with EN low, and a CAL_EN fall in hold: no failure, and the planted fault ``logic_keeps_wrong_bit`` gives 146. Calibration bench playing the loop (T2).
   * - T6
     - AC coupling to centre the tuning curve on 0.9 V needs a gate bias near 1.45 V, and a 0.6 V swing then takes the gate to about 2.05 V against a bulk at VSS.
     - serious
     - Not taken. The varactors stay DC-coupled, and the search runs where the loop holds VCTRL (T2).
     - None needed.
   * - T7
     - A hold that pulls the tail node low while disabled is a tail for the core, which then oscillates with EN low.
     - serious
     - The hold of T1 is one current-limited device, well under the 1 mA floor. A 14/2 hold of about 0.78 mA let the disabled core oscillate with a 275 mV swing at VCTRL 1.6 V (not at 0.2 V), so the disabled bench runs at 1.6 V.
     - Disabled bench, every corner (disabled_swing row, at most 10 mV), printing the supply current and its shares. It read a swing of under 1e-9 mV at all three corners and 1.10, 0.79 and 1.36 mA of supply current (``signoff sim signoff/vco.toml disabled`` on commit 4fe6c13).
   * - T8
     - A floor raised to twice the loss at 2.24 GHz would need 2.5 to 2.9 mA against knees of 2.9 to 3.7 mA, and push the knee to the lowest codes.
     - serious
     - The floor stays at 1 mA, about 0.35 of the lowest knee current (2.86 mA at tt), and the start-up margin is left to the pairs (T3).
     - Calibration staircases, every corner: knees at codes 12, 14 and 16 (tt, ss, ff) at the 2.440 GHz level.
   * - T9
     - Three channels a corner in CI would add 85 to 95 CPU-minutes.
     - serious
     - CI runs 2.440 GHz only, and ``make channels`` runs the calibration and model benches at 2.402 and 2.480 GHz outside CI.
     - The CI log's time against the CPU table.
   * - L1
     - The tail DAC, bias, rail and the top's interface were schematic, so every row of the whole VCO was met only on the schematic, and the DAC's matching, the mirrors' placement and the interface's real wiring were unknown.
     - serious
     - All four are drawn, each by its own script in ``layout/``, and the interface (input networks, kit buffers and inverters, tank holds and the clear inverter) is a leaf of its own. Each has a configuration of kind analog with one row, and the whole-VCO benches simulate every leaf's extraction.
     - ``signoff run`` of ``signoff/tail_dac.toml``, ``bias.toml``, ``rail.toml`` and ``interface.toml`` on commit cdc62ed: DRC in both decks and LVS pass on all four. System bench at tt on the extraction of every leaf, ``signoff sim signoff/vco.toml system --corner tt_027C_1v80`` on commit cdc62ed: 1.129 V, 857 ns, 3.28 mA, as on the schematic.
   * - L2
     - A DAC drawn in bit order puts each bit's units at another place of a gradient, and the step from code 15 to 16 can then err by more than the 0.5 LSB budget.
     - serious
     - The 31 units form one row of 8/2 fingers with a dummy at each end, bits 4 and 3 centred exactly on the array's centroid, bit 2 within half a finger and bit 1 within two and a half. The bias's pbias diode, which the units copy, abuts the array.
     - DAC row (worst step at the reference diode with the tail's drain held, all 32 codes): 0.0003, 0.0004 and 0.0020 LSB (tt, ss, ff), no falling step. 30 mismatch samples at tt on the extraction: worst step 0.021 to 0.121 LSB, none falling.
   * - L3
     - The bleed sink (1.5/2) is narrow beside the 5/2 IREF diode that it copies, so its threshold differs and it gives 14.6 to 23.3% under its 3 uA, against the 8% of the bias row.
     - minor
     - Not fixed. A 3/4 sink gives 3 to 6%, but the detector and the threshold were set with the bleed as it is, and the larger current moves the search at tt by about a quarter code by a hand estimate. The row stays pending until the threshold is set over the whole range.
     - Bias row, every corner (pending).
   * - L4
     - The interface's clock network was first given a 10 ns budget by a wrong reading of the comparator's 20 ns, which already includes the clock's own network, and its MIMs were shrunk for it.
     - minor
     - The MIMs stay at 10 um, as the whole VCO was verified, and the interface's row bounds the clock path at 20 ns, what the 30 ns decision row leaves beside the comparator's own 7 ns.
     - Interface row: 9.4, 14.4 and 6.7 ns (tt, ss, ff), extracted. Decision rows of the comparator's configuration.
   * - L5
     - The interface carries the tank holds, and in the floorplan it sits in the row toward the logic, so the tank nodes reach it over about 220 um of wire each.
     - minor
     - The interface is turned over so its holds face the tank, and ``spice/wires.spice`` loads each tank node with the sum of its legs to pads, varactor, detector and holds (467 and 500 um, 44 and 47 fF), against the earlier estimate of 60 fF.
     - Tuning and system benches on the extraction with these loads.
   * - L6
     - The coil sat in the IP's library beside the drawn leaves, though it is an external part that no layout can match.
     - minor
     - The coil is a subcircuit of the benches' fixture, placed across OUTP and OUTN, and the model's tank decks take it from there.
     - Every whole-VCO bench and the model bench.
   * - L7
     - The crossings were last run before the threshold, the tail filter and the strobe took their present form, and the calibration bench ran past its limit at all four.
     - serious
     - ``make crossings`` runs two benches at a time, and the detection chain is run again at each crossing's own knee. The run found three misses, listed as pending with their figures: at ss with 1.62 V and passives low the band lies under the tuning range, at ff with 1.98 V and passives high code 0 does not start at VCTRL 0.2 V, and at ss with 1.98 V and passives high the comparator's output buffer sees 2.085 V. Calibration is within one code at the three crossings that reach the band.
     - ``make crossings`` on commit 0893f07, and again on commit 336de34 with every leaf drawn (the same three misses, the oxide at 2.064 V in the comparator), corner record (Crossings), every bench measured with no time-out. Two design attempts each for the start-up and tuning misses, in the design notes.
   * - L8
     - Calibration was never run hot at the low supply: at tt, 1.62 V, 85 C it searches 17 against a knee of 13.
     - serious
     - Not fixed after three attempts; listed pending.
     - ``make supply-temperature``; corner tt_085C_1v62 in ``make crossings``.

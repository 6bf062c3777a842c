Design review
=============

The plan was reviewed before design work by hand calculation only, and a second reading of the plan added two cases (S1 and S2). The table keeps each failing case, its severity, the fix taken or the reason for none, and the run that covers it. Figures are from schematic runs of the benches named in the last column, made through ``signoff sim`` or ``signoff run`` on ``signoff/vco.toml``, with the corner given.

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
     - The enable switch sits in the tail's drain, and EN raises FAST through the interface buffer on every rise, whatever CAL_EN is. The kick is applied 5 ns after EN. The settled amplitude comes from two late windows that must agree within 1%.
     - Start-up bench, every corner. It prints the tail gate 1 ns before EN and its change 150 ns after (``gate_step_mv``). At tt the step was -0.2 mV, at ss 1.3 mV and at ff 0.1 mV, against 3 mV.
   * - DR2
     - Calibration at -40 C and 85 C. The detector's followers conduct only near each crest, so DET sits below a DC follower by a term that grows with temperature, and a DC replica leaves 1 to 2.6 codes of error.
     - fatal
     - The replica follower copies the detector follower (same device and size) and runs at 10 uA. VTH was set half a step above DET at the typical knee from the typical staircase. The follower drops of detector and replica agree within 4 mV at all three corners, but the replica's crest does not follow the knee crest (33 mV high at ss, 18 mV high at ff), so the row is met at tt only and is listed as pending.
     - Calibration bench, every corner, printing ``det_minus_vth_mv`` at the knee code: -1.7 mV at tt, -28.9 mV at ss, -12.3 mV at ff.
   * - DR3
     - Tuning at ss with capacitors high. The MIM capacitor moves by about 12%, so a fixed bank near two thirds of the tank leaves no margin at the high end.
     - serious
     - The fixed MIM bank is 0.9 pF differential, about half of the smallest tank. K_VCO is given in the README.
     - Tuning bench, every corner (``f_low_ghz``, ``f_high_ghz``, ``kvco_mhz_per_v``).
   * - DR4
     - Search and tuning with AC-coupled varactors. Quiet bias resistors give microsecond time constants, so the common-mode step at enable and the tuning steps leave the gates unsettled.
     - serious
     - The varactor gates are DC-coupled to the tank. Each VCTRL end of the tuning bench starts from its own operating point at the searched code.
     - Tuning bench. The oxide row covers the DC-coupled gates.
   * - DR5
     - High codes at ff. A source switch degenerates only the tail side of the mirror, so the upper steps shrink and the knee moves toward code 30.
     - serious
     - The drain switch of DR1 leaves the source undegenerated. The DAC's reference current steps by 8.1 uA at every code at tt. The tail device itself leaves saturation at high codes once the tank swing takes its headroom, most at ss, so the tail current compresses there.
     - Calibration staircase, every corner, tail current for each code (``dac_step_error_lsb``: 0.75 LSB at tt, 0.83 at ss, 0.62 at ff, all from the compression above the knee).
   * - DR6
     - Longest CI run. At 2 to 4 CPU-minutes a simulated microsecond the plan came to 170 to 350 CPU-minutes.
     - serious
     - A staircase of 100 ns a code with FAST held, circuit faults aimed at the start-up row, and a CPU table for each bench in the README.
     - The README's CPU table.
   * - DR7
     - Last bit. When the LSB trial is rejected, the code falls on the same edge as FAST, so the last step settles through the slow filter inside the window of ``amp_v`` and ``idd_ma``.
     - minor
     - FAST falls 3 cycles after the final code, and DONE still rises at cycle 43.
     - Logic bench (FAST timing checked for every knee code) and system bench (``gate_drift_mv``, tail gate 200 ns after DONE against its mean in the window).
   * - DR8
     - Oxide at ff, 1.98 V. Every rail-driven gate already sits at 1.98 V, so a Miller bump on any edge fails the row.
     - minor
     - The switch nets carry about 1 pF of MIM capacitance, and the EN, FAST and CMP_CLK inputs are slowed to about 1 ns before their interface buffers. The worst device at ff was 2.026 V before these changes and 1.986 V after. The row stays pending.
     - Stress bench, every corner, printing the device and terminal pair behind the maximum.
   * - DR9
     - A deck without a kick may never start, and the search would then keep every bit.
     - minor
     - Every whole-VCO deck applies the same 1 mV differential kick from the fixture, and the analog top has CODE and FAST as ports for the staircase.
     - Fixture of every whole-VCO bench. The run without the kick is not recorded yet.
   * - DR10
     - FAST settling against filter noise. At code 0 the reference diode's conductance limits the gate node, and a resistor quiet enough at 1 MHz is several megohm.
     - minor
     - The filter is 100 kohm with about 20 pF, and the FAST switch shorts the resistor during the search. The tail's ``.noise`` at 1 MHz waits for the model.
     - Not run yet (model).
   * - S1
     - The searched code depends on VCTRL during the search. The tank's parallel resistance follows frequency squared, so the knee current moves with VCTRL, and the loop filter can hold VCTRL anywhere in its range at enable.
     - serious
     - The synthesizer must hold VCTRL at 0.9 V, with its loop open, from the rise of EN until DONE. The rule is in the port table of the README.
     - System bench at tt with VCTRL held at 0.2 V and at 1.6 V through the search (one run each, outside CI): code 31 and code 12, against 14 at 0.9 V.
   * - S2
     - Mismatch of the detector followers and the threshold replica is neither budgeted nor simulated. DET moves only a few millivolts per code at the knee, so a few millivolts of follower mismatch move the searched code.
     - serious
     - The combined offset is budgeted at half the smallest code step near the knee (1.5 mV sigma), and a 30-sample fixed-seed run measures it. It is missed at about 7 mV sigma, set by the 1 um2 followers, and the row is pending.
     - Tracking bench (30 samples, tt) and comparator bench (30 samples, tt).

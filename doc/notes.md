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

## Start-up overshoot

At code 0 and tt the envelope overshoots its settled value by 17% about 20 ns after enable and settles within 60 ns (start-up run at tt, schematic). It is damped, so the start-up measurement takes only an overshoot beyond 50% as squegging. The settled amplitude still comes from two late windows that must agree within 1%.

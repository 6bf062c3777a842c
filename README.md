# 2.4 GHz calibrated LC VCO in SKY130

A complementary cross-coupled LC VCO for the frequency synthesizer of a low-power Bluetooth transceiver, on the SKY130 process. A start-up search sets its tail current at the knee between the current-limited and the voltage-limited regimes, where phase noise per unit of current is best. The search runs in SystemVerilog logic at 50 MHz and sets a 5-bit tail-current code within 1 us of enable. The circuit is hand-written SPICE on the kit's devices, and every block is simulated as transistors with the logic acting through `d_cosim`.

## Block diagram

```
                     VDD
                      |
                 xcp: PMOS pair (lvt)
      OUTP -----------+-----------+----------- OUTN
        |     coil 2 nH, 3.07 ohm (model, off the core)     |
        |     varactor: nfet_01v8 on the tank + 0.9 pF MIM -- VCTRL
        |          xcp: NMOS pair (lvt)                      |
        |                     | TAIL (MIM)                   |
        |   tail: EN switch in the drain, 1:20 mirror,       |
        |         100 kohm / 20 pF filter, FAST bypass       |
        |                     | REF                          |
        |   tail_dac: 50 uA floor + 5 binary units <-- bias <-- IREF 10 uA
        |
   peak_det: lvt followers, 2 pF hold -- DET --> strongarm <-- VTH -- threshold: replica
                                                    | CMP
   CLK, RST_N, EN, CAL_EN --> cal_sar.sv --> CODE[4:0], FAST, CMP_CLK, DONE
```

Each leaf is one subcircuit in `spice/` (`xcp`, `tail`, `tail_dac`, `bias`, `varactor`, `peak_det`, `threshold`, `strongarm`, `coil`). The analog top `spice/vco.spice` wires them with the kit's interface cells, and `spice/wires.spice` holds the estimated wire loads. The search logic is `rtl/cal_sar.sv`.

## Results

All figures are from the schematic (no layout is drawn yet), in the run `signoff run signoff/vco.toml` of the commit that carries this table. The model and the flow are not built, so their rows are not measured.

RESULTS_TABLE

Rows that are not met are listed, with their best figure and the reason, in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make typical` | runs the whole VCO at tt_027C_1v80 with the search acting, and prints its figures |
| `make check` | builds the cosimulated logic and the gm/ID tables, runs the tests, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45, Icarus Verilog 13, Yosys, and Python 3.11 with NumPy and pytest (`requirements.txt`), with the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs what is missing and calls `make check`.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one domain, logic included |
| OUTP, OUTN | analog | tank nodes | the divider's input cell is the load |
| VCTRL | analog in | 0.2 to 1.6 V | varactor source and drain. The synthesizer must hold VCTRL at 0.9 V, with its loop open, from the rise of EN until DONE |
| IREF | analog in | 10 uA sunk | the IP is off without it |
| EN | digital in | | closes the tail switch and starts a search on every rise |
| CAL_EN | digital in | | low holds code 0 |
| CLK | digital in | 50 MHz | search clock |
| RST_N | digital in | | asynchronous reset of the logic |
| DONE | digital out | | the code is set and held |

The searched code depends on VCTRL during the search, because the tank's parallel resistance follows the square of frequency. At tt the search returned code 31 with VCTRL held at 0.2 V and code 12 with 1.6 V, against 14 at 0.9 V (system bench at tt_027C_1v80, one run each, outside CI).

## Operation

With IREF applied and EN low, the bias, the DAC and the filtered tail gate are settled and the tail's drain switch is open. The detector's hold node is cleared while EN is low. EN closes the switch and raises FAST through the interface buffers, whatever CAL_EN is, so the filter resistor is bypassed while the code moves. The logic synchronizes EN in two flip-flops and searches from the most significant bit. For each bit it sets the trial code, waits, strobes the comparator for one cycle, and keeps the bit if DET is below VTH. The first bit takes 9 cycles and the other four take 8, so DONE rises at cycle 43 (860 ns). FAST falls 3 cycles after the final code, and the comparator clock stops. With CAL_EN low, code 0 is held and FAST falls 8 cycles after EN. EN low at any time opens the tail switch and clears the logic, and the next rise searches again.

VTH is set half a code step above DET at the knee code of the typical corner, so the search, which rounds down, lands on the knee.

## Datasheet

DATASHEET_TABLE

![Amplitude, DET and VTH against code at tt](doc/staircase_tt.png)

## CPU time of the benches

Each bench was run once at tt_027C_1v80 through `signoff sim` on 8 cores, one ngspice thread a run.

CPU_TABLE

## Files

| folder | contents |
|---|---|
| `spice/` | leaf subcircuits, the analog top and the wire loads |
| `rtl/` | search logic and its `d_cosim` wrapper |
| `benches/` | ngspice decks and the command benches that run them |
| `vcolib/` | measurement code (waveform reader, amplitude and frequency, start-up, staircase, knee, oxide stress) |
| `tests/` | tests of the measurement code, the logic's testbenches, test cases and planted faults |
| `tools/` | gm/ID table generator (`make gmid`) and the plot generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

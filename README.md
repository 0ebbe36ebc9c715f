# imasar

imasar is a 10-bit, 250 kS/s successive-approximation ADC for a general-purpose microcontroller, in SKY130 on one 1.7 to 1.9 V supply from -40 to 85 C. Its DAC is two identical 32-segment res_high_po strings across a 1.5 V reference, each tapped by a transmission-gate tree. A switched-capacitor input of 33 equal MIM units adds the two taps with a 32:1 weight at the comparator's floating node Vx:

    Vx = VCOM + (32/33)(VMSB - Vin) + (1/33)VLSB

Every unit of both strings is the same sub-resistor carrying the same voltage, so the resistors' voltage coefficient cannot skew the LSB span against the MSB step. The input is sampled through a bootstrapped switch, whose gate a capacitor holds at vin + vdd, and Vx and its replica vxr are reset through a matched pair of bootstrapped switches, so the held charge follows vin within about 2.5 ns at every input level and corner, nearly the same lag at every level. The comparator is a differential preamp with diode loads and a PMOS-input StrongARM latch, and its other input is the replica node vxr, so that most of the reset injection and kickback is common mode. Conversion control is SystemVerilog synthesised onto sky130_fd_sc_hd, and the 4 MHz clock comes from the bench. One conversion takes 16 clocks.

Each string hangs from a feed cell that selects the full scale: vrefh (range 0, 0 to 1.5 V) or vdd (range 1, 0 to vdd, ratiometric to the supply), with break-before-make between the two pfet feeds. Power-down opens an nfet footer at the bottom of each string, turns off the preamp's bias, stops the latch clock and clk_sar in a kit clock-gate cell, and holds the SAR in its idle state.

```
 vrefh, vdd ──> imasar_feed   imasar_feed <── range, pd
                    │              │
             imasar_string   imasar_string
             (MSB, t0..t31)  (LSB, t0..t31)
                    │              │
            imasar_tap_tree imasar_tap_tree <── code[9:5], code[4:0]
                    │ msb          │ lsb
 vin ──> imasar_switches ──> pm, pl ──> imasar_cap_array ──> vx, vxr
 vcom ─>       ^                                              │
               │ rst, boost, smp, cnv                imasar_preamp
        imasar_clockgen <── clk, pd, sample, track           │
           │ clk_sar, lclk ─────────────────────────> imasar_latch
           v                                                  │ comp
        imasar_sar (rtl/imasar_sar.sv) <── pd, range ─────────┘
           │
           └──> data[9:0], done
```

## Results

The string and the capacitor array are drawn by klayout.db scripts in layout/ and signed off as analog cells, and every bench that includes them simulates their extracted netlists (capacitance only). The other blocks are transistor-level schematics in spice/. In the convert bench the SAR logic runs as rtl/imasar_sar.sv in Icarus inside the ngspice transient, while the clock generator, the trees' predecode and every analog block stay on transistors, and the logic's own supply current comes from a transistor run of its synthesised gate netlist. The real-number model, model/imasar_model.sv, takes its parameters from block runs at the same corner and sample (taps, plate weights, comparator offset, plate settling, sampling delay, comparator and kT/C noise) and runs a code-density ramp and a 1024-point sine in Icarus. The reference manual is [doc/datasheet.rst](doc/datasheet.rst). The figures below come from `signoff run` in one clean-clone run of `.ci/run` (commit 2f0170c, SIGNOFF PASS on every configuration; its time and that of a run on two cores are in the design notes), and each names its bench and whether it comes from the schematic, the extracted layout or the model.

| Figure (limit of the specification) | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| code minus ideal code, eight inputs (1.5 LSB at tt, 2 LSB at every corner) | 0 | 0 | 0 | 0 | convert, schematic with extracted string and array |
| model code minus transistor code, eight inputs (1 LSB at tt) | 0 | | | | convert, model from block runs, nominal devices, no noise |
| supply current, vdd and vrefh, logic included (500 uA at tt) | 187 uA | | | | convert, as above, with the gate netlist's run at tt |
| worst MSB step against 32 LSB steps, mean plus 3 sigma of 30 samples (0.4 LSB) | 0.239 LSB | 0.236 LSB | 0.235 LSB | 0.243 LSB | boundary, extracted string and array |
| comparator noise at vin (0.25 LSB rms at ss_hot) | | | 0.153 LSB | | noise, schematic preamp and latch, extracted array, an estimate from .noise |
| missing codes, five samples (0) | 0 | 0 | 0 | 0 | model |
| DNL of largest magnitude, five samples (0.7 LSB) | -0.39 | +0.44 | -0.39 | +0.45 | model |
| INL after a two-point fit, five samples (1.5 LSB) | -0.34 | +0.40 | +0.30 | -0.34 | model |
| SNDR, near-Nyquist sine, worst of five samples (58 dB, stretch) | 60.7 dB | 60.9 dB | 60.2 dB | 60.2 dB | model |
| failures of the SAR testbench around the model (0) | 0 | | | | logic, RTL and model in Icarus |
| unknown SAR outputs after reset (0) | 0 | | | | logic, RTL in Icarus |
| route violations, setup and hold slack at slow and fast with a 5% derate (0, 0 ns, 0 ns) | 0, 3.35 ns, 0.25 ns | | | | flow, the kit's stock OpenROAD flow |

The project's own rows, from the same run. The sampling network's come from the bench lag (schematic switches and preamp, extracted array, ramps of 0.59 V/us through 1 kOhm at five levels from 0.1 to 1.4 V), the range-1 and wake-up rows from convert and the idle rows from idle (schematic, with extracted string and array, and the SAR's gate netlist on transistors in idle):

| Own row (own limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lag of the held charge behind vin, worst level (5 ns) | 2.13 ns | 2.43 ns | 3.03 ns | 1.81 ns |
| largest lag less the smallest (1.5 ns) | 0.025 ns | 0.033 ns | 0.043 ns | 0.018 ns |
| static error of the sampled value (0.1 LSB) | 0.0001 LSB | 0.0000 LSB | 0.0003 LSB | 0.0002 LSB |
| settling of pm at the decisions, worst tap near 1 V (0.25 LSB) | 0.0001 LSB | 0.176 LSB | 0.0001 LSB | 0.0002 LSB |
| range 1, code minus floor(1024 vin / vdd) at 5 %, 511.5/1024 (tt) and 95 % (1.5 LSB at tt, 2 LSB elsewhere) | 0 | 0 | 0 | 0 |
| range 1, supply current, logic included (500 uA) | 213 uA | | | |
| range 1, Vx's distance from the nearer rail (0 V) | 0.184 V | 0.123 V | 0.118 V | 0.156 V |
| range 1, comparator noise at vin, an estimate from .noise (0.25 LSB rms) | | | 0.135 LSB | |
| idle current in power-down, vdd and vrefh, either range (1 uA at tt, 5 uA at ff_hot) | 0.039 uA | | | 2.05 uA |
| first conversion after pd falls, 0.7492676 V (1 LSB) | | 0 | | 0 |

The drawn cells carry rows of their own, which the project sets:

| Cell | Row (own limit) | tt | ss_cold | ff_hot | Area | Wiring capacitance | Run |
|---|---|---|---|---|---|---|---|
| imasar_string | largest difference between the drawn steps' wiring and contact resistance (0.02 LSB) | 0.000 LSB | | | 47,549 um2 | 392 fF | string_steps, drawn layout |
| imasar_cap_array | LSB weight against 1/32 of the MSB weight, from Vx - vxr (0.1 LSB) | -0.011 LSB | -0.009 LSB | -0.013 LSB | 3,979 um2 | 287 fF | array_ratio, extracted |

With nominal devices the first transition lies 0.21 to 0.26 LSB above its ideal place at every corner (`offset_static_lsb` of `signoff sim signoff/imasar.toml model --samples 0`), so every code-centre input keeps at least 0.24 LSB. Seven planted faults are caught: the preamp pair drawn too long (comparator noise), a pl strap beside Vx in the array's layout (boundary step), a tree pfet drawn at a tenth of its width (plate settling), data loaded while the code holds the bit-0 trial and the pd synchroniser moved from the asynchronous clear to a synchronous abandon (logic failures), the boost capacitor's bottom plate pulled down on the wrong phase (held-charge lag), and the range-1 feed drawn at the minimum length, which leaks from vdd into vrefh (idle current at ff_hot). The figure below is one conversion of 0.6569824 V (code 448) at tt from the convert bench in the clean-clone CI run of commit 2f0170c, drawn by `scripts/plot_convert.py`: pm rests on the tap of code 512 in the idle state until the input switch closes at clk_sar edge 1 (see the datasheet's timing table), and follows vin until sampling ends at edge 5. The model's DNL and INL, its spectra and the two layouts are in the datasheet.

![One conversion at tt](doc/convert_tt.png)

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises the SAR, writes its netlist, and converts the eight inputs of the specification at tt on transistors, printing vin, code and ideal code |
| `make test` | the unit tests of the measurement scripts, the SAR testbench in Icarus, and `signoff run` on every configuration in signoff/ |
| `make layout` | writes the GDS of the drawn cells into build/gds |
| `make model CORNER=ss_cold` | the model's block runs and records at one corner, five samples |
| `make flow` | the SAR logic through the kit's stock OpenROAD flow, in build/flow |
| `make runs` | the design runs outside CI (comparator operating point, latch resolution, plate settling, clock generator timing) |
| `make crossings` | each block's shortest bench at the crossings that the ranges allow, and convert at the ends of the range |
| `make edges` | the conversion at ss_cold that once lost clk_sar edges, and its first 2.5 us against a 0.2 ns maximum step, edge by edge |
| `make bootstrap` | the bootstrapped switches' runs: conversions with empty boost capacitors, after 1 ms of idle and back to back, terminal voltages and gate droop, and the reset injection |
| `make modes` | the string feeds and power-down outside CI: one-device runs of the feeds, range changes each way, and the idle current at ff, 1.7 V, 85 C |
| `make cost` | one conversion at tt with ngspice's account of its time points, iterations and time |
| `make packages` | checks that `python3` and `$(PYTHON)` import every package of `requirements.txt`, and installs them with pip when one is missing; every target that simulates runs it first |

The test command of this project is `make test`; `.ci/run` installs what it needs and runs it, then prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every figure against the specification's limits in `signoff/imasar.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. signoff runs KLayout, Magic and netgen for the drawn cells' DRC, LVS and extraction. The project also needs ngspice with XSPICE and its Icarus co-simulation library (ivlng), Yosys (the SAR is read by its own SystemVerilog reader), Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with the packages of `requirements.txt` (numpy, pytest and the klayout module), and the SKY130 kit under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd). `scripts/plot_convert.py` and `scripts/plot_model.py` use matplotlib.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, ground |
| vrefh, vrefl | input | 1.5 V and 0 V reference; the strings draw about 130 uA |
| vcom | input | 0.9 V for the reset of vx and vxr; it carries no DC current, only the charge that lifts the reset switches' bootstrap at each sampling |
| vin | input | 0 to 1.5 V |
| clk | input | 4 MHz, 50% duty |
| rst_n | input | asynchronous reset, active low |
| start | input | conversions run back to back while high |
| range | input | full scale, 0 for vrefh and 1 for vdd (code floor(1024 vin / vdd)); static, changed while start is low |
| pd | input | power-down, active high, asynchronous; the first done after pd falls comes at the 18th clk_sar edge |
| data[9:0] | output | result, valid from the clk_sar edge that raises done |
| done | output | high for one clock when data holds a new result |

## Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, the converter without its logic `imasar_core.spice` with the estimated wire loads, and the parent `imasar.spice` |
| layout/ | one klayout.db script for each drawn cell |
| rtl/, tb/ | SAR logic, its self-checking testbenches (with a comparator stand-in, and around the model), the model's record testbench, and the wrapper that the convert bench co-simulates |
| model/ | the real-number model of the converter |
| flow/ | the OpenROAD flow's configuration, constraints and run script for the SAR logic |
| scripts/ | SAR synthesis script, netlist writer, string netlist generator, conversion and layout plots |
| benches/ | signoff benches (ngspice decks) and their measurement scripts |
| runs/ | design runs outside CI and their configurations |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement scripts, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design notes and the design review table |

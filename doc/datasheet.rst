imasar datasheet
================

imasar is a 10-bit, 250 kS/s successive-approximation ADC for a general-purpose microcontroller, in SKY130 on one 1.7 to 1.9 V supply from -40 to 85 C. Its DAC is two identical 32-segment res_high_po strings across a 1.5 V reference, each tapped by a transmission-gate tree. A switched-capacitor input of 33 equal MIM units adds the two taps with a 32:1 weight at the comparator's floating node Vx::

    Vx = VCOM + (32/33)(VMSB - Vin) + (1/33)VLSB

Every unit of both strings is the same sub-resistor carrying the same voltage, so the resistors' voltage coefficient cannot skew the LSB span against the MSB step, and no missing code appears at an MSB boundary. The input is sampled through a bootstrapped nfet, whose gate a MIM capacitor holds at vin + vdd while it samples, so its resistance does not depend on vin. Vx and the comparator's other input, a replica node vxr, are reset to vcom through two matched nfets boosted by one driver. The comparator is a differential preamp with diode loads and a PMOS-input StrongARM latch. Conversion control is synthesised SystemVerilog on sky130_fd_sc_hd. One conversion takes 16 cycles of the 4 MHz clock.

Block diagram
-------------

::

   vrefh --+---------------+
           |               |
     imasar_string   imasar_string
     (MSB, t0..t31)  (LSB, t0..t31)
           |               |
    imasar_tap_tree  imasar_tap_tree <-- code[9:5], code[4:0]
           | msb           | lsb
   vin --> imasar_switches --> pm, pl --> imasar_cap_array --> vx, vxr
   vcom -->       ^                                            |
                  | rst, boost, smp, cnv                 imasar_preamp
           imasar_clockgen <-- clk, sample, track              |
              | clk_sar, lclk ---------------------------> imasar_latch
              v                                                | comp
           imasar_sar <----------------------------------------+
              |
              +--> data[9:0], done

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, ground
   * - vrefh, vrefl
     - input
     - 1.5 V and 0 V reference. In range 0 the two strings draw about 130 uA from vrefh, in range 1 about 160 uA from vdd.
   * - vcom
     - input
     - 0.9 V for the reset of vx and vxr. It carries no DC current, only the charge that lifts the reset switches' bootstrap at each sampling.
   * - vin
     - input
     - 0 to 1.5 V in range 0, 0 to vdd in range 1
   * - clk
     - input
     - 4 MHz, 50 % duty
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - conversions run back to back while high
   * - range
     - input
     - full scale: 0 for vrefh (1.5 V), 1 for vdd, where a code is floor(1024 vin / vdd). Static, changed while start is low
   * - pd
     - input
     - power-down, active high, asynchronous
   * - data[9:0]
     - output
     - result, valid from the clk_sar edge that raises done
   * - done
     - output
     - high for one clock when data holds a new result

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Supply vdd
     - 1.7 to 1.9 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Reference vrefh - vrefl
     - 1.5 V
     - every figure assumes 1 Ohm in each reference lead
   * - vcom
     - 0.9 V
     - through at most 1 kOhm
   * - Clock
     - 4 MHz, 50 % duty, edges of 1 ns
     - 250 kS/s
   * - Source impedance at vin
     - 1 kOhm
     - every figure assumes it
   * - rst_n, start
     - change at the falling edge of clk
     - the flow's timing assumes this (see Timing)
   * - range, pd
     - asynchronous
     - see Power-down and Input ranges

Timing
------

A conversion is 16 clocks. The SAR registers are clocked by clk_sar, which is clk delayed by td (6.6 ns at ff_hot to 16 ns at ss_cold). The latch decides at each rising edge of clk, and the SAR reads the decision td later.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - clk_sar edge
     - Action
   * - 0
     - data takes the finished code and done rises, if a whole conversion has completed since reset or since start rose. Sampling begins and the code presets to 512.
   * - 1 to 4
     - The input is sampled onto the MSB plate through the bootstrapped switch, and Vx and vxr are held at vcom through the boosted reset switches.
   * - 5
     - Sampling ends. The sampling instant is the fall of rst and of the reset switches' boost, shortly after this edge. The input switch opens next, then the MSB tap reaches the plate.
   * - 6 to 15
     - Bits 9 to 0 are taken from the comparator. code[9:5] drives the MSB tree and code[4:0] the LSB tree.

Reset, and start held low, put the converter in its idle state with done low: Vx and vxr are held at vcom by small transmission gates, the input switch is open, the boost capacitors charge, and the MSB plate rests on the tap of code 512. The input switch closes only in the sampling steps of a conversion, so the first conversion after reset, or after any time in idle, samples with full boost. In a first conversion after start rises sampling lasts four clocks, from edge 1 to edge 5. The first done after reset comes at the edge 0 that follows one whole conversion, 16 clocks after reset is released with start high. start falling in mid-conversion abandons that conversion without a done. The SAR logic's flow (below) assumes that rst_n and start change at the falling edge of clk. A source that drives them from the rising edge of clk would race clk_sar.

Input ranges
------------

range selects the voltage across both strings. In range 0 each string hangs from vrefh through a pfet feed, and in range 1 from vdd through a second feed, so the converter becomes ratiometric to the supply with an LSB of vdd/1024 (1.66 to 1.86 mV). Both strings always carry the same voltage, so the boundary between MSB segments is as exact in either range. The feed that is not chosen is off, and the change from one feed to the other is break-before-make: the feed turning off stops conducting before the other turns on, about 30 to 43 ns after range changes. range is registered on every clk_sar edge, and a conversion during which range changes is abandoned without done and begins again with sampling, so no result mixes the two ranges. A change after edge 15 lets that conversion's done through, because all its bits were taken before the change.

Power-down
----------

pd forces the converter into its idle state at once, as rst_n does, except that data keeps the last result. It opens the footers at the bottom of both strings, so the strings float up to their feeds and draw nothing, turns off the preamp's bias, and stops lclk and clk_sar in a kit clock-gate cell, so the latch, the delay cells and the logic draw nothing while clk runs. A conversion interrupted by pd gives no done. The gate takes pd only while clk is low, and the SAR leaves its idle state through a two-flip-flop synchroniser on clk_sar, so after pd falls with start high the first two clk_sar edges stay idle, sampling runs from the third to the sixth, and the first done comes at the 18th clk_sar edge after pd falls. The strings, the preamp's bias and the boost capacitors, which charge in the idle state, are settled by then. pd rising within a flip-flop's setup time of an edge 0 can cut done short and leave data mixed, so data is valid only after a done that lasted a whole clock.

Performance
-----------

Every figure below names its bench and what it was simulated on. Schematic means transistor-level blocks with the drawn string and array extracted (capacitance only). Model means the real-number model, model/imasar_model.sv, with parameters from block runs at the same corner and sample. Five samples are five fixed mismatch seeds. The figures are from ``signoff run`` in the clean-clone CI run of commit 5f2c7f3.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Figure (limit of the specification)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
   * - Code minus ideal code, eight inputs from 5 % to 95 % of full scale (1.5 LSB at tt, 2 LSB at every corner)
     - 0
     - 0
     - 0
     - -1 (one input)
     - convert, schematic, nominal devices
   * - Model code minus transistor code, eight inputs (1 LSB)
     - 0
     -
     -
     -
     - convert, model from block runs with nominal devices and no noise
   * - Supply current, vdd and vrefh, logic included (500 uA at tt)
     - 190 uA
     -
     -
     -
     - convert, schematic, with the gate netlist's own run
   * - Missing codes (0)
     - 0
     - 0
     - 0
     - 0
     - model, five samples, code-density ramp
   * - DNL, largest magnitude (0.7 LSB)
     - -0.39 to +0.33
     - -0.56 to +0.39
     - -0.44 to +0.33
     - -0.44 to +0.45
     - model, five samples
   * - INL after a two-point fit, largest magnitude (1.5 LSB)
     - -0.30 to +0.33
     - -0.41 to +0.48
     - -0.31 to +0.34
     - -0.35 to +0.35
     - model, five samples
   * - SNDR, near-Nyquist sine, 1024 points (58 dB, stretch)
     - 60.4 to 60.8 dB
     - 60.9 to 61.1 dB
     - 60.4 to 60.8 dB
     - 59.8 to 60.3 dB
     - model, five samples
   * - ENOB
     - 9.74 to 9.81
     - 9.83 to 9.86
     - 9.74 to 9.81
     - 9.64 to 9.72
     - model, five samples
   * - Worst MSB step against 32 LSB steps, mean plus 3 sigma (0.4 LSB)
     - 0.239 LSB
     - 0.236 LSB
     - 0.235 LSB
     - 0.243 LSB
     - boundary, extracted string and array, 30 samples
   * - Comparator noise at vin (0.25 LSB rms at ss_hot)
     - 0.143 LSB
     - 0.125 LSB
     - 0.153 LSB
     - 0.164 LSB
     - noise at ss_hot, elsewhere the model's noise run (mean of five samples), schematic preamp and latch, an estimate from .noise
   * - Sampling (kT/C) noise at vin
     - 0.075 LSB
     - 0.065 LSB
     - 0.081 LSB
     - 0.084 LSB
     - model, from the capacitance at Vx

The transistors convert the eight inputs to 51, 192, 319, 448, 511, 608, 767 and 972, the ideal codes, at tt, ss_cold and ss_hot, and the model does so at tt. At ff_hot 0.0754395 V reads 50, one below its code, and the other seven are exact: the offset error there with nominal devices is +0.68 LSB, so the first transition lies at 1.68 LSB and a code centre 0.18 LSB below the next transition up reads one low (see below).

DNL is measured on a ramp of 18 hits a code that includes the comparator and sampling noise, so part of it is the scatter of the hit counts (one hit is 0.056 LSB).

Offset and gain error
~~~~~~~~~~~~~~~~~~~~~

Offset and gain are untrimmed. Offset error is the first transition's distance from 1 LSB, positive when the codes read low, and gain error the span from the first to the last transition against 1022 LSB, both from the model's ramp. The systematic figure comes from the model with nominal devices (``signoff sim signoff/imasar.toml model --samples 0`` at each corner), and the 3 sigma figure from the mean and standard deviation of the five samples of the CI run, which is a coarse estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Offset error, nominal devices
     - +0.54 LSB
     - +0.40 LSB
     - +0.27 LSB
     - +0.68 LSB
   * - Offset error, mean and 3 sigma of five samples
     - 0.47 +- 6.44 LSB
     - 0.23 +- 6.75 LSB
     - 0.05 +- 6.56 LSB
     - 0.61 +- 6.37 LSB
   * - Gain error, nominal devices
     - -0.34 LSB
     - -0.32 LSB
     - -0.31 LSB
     - -0.32 LSB
   * - Gain error, mean and 3 sigma of five samples
     - -0.25 +- 0.19 LSB
     - -0.23 +- 0.14 LSB
     - -0.23 +- 0.21 LSB
     - -0.29 +- 0.24 LSB

The offset comes mostly from the comparator. The reset injection that vxr does not cancel makes the codes read 0.35 LSB low at tt, 0.21 LSB at ss_cold and 0.36 LSB at ff_hot with nominal devices (run reset_injection, with the core's 5 fF loads on Vx and vxr and the input through 1 kOhm). The random part is mostly the preamp's mismatch: run preamp_offset gives 2.05 mV rms at the preamp's input over 30 samples at tt, 1.6 LSB of input, and the five samples of the model split into -1.78 to +2.76 LSB from the preamp, -1.39 to +0.54 LSB from the latch behind the preamp's gain and +0.11 to +0.62 LSB from the reset injection at tt, in the offset error's sign (the model's offset deck rerun with its nodes saved). Five samples give only a coarse 3 sigma figure. The gain error comes from the 1 Ohm and 0.5 Ohm in each reference path, which carry the strings' current.

Input bandwidth
~~~~~~~~~~~~~~~

The converter holds the array's charge at the fall of rst, so a moving input is sampled a little late: through the 1 kOhm source, the input switch and the reset switch of Vx, which carries the array's tracking current. Bench lag reads the held Vx - vxr against ramps of 0.59 V/us, the steepest slope of a full-scale sine near Nyquist, at five levels from 0.1 to 1.4 V, each crossed rising and falling, with the MSB tap at each level in the hold so that Vx sits near vcom as at a decision. The difference of a level's two samplings gives its lag, and their mean the static error of the sampled value.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Lag of the held charge behind vin, worst level (5 ns, the project's own row)
     - 1.71 ns
     - 2.09 ns
     - 2.45 ns
     - 1.36 ns
   * - Largest lag less the smallest over the five levels (1.5 ns, the project's own row)
     - 0.026 ns
     - 0.035 ns
     - 0.044 ns
     - 0.015 ns
   * - Static error of the sampled value over the five levels (0.1 LSB, the project's own row)
     - 0.0005 LSB
     - 0.0003 LSB
     - 0.0021 LSB
     - 0.0013 LSB
   * - Lag of the MSB plate alone
     - 1.19 to 1.21 ns
     - 1.37 to 1.40 ns
     - 1.45 to 1.49 ns
     - 1.02 to 1.06 ns

The bootstrapped switches keep the lag nearly independent of the input level, so it delays a moving input without distorting it. The model applies the lag at each level as its sampling delay. Each further kOhm of source impedance lengthens the lag by about 1.0 ns at tt and 1.2 ns at ss_hot (bench lag with 2 kOhm in place of 1 kOhm, run outside CI: 2.73 ns and 3.61 ns at the worst level), so the 5 ns row holds up to about 3 kOhm at every corner.

.. image:: model_linearity_tt.png
   :alt: DNL and INL of the model at tt, sample 3

DNL and INL of the model at tt, sample 3 (run model, tt, in the clean-clone CI run of commit 5f2c7f3, drawn by ``scripts/plot_model.py``).

.. image:: model_spectrum_tt.png
   :alt: Spectrum of the model at tt, sample 3

Spectrum of the 1024-point record at tt, sample 3 (run model, tt, same run), 511 cycles.

.. image:: model_spectrum_ss_cold.png
   :alt: Spectrum of the model at ss_cold, sample 1

Spectrum at ss_cold, sample 1 (run model, ss_cold, same run). In the first release the sampling delay near 0.98 V folded distortion around the signal here, and the SNDR was 42.5 to 44.1 dB.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area
     - Source
   * - imasar_string (two placed)
     - 47,549 um2 each
     - drawn layout, layout/imasar_string.py
   * - imasar_cap_array
     - 3,979 um2
     - drawn layout, layout/imasar_cap_array.py
   * - imasar_sar
     - 3,498 um2 die, 1,707 um2 of cells
     - the kit's stock OpenROAD flow, 178 standard cells
   * - trees, switches, preamp, latch, clock generator
     - not drawn
     - schematic only

.. image:: imasar_string.png
   :alt: imasar_string layout

imasar_string: 32 segments of four sub-resistors, with a dummy pair at each end.

.. image:: imasar_cap_array.png
   :alt: imasar_cap_array layout

imasar_cap_array: 66 units in common centroid inside a ring of dummies.

SAR logic
---------

rtl/imasar_sar.sv holds 28 flip-flops, one of them for track. Through the kit's stock OpenROAD flow with a 250 ns clock, the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty files and a 5 % derate, it routes with no violation, with a worst setup slack of 3.76 ns and a worst hold slack of 0.29 ns (run flow). Its constraints give comp only 5.5 ns before the clk_sar edge that reads it, as at ff_hot. Its testbench around the model passes every case with no failure, and its reset test in Icarus finds no unknown output (run logic).

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Published design
     - imasar
     - Reason
   * - 12 bits, 312.5 kS/s, 0.13 um
     - 10 bits, 250 kS/s, SKY130
     - the microcontroller's need and its process
   * - 5 V analog and 1.55 V logic supplies
     - one 1.7 to 1.9 V supply, 1.5 V reference
     - the platform has one supply
   * - 6 + 6 bit segmentation with a 4:1 resistor and 16:1 capacitor ratio
     - 5 + 5 bits, two identical strings and a 32:1 capacitor ratio
     - every unit carries the same voltage, so the voltage coefficient cannot skew the boundary between MSB segments
   * - input resampled for each bit
     - one sample held on the array for all 10 bits
     - a moving input converts as one sample
   * - single-ended comparator input
     - replica node vxr on the comparator's other input
     - reset injection and kickback become common mode
   * - level shifter and clock divider
     - one 4 MHz clock from the bench
     - one supply, 16 clocks per conversion

Known limitations
-----------------

At ff_hot 0.0754395 V reads 50 for 51 with nominal devices, because the offset error there is +0.68 LSB and the eight inputs sit at code centres. At tt the offset error with nominal devices is +0.54 LSB, a little over the 0.5 LSB that the design plan allots to it, while the codes at tt are exact. The code rows allow 2 LSB at every corner, so it meets them. The comparator's random offset is about 1.6 LSB rms from the preamp alone (run preamp_offset, 30 samples at tt), and the offset is untrimmed. The input range from 0 to vdd, power-down and the calibration of the MSB step are not built yet, and stand in ``signoff/pending``.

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

A conversion is 16 clocks. The SAR registers are clocked by clk_sar, which is clk delayed by td (6.2 ns at ff_hot to 15.2 ns at ss_cold). The latch decides at each rising edge of clk, and the SAR reads the decision td later.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - clk_sar edge
     - Action
   * - 0
     - data takes the finished code and done rises, if a whole conversion has completed since reset or since start rose. Sampling begins and the code presets to 512.
   * - 1 to 4
     - The input is sampled onto the MSB plate through the bootstrapped switch, and Vx and vxr are held at vcom through the boosted reset switches, which take them over from the idle state's transmission gates a few ns after edge 1.
   * - 5
     - Sampling ends. The sampling instant is the fall of the reset switches' boost, shortly after this edge. The input switch opens next, then the MSB tap reaches the plate.
   * - 6 to 15
     - Bits 9 to 0 are taken from the comparator. code[9:5] drives the MSB tree and code[4:0] the LSB tree.

Reset, pd, and start held low put the converter in its idle state with done low: Vx and vxr are held at vcom by small transmission gates, the input switch is open, the boost capacitors charge, and the MSB plate rests on the tap of code 512. The input switch closes only in the sampling steps of a conversion, so the first conversion after reset, or after any time in idle, samples with full boost. In a first conversion after start rises sampling lasts four clocks, from edge 1 to edge 5. The first done after reset comes at the edge 0 that follows one whole conversion, 16 clocks after reset is released with start high. start falling in mid-conversion abandons that conversion without a done. The SAR logic's flow (below) assumes that rst_n and start change at the falling edge of clk. A source that drives them from the rising edge of clk would race clk_sar.

Input ranges
------------

range selects the voltage across both strings. In range 0 each string hangs from vrefh through a pfet feed, and in range 1 from vdd through a second feed, so the converter becomes ratiometric to the supply with an LSB of vdd/1024 (1.66 to 1.86 mV). Both strings always carry the same voltage, so the boundary between MSB segments is as exact in either range. The feed that is not chosen is off, and the change from one feed to the other is break-before-make: the feed turning off stops conducting before the other turns on, about 30 to 43 ns after range changes. range is registered on every clk_sar edge, and a conversion during which range changes is abandoned without done and begins again with sampling, so no result mixes the two ranges. A change after edge 15 lets that conversion's done through, because all its bits were taken before the change.

Power-down
----------

pd forces the converter into its idle state at once, as rst_n does, except that data keeps the last result. It opens the footers at the bottom of both strings, so the strings float up to their feeds and draw nothing, turns off the preamp's bias, and stops lclk and clk_sar in a kit clock-gate cell, so the latch, the delay cells and the logic draw nothing while clk runs. A conversion interrupted by pd gives no done. The gate takes pd only while clk is low, and the SAR leaves its idle state through a two-flip-flop synchroniser on clk_sar, so after pd falls with start high the first two clk_sar edges stay idle, sampling runs from the third to the sixth, and the first done comes at the 18th clk_sar edge after pd falls. The strings, the preamp's bias and the boost capacitors, which charge in the idle state, are settled by then. pd rising within a flip-flop's setup time of an edge 0 can cut done short and leave data mixed, so data is valid only after a done that lasted a whole clock.

Performance
-----------

Every figure below names its bench and what it was simulated on. Schematic means transistor-level blocks with the drawn string and array extracted (capacitance only). Model means the real-number model, model/imasar_model.sv, with parameters from block runs at the same corner and sample. Five samples are five fixed mismatch seeds. The figures are from ``signoff run`` in the clean-clone CI run of commit 2f0170c.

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
     - 0
     - convert, schematic, nominal devices
   * - Model code minus transistor code, eight inputs (1 LSB)
     - 0
     -
     -
     -
     - convert, model from block runs with nominal devices and no noise
   * - Supply current, vdd and vrefh, logic included (500 uA at tt)
     - 187 uA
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
     - -0.39 to +0.44
     - -0.39 to +0.33
     - -0.44 to +0.45
     - model, five samples
   * - INL after a two-point fit, largest magnitude (1.5 LSB)
     - -0.34 to +0.33
     - -0.34 to +0.40
     - -0.29 to +0.30
     - -0.34 to +0.32
     - model, five samples
   * - SNDR, near-Nyquist sine, 1024 points (58 dB, stretch)
     - 60.7 to 61.0 dB
     - 60.9 to 61.2 dB
     - 60.2 to 60.6 dB
     - 60.2 to 60.5 dB
     - model, five samples
   * - ENOB
     - 9.80 to 9.85
     - 9.83 to 9.88
     - 9.70 to 9.78
     - 9.70 to 9.76
     - model, five samples
   * - Worst MSB step against 32 LSB steps, mean plus 3 sigma (0.4 LSB)
     - 0.239 LSB
     - 0.236 LSB
     - 0.235 LSB
     - 0.243 LSB
     - boundary, extracted string and array, 30 samples
   * - Comparator noise at vin (0.25 LSB rms at ss_hot)
     - 0.141 LSB
     - 0.123 LSB
     - 0.153 LSB
     - 0.162 LSB
     - noise at ss_hot, elsewhere the model's noise run (mean of five samples), schematic preamp and latch, an estimate from .noise
   * - Sampling (kT/C) noise at vin
     - 0.075 LSB
     - 0.065 LSB
     - 0.081 LSB
     - 0.084 LSB
     - model, from the capacitance at Vx

The transistors convert the eight inputs to 51, 192, 319, 448, 511, 608, 767 and 972, the ideal codes, at every corner, and the model does so at tt.

Range 1 and power-down are judged by rows of the project's own, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Figure (own limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
   * - Range 1, code minus floor(1024 vin / vdd) at 51.5, 511.5 (tt only) and 972.5 LSB of vdd (1.5 LSB at tt, 2 LSB elsewhere)
     - 0
     - 0
     - 0
     - 0
     - convert, schematic, nominal devices
   * - Range 1, supply current, logic included (500 uA)
     - 213 uA
     -
     -
     -
     - convert, schematic, with the gate netlist's own run
   * - Range 1, distance of Vx from the nearer rail (0 V)
     - 0.184 V
     - 0.123 V
     - 0.118 V
     - 0.156 V
     - convert, schematic
   * - Range 1, comparator noise at vin (0.25 LSB rms)
     -
     -
     - 0.135 LSB
     -
     - noise, an estimate from .noise
   * - Idle current of vdd and vrefh in power-down, clk running, either range (1 uA at tt, 5 uA at ff_hot)
     - 0.039 uA
     -
     -
     - 2.05 uA
     - idle, schematic with the SAR's gate netlist on transistors
   * - First conversion after pd falls, at 0.7492676 V (1 LSB)
     -
     - 0
     -
     - 0
     - convert with pd high until 1 us, schematic

At ff, 1.7 V, 85 C the idle current is 1.21 uA in range 0 and 1.38 uA in range 1 (run idle in ``make modes``). Most of the idle current at ff_hot is the leakage of the kit cells, and the feeds and footers add about 0.1 uA.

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
     - +0.34 LSB
     - +0.32 LSB
     - +0.33 LSB
     - +0.37 LSB
   * - First transition's offset without noise, nominal devices
     - +0.23 LSB
     - +0.21 LSB
     - +0.22 LSB
     - +0.26 LSB
   * - Offset error, mean and 3 sigma of five samples
     - +0.15 +- 7.11 LSB
     - +0.30 +- 7.20 LSB
     - +0.19 +- 7.20 LSB
     - +0.14 +- 7.30 LSB
   * - Gain error, nominal devices
     - -0.35 LSB
     - -0.37 LSB
     - -0.37 LSB
     - -0.34 LSB
   * - Gain error, mean and 3 sigma of five samples
     - -0.32 +- 0.33 LSB
     - -0.28 +- 0.18 LSB
     - -0.28 +- 0.33 LSB
     - -0.37 +- 0.34 LSB

The nominal offset error is read from the model's noisy ramp, which places the first transition about 0.11 LSB above the noise-free one in the second row. With nominal devices the first transition sits 0.21 to 0.26 LSB high: 0.09 to 0.12 LSB from the strings' bottoms, which the string current lifts above vrefl through the bench's 1 Ohm and the 0.5 Ohm of wiring, about 0.05 LSB from the footers, and 0.02 to 0.05 LSB of reset injection that vxr does not cancel (run reset_injection, with the input through 1 kOhm). The injection is small because 3.9 pF on vcom hold it while the reset switches open, and because the transmission gates hand Vx and vxr to the boosted pair before the sampling instant. The random part is mostly the preamp's mismatch: run preamp_offset gives 2.05 mV rms at the preamp's input over 30 samples at tt, 1.6 LSB of input. Five samples give only a coarse 3 sigma figure. The gain error comes from the 1 Ohm and 0.5 Ohm in each reference path and the feed, which carry the strings' current.

Input bandwidth
~~~~~~~~~~~~~~~

The converter holds the array's charge at the fall of the boosted reset switches' gate, so a moving input is sampled a little late: through the 1 kOhm source, the input switch and the reset switch of Vx, which carries the array's tracking current. Bench lag reads the held Vx - vxr against ramps of 0.59 V/us, the steepest slope of a full-scale sine near Nyquist, at five levels from 0.1 to 1.4 V, each crossed rising and falling, with the MSB tap at each level in the hold so that Vx sits near vcom as at a decision. The difference of a level's two samplings gives its lag, and their mean the static error of the sampled value.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Lag of the held charge behind vin, worst level (5 ns, the project's own row)
     - 2.13 ns
     - 2.43 ns
     - 3.03 ns
     - 1.81 ns
   * - Largest lag less the smallest over the five levels (1.5 ns, the project's own row)
     - 0.025 ns
     - 0.033 ns
     - 0.043 ns
     - 0.018 ns
   * - Static error of the sampled value over the five levels (0.1 LSB, the project's own row)
     - 0.0001 LSB
     - 0.0000 LSB
     - 0.0003 LSB
     - 0.0002 LSB
   * - Lag of the MSB plate alone
     - 1.22 to 1.24 ns
     - 1.39 to 1.42 ns
     - 1.48 to 1.52 ns
     - 1.06 to 1.08 ns

The bootstrapped switches keep the lag nearly independent of the input level, so it delays a moving input without distorting it. The model applies the lag at each level as its sampling delay. Each further kOhm of source impedance lengthened the lag by about 1.0 ns at tt and 1.2 ns at ss_hot in the sampling release, whose reset switches were 1.5 um (bench lag with 2 kOhm in place of 1 kOhm, run outside CI: 2.73 ns and 3.61 ns at the worst level). That run has not been repeated with the present 1 um pair.

.. image:: model_linearity_tt.png
   :alt: DNL and INL of the model at tt, sample 3

DNL and INL of the model at tt, sample 3 (run model, tt, in the clean-clone CI run of commit 2f0170c, drawn by ``scripts/plot_model.py``).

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
   * - feeds, trees, switches, preamp, latch, clock generator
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

rtl/imasar_sar.sv holds the conversion state, the data register, the two-flip-flop synchroniser that releases it from pd, and two registered copies of range. It is read by Yosys's own SystemVerilog reader, because the synchroniser's flip-flops have both an asynchronous set and clear. Through the kit's stock OpenROAD flow with a 250 ns clock, the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty files and a 5 % derate, it routes with no violation, with a worst setup slack of 3.35 ns and a worst hold slack of 0.25 ns (run flow). pd and range are asynchronous and static inputs, and the constraints make no timing path of them. Its constraints give comp only 5.1 ns before the clk_sar edge that reads it, as at ff_hot. Its testbench around the model passes every case with no failure, and its reset test in Icarus finds no unknown output (run logic).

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
   * - one input range
     - range 0 from vrefh, range 1 from vdd, through feeds at the top of both strings
     - a microcontroller measures ratiometric sensors against its supply
   * - no power-down
     - footers at the bottom of both strings, the preamp's bias and both clocks stopped by pd
     - a microcontroller's converter idles most of the time

Known limitations
-----------------

The comparator's random offset is about 1.6 LSB rms from the preamp alone (run preamp_offset, 30 samples at tt), and the offset is untrimmed. The calibration of the MSB step is not built yet, and stands in ``signoff/pending``. The bootstrap's well junctions are simulated as capacitance, because the kit's junction subcircuits break the transient (``signoff/pending``). The input switch's bootstrap puts up to 2.77 V across its discharge nfet for about 0.1 ns at each opening of the switch with inputs in the upper part of either range, and its other devices see up to 2.00 V on a 1.9 V supply (run bootstrap_stress, schematic, ``signoff/pending``). The range change's break-before-make passes at most 0.2 pC from vdd into vrefh at each of the two string feeds, besides each feed's gate coupling of up to 4.3 pC, so range should change only while start is low.

imasar datasheet
================

imasar is a 10-bit, 250 kS/s successive-approximation ADC for a general-purpose microcontroller, in SKY130 on one 1.7 to 1.9 V supply from -40 to 85 C. Its DAC is two identical 32-segment res_high_po strings across a 1.5 V reference, each tapped by a transmission-gate tree. A switched-capacitor input of 33 equal MIM units adds the two taps with a 32:1 weight at the comparator's floating node Vx::

    Vx = VCOM + (32/33)(VMSB - Vin) + (1/33)VLSB

Every unit of both strings is the same sub-resistor carrying the same voltage, so the resistors' voltage coefficient cannot skew the LSB span against the MSB step, and no missing code appears at an MSB boundary. The comparator is a differential preamp with diode loads and a PMOS-input StrongARM latch, whose other input is a replica node vxr held by an identical reset switch. Conversion control is synthesised SystemVerilog on sky130_fd_sc_hd. One conversion takes 16 cycles of the 4 MHz clock.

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
                  | rst, smp, cnv                        imasar_preamp
           imasar_clockgen <-- clk                             |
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
     - 1.5 V and 0 V reference. The two strings draw about 130 uA from vrefh.
   * - vcom
     - input
     - 0.9 V for the reset of vx and vxr. It carries no DC current.
   * - vin
     - input
     - 0 to 1.5 V
   * - clk
     - input
     - 4 MHz, 50 % duty
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - conversions run back to back while high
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
     - The input is sampled onto the MSB plate and Vx is held at vcom.
   * - 5
     - Sampling ends. The sampling instant is the fall of rst, shortly after this edge.
   * - 6 to 15
     - Bits 9 to 0 are taken from the comparator. code[9:5] drives the MSB tree and code[4:0] the LSB tree.

Reset, and start held low, put the converter in the sampling state with done low. The first done after reset comes at the edge 0 that follows one whole conversion, 16 clocks after reset is released with start high. start falling in mid-conversion abandons that conversion without a done. The SAR logic's flow (below) assumes that rst_n and start change at the falling edge of clk. A source that drives them from the rising edge of clk would race clk_sar.

Performance
-----------

Every figure below names its bench and what it was simulated on. Schematic means transistor-level blocks with the drawn string and array extracted (capacitance only). Model means the real-number model, model/imasar_model.sv, with parameters from block runs at the same corner and sample. Five samples are five fixed mismatch seeds. The figures are from ``signoff sim signoff/imasar.toml BENCH --corner CORNER`` runs, and every row of the specification among them was read again, unchanged, in the clean-clone CI run of commit d37074c.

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
     - +1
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
     - +0.33 to +0.39
     - -0.44 to +0.39
     - -0.44 to +0.39
     - -0.44 to +0.39
     - model, five samples
   * - INL after a two-point fit, largest magnitude (1.5 LSB)
     - -0.31 to +0.38
     - -0.41 to +0.45
     - -0.34 to +0.37
     - -0.30 to +0.38
     - model, five samples
   * - SNDR, near-Nyquist sine, 1024 points (58 dB, stretch)
     - 59.8 to 60.4 dB
     - 42.5 to 44.1 dB
     - 59.2 to 60.0 dB
     - 59.8 to 60.1 dB
     - model, five samples
   * - ENOB
     - 9.64 to 9.74
     - 6.76 to 7.03
     - 9.54 to 9.67
     - 9.65 to 9.70
     - model, five samples
   * - Worst MSB step against 32 LSB steps, mean plus 3 sigma (0.4 LSB)
     - 0.239 LSB
     - 0.236 LSB
     - 0.235 LSB
     - 0.243 LSB
     - boundary, extracted string and array, 30 samples
   * - Comparator noise at vin (0.25 LSB rms at ss_hot)
     - 0.144 LSB
     - 0.126 LSB
     - 0.153 LSB
     - 0.158 LSB
     - noise at ss_hot, elsewhere the model's noise run (mean of five samples), schematic preamp and latch, an estimate from .noise
   * - Sampling (kT/C) noise at vin
     - 0.076 LSB
     - 0.066 LSB
     - 0.079 LSB
     - 0.081 LSB
     - model, from the capacitance at Vx

Both the transistors and the model convert the eight inputs to 51, 192, 319, 448, 511, 608, 767 and 972, the ideal codes.

DNL is measured on a ramp of 18 hits a code that includes the comparator and sampling noise, so part of it is the scatter of the hit counts (one hit is 0.056 LSB).

Offset and gain error
~~~~~~~~~~~~~~~~~~~~~

Offset and gain are untrimmed. Offset error is the first transition's distance from 1 LSB, and gain error the span from the first to the last transition against 1022 LSB, both from the model's ramp. The systematic figure comes from nominal devices, and the 3 sigma figure from the mean and standard deviation of the five samples, which is a coarse estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Offset error, nominal devices
     - -0.09 LSB
     - +0.28 LSB
     - +0.02 LSB
     - -0.32 LSB
   * - Offset error, mean and 3 sigma of five samples
     - 0.80 +- 1.80 LSB
     - 1.20 +- 2.26 LSB
     - 0.98 +- 2.22 LSB
     - 0.56 +- 1.80 LSB
   * - Gain error, nominal devices
     - -0.34 LSB
     - -0.32 LSB
     - -0.31 LSB
     - -0.32 LSB
   * - Gain error, mean and 3 sigma of five samples
     - -0.26 +- 0.42 LSB
     - -0.22 +- 0.29 LSB
     - -0.24 +- 0.44 LSB
     - -0.28 +- 0.41 LSB

The offset comes mostly from the comparator: the reset injection that vxr does not cancel and the mismatch of the preamp and latch pairs (0.6 to 0.8 LSB rms over the five samples). The gain error comes from the 1 Ohm and 0.5 Ohm in each reference path, which carry the strings' current.

Input bandwidth
~~~~~~~~~~~~~~~

While sampling, the MSB plate follows vin through the 1 kOhm source, the input switch and the array. Its lag behind a ramp, taken from a block run of the switches and array, is 1.1 to 2.3 ns at tt and 1.0 to 1.3 ns at ff_hot, but rises to 34 to 41 ns near 0.98 V at ss_cold, where both devices of the input switch hardly conduct. A DC input is unaffected. A moving input is sampled late by an amount that depends on its own level, which is distortion, so at ss_cold a full-scale input near Nyquist (124.8 kHz) reaches only 42.5 to 44.1 dB SNDR, against 60.6 to 60.9 dB without the delay. For full resolution at ss_cold the input should change by less than about 1 LSB in 40 ns (37 mV/us), which for a full-scale sine is about 8 kHz. The figures assume the 1 kOhm source, and a larger source impedance lengthens the delay everywhere.

.. image:: model_linearity_tt.png
   :alt: DNL and INL of the model at tt, sample 3

DNL and INL of the model at tt, sample 3 (run model, tt).

.. image:: model_spectrum_tt.png
   :alt: Spectrum of the model at tt, sample 3

Spectrum of the 1024-point record at tt, sample 3 (run model, tt), 511 cycles.

.. image:: model_spectrum_ss_cold.png
   :alt: Spectrum of the model at ss_cold, sample 1

Spectrum at ss_cold, sample 1 (run model, ss_cold). The sampling delay near 0.98 V folds distortion around the signal.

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
     - 3,423 um2 die, 1,645 um2 of cells
     - the kit's stock OpenROAD flow, 175 standard cells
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

rtl/imasar_sar.sv holds 27 flip-flops. Through the kit's stock OpenROAD flow with a 250 ns clock, the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty files and a 5 % derate, it routes with no violation, with a worst setup slack of 3.81 ns (input comp to code[8] at slow, set by the 5.5 ns that comp leaves before clk_sar at ff_hot) and a worst hold slack of 0.29 ns at fast (run flow). Its testbench around the model passes every case with no failure, and its reset test in Icarus finds no unknown output (run logic).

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

The near-Nyquist SNDR at ss_cold is 42.5 to 44.1 dB against the stretch figure of 58 dB, because of the sampling delay near 0.9 V described under Input bandwidth. At ff_hot every one of the eight inputs reads one code high, because the reset injection leaves an input offset of about 0.56 LSB with nominal devices, and the inputs sit at code centres. Both are listed in ``signoff/pending``.

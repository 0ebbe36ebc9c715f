Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. R1 to R11 are the findings of the first review. S1 and S2 come from a second reading of the plan. Each fix below is in the design, and the last column says which test or run covers it. A finding marked open waits for the part named there, and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 23 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Bit 0 and the hand-over of data fell on one clock edge, so data took the bit-0 trial value 1. Code 448 read 449, and every even code went missing.
     - critical
     - Sampling on edges 0 to 4, bits 9 to 0 on edges 6 to 15, data loaded from the finished code at the next edge 0.
     - SAR testbench cases at 448.5 and 449.5 LSB and done spacing of exactly 16 clocks. The convert row at 0.6569824 V and 0.8913574 V. The model's missing-code row.
     - done, except the model row (model not built)
   * - R2
     - After reset the first edge 0 raised done with no conversion behind it, so the first data was 0 or unknown. A conversion abandoned by start falling delivered a partial code.
     - critical
     - done rises only after a whole conversion since reset or since start rose. start falling abandons the conversion without done.
     - SAR testbench cases for reset release with start high, and for start low at clock 10 and high at clock 30. The reset test in Icarus (row logic_reset_unknowns). The convert bench reads the first done after reset.
     - done
   * - R3
     - With the code reset to 0 and cnv on, a held 1.4245605 V sample puts Vx at -0.48 V, and a held 0 V sample with code 1023 at 2.35 V, forward-biasing the reset switch junctions.
     - major
     - Reset and start low are the sampling state, with sample high, code 512, and rst and smp on.
     - The convert bench holds rst_n low for 1 us and prints vx_min_v and vx_max_v at every input.
     - done
   * - R4
     - The preamp's PMOS diode loads put its output near vdd - 1 V, where an NMOS-input StrongARM pair cannot decide at ss_cold.
     - critical at ss_cold
     - PMOS-input StrongARM latch. Preamp gain 3 to 5, with PMOS bleed sources beside the diode loads.
     - Run comparator_op at tt and ss_cold (output level and saturation margins). Run latch_resolve at ss_cold with 0.1 LSB at Vx.
     - done
   * - R5
     - At ff, 1.7 V, 85 C with vin = 0 the first trial puts Vx at 1.627 V, and a short reset PMOS leaks enough to move Vx by 1 to 10 mV during the conversion.
     - major
     - Reset PMOS 4 um / 1 um beside a 16 um NMOS, which does the reset at ss_cold.
     - Run hold_droop holds Vx at the top of its range (vin = 0 and 0.0754395 V, trial 512) for 2.5 us at ff_low_hot and ff_hot (at most 0.006 LSB). Convert at 0.0754395 V at ff_low_hot (code 51).
     - done
   * - R6
     - The boundary budget spent all of its 0.4 LSB on mismatch, leaving nothing for systematic error or stray coupling from pl to Vx.
     - major
     - Four parallel sub-resistors a segment and 3.5 um capacitor units, so that mismatch takes about 0.2 LSB. Stray pl-to-vx coupling at most 0.07 fF.
     - The boundary row with 30 samples, on the extracted strings and array. A layout fault that runs a pl strap beside Vx.
     - schematic done; extraction and the layout fault wait for the layout
   * - R7
     - The CPU budget counted only the convert bench, so a whole run was about 43 minutes on 8 cores.
     - major
     - Faults aimed at short rows. Each bench's time measured and recorded.
     - One-core time of each bench at tt and ss_cold, in the design notes.
     - done for the benches built so far; a whole run takes 40 minutes, over the aim
   * - R8
     - The strings' 130 uA flows through the reference, and 10 Ohm in vrefh moves the threshold at 972.5 LSB by 0.82 LSB.
     - major
     - vrefh and vrefl driven through 1 Ohm in every bench, and 0.5 Ohm of on-chip wiring to each string in the parent netlist.
     - The convert rows at 1.4245605 V at tt and ff_hot.
     - done
   * - R9
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn strings and array would never be checked.
     - major
     - Each drawn leaf gets a configuration of kind analog, and its layout key with parasitics = "c" in the models configuration.
     - signoff run on each configuration in CI, and the layout fault.
     - open: the layout is not drawn
   * - R10
     - The last decision has only 0.71 mV at Vx, while the default reltol of 1e-3 allows about 0.9 mV on a 0.9 V node.
     - major (risk)
     - reltol = 1e-4 in every simulation.
     - Run convert_reltol at 0.7492676 V with reltol 1e-5 against the convert bench at 1e-4, both printing bit0_margin_mv.
     - done
   * - R11
     - No run was planned at the crossings that the ranges allow, and vin = 0 and 1.5 V never ran on transistors.
     - major
     - Crossing runs of each block's shortest bench outside CI, and convert at 0 and 1.5 V.
     - ``make crossings``, with its results in the design notes.
     - done for the blocks built so far
   * - S1
     - No row judges DAC settling. A tree with a 50 ns time constant at ss_cold leaves the plate 2.3 LSB high after 200 ns, so codes 640 and 641 never appear, while the convert row, whose inputs sit 0.5 LSB from their boundaries, still passes.
     - major
     - The tree is sized for a 25 ns time constant at the worst tap at ss_cold. The model must take the plate's remaining error at each decision from a run of the loaded tree through the SAR's trial steps at each corner, so that the missing-code and DNL rows include settling.
     - Run plate_settling at ss_cold (20.9 ns at tap 20, 0.003 LSB left after 200 ns). The model's settling input.
     - tree done; the model's settling input waits for the model
   * - S2
     - Capacitance-only extraction hides the wiring resistance of the strings. 9 Ohm in one link between segments moves an MSB step by 0.4 LSB, and a folded string can easily have 10 Ohm in a met1 link.
     - major
     - The layout of each string must give every link between segments and its contacts, and the netlist that the boundary row simulates must carry that resistance, by extracting resistance on the strings or by adding each drawn link's computed resistance.
     - The boundary row on the extracted strings with their link resistance.
     - open: the layout is not drawn

Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. R1 to R11 are the findings of the first review. S1 and S2 come from a second reading of the plan, and R12 to R19 from a reading of the layout, model, flow and budget sections after the first cut had landed, R17 to R19 being found by measurement. Each fix below is in the design, and the last column says which test or run covers it. A finding marked open waits for the part named there, and stands in ``signoff/pending`` until then.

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
     - SAR testbench cases at 448.5 and 449.5 LSB and done spacing of exactly 16 clocks, in the reset test and in the testbench around the model (row logic_failures). The convert row at 0.6569824 V and 0.8913574 V. The model's missing-code row, 0 at every corner and sample. The logic fault data_from_trial_code, which loads data while the code still holds the bit-0 trial.
     - done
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
     - The boundary row with 30 samples, on the extracted strings and array. The layout fault pl_strap_beside_vx, which runs a pl strap beside Vx and fails the boundary row and the array's own row.
     - done
   * - R7
     - The CPU budget counted only the convert bench, so a whole run was about 43 minutes on 8 cores.
     - major
     - Faults aimed at short rows. Each bench's time measured and recorded.
     - One-core time of each bench at tt and ss_cold, in the design notes. The model's runs take about 30 to 55 s each, and the fault on the model (tree_gate_width) reruns the 20 model runs.
     - done (see R18 for the whole run)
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
     - ``signoff/imasar_string.toml`` and ``signoff/imasar_cap_array.toml`` in CI, and the layout fault.
     - done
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
     - Run plate_settling at ss_cold (20.9 ns at tap 20, 0.003 LSB left after 200 ns). The model bench's settling run drives one loaded path of both strings and trees, the switches and the array through the trial steps of a conversion near 0.9 V and gives the model the fraction of each plate's last step left at each decision (0.14 % to 0.23 % at bit 7 at ss_cold). The circuit fault tree_gate_width, a pfet of the tree drawn at a tenth of its width, raises that fraction to 0.94 % and gives 3 missing codes and a DNL of 1.22 LSB at ss_cold.
     - done
   * - S2
     - Capacitance-only extraction hides the wiring resistance of the strings. 9 Ohm in one link between segments moves an MSB step by 0.4 LSB, and a folded string can easily have 10 Ohm in a met1 link.
     - major
     - Every step from tap to tap, the end steps included, crosses the same drawn tile and link, so the wiring resistance is equal in every step by construction and scales the MSB steps and the LSB span alike. Its largest difference between steps is counted from the drawing (see R13).
     - The string's own row, step_wiring_spread, in ``signoff/imasar_string.toml``.
     - done
   * - R12
     - The boundary bench took both weights from Vx alone, while the comparator decides on Vx - vxr. 0.3 fF from a vxr strap along pl moves every MSB step by 0.36 LSB, and the row would read 0.
     - critical
     - Both weights come from the step of Vx - vxr, with pr at vrefl, in the boundary bench and in the array's own row.
     - ``tests/test_boundary.py`` case boundary_vxr_moves, where vxr takes part of the plate step and Vx alone would read 0.32 LSB. The boundary row on the extracted array. The array's own row.
     - done
   * - R13
     - With capacitance-only extraction every link is one node, so the boundary row reads the schematic's answer whatever the links are. A check that compares links with each other misses the ends, and 4.5 Ohm between the t0 tap and segment 0 moves boundary 0 by 0.2 LSB.
     - major
     - Every step from tap to tap, both ends included, crosses the same drawn geometry. The string's own row is the largest difference between the steps' drawn wiring and contact resistance, at most 0.02 LSB.
     - The string's own row in ``signoff/imasar_string.toml``, and ``tests/test_string_steps.py`` with an end that differs.
     - done
   * - R14
     - The CPU budget assumed 3 minutes a conversion against 9 measured, and the model agreement's block runs were to be added to every conversion.
     - major
     - The conversion is cut first, and the agreement's block runs are made only at tt.
     - ``rusage all`` of one conversion at tt and ss_cold in the design notes, and the CPU time of a clean-clone ``.ci/run``.
     - done
   * - R15
     - The comparator's random offset is about 2 LSB rms, so a ramp overdriven by a fixed 2 LSB loses codes 0 and 1 in about half of the sample sets.
     - major
     - Each sample's ramp runs past that sample's own offset and gain error by a fixed margin.
     - The model bench with five samples at every corner, whose ramp runs from each sample's own first and last transitions 4 LSB outward (comparator offsets of -0.19 to +2.19 LSB met so far). ``tests/test_model.py``: with an offset of +9 or -9 LSB a ramp overdriven by the margin alone leaves an end code without a hit, and the sample's own range counts every code.
     - done
   * - R16
     - The model takes the sampled input as vin, but at ss_cold the sampling time constant runs from 1 ns at the rails to 30 ns near 0.9 V, which costs a near-Nyquist sine about 12 LSB of error.
     - minor
     - The model applies a sampling delay characterised against vin at each corner.
     - The model bench's delay run of the switches and array at every corner: 1.1 to 2.3 ns at tt, up to 34 to 41 ns near 0.98 V at ss_cold. The model's SNDR with and without the delay (60.0 and 60.6 dB at tt, 42.9 and 60.9 dB at ss_cold with nominal devices), in the datasheet. The stretch figure is missed at ss_cold, and stands in ``signoff/pending``.
     - done
   * - R17
     - Eight conversions at ss_cold passed signoff's 30-minute limit for one run on a shared machine and gave no figure.
     - major
     - The per-run cut of R14. A bench's minutes are never raised as the fix.
     - One-core time of convert at tt and ss_cold in the design notes, and the CPU time of a clean-clone ``.ci/run``.
     - done
   * - R18
     - ``.ci/run`` took 40.5 minutes on 8 cores, about 340 CPU-minutes, which is about 170 minutes on the 2 cores that a CI machine may have.
     - critical
     - Everything that CI runs fits in about 200 CPU-minutes, with one conversion at most 3 CPU-minutes on average over the four corners.
     - ``rusage all`` of one conversion before and after, and the CPU time of a clean-clone ``.ci/run``, in the design notes.
     - done
   * - R19
     - At ss_cold at 0.983642578 V the SAR's step counter stayed at 1 across one or two clk_sar edges after reset, so done came late and the run ended without it. A lost edge inside a conversion would give a wrong code with nothing to show it.
     - critical
     - The convert deck's integration is chosen so that every flip-flop and the set-reset latch change once per edge at every corner, and the convert window keeps no slack for a late done.
     - ``make edges``: the conversion at ss_cold at 0.983642578 V, and its first 2.5 us compared edge by edge with a 0.2 ns maximum step. Every convert run prints done_clock_edges and comp_decisions, and fails if comp moves twice in one latch cycle or done comes late. Run convert_reltol on the extracted cells.
     - done


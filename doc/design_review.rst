Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. R1 to R11 are the findings of the first review. S1 and S2 come from a second reading of the plan, and R12 to R19 from a reading of the layout, model, flow and budget sections after the first cut had landed, R17 to R19 being found by measurement. R20 to R24 come from a reading of the second release's plan for sampling, modes and calibration, and R25 to R29 from a reading of the first release as built, with runs of its model, noise and block benches and a try from a fresh clone. R30 to R36 come from a reading of the plan for the second input range and power-down, with one-device and cell runs of the reviewer's own. R37 to R43 are not used: they numbered an earlier review of the same plan whose record could not be read here, and the plan was read again in full for R30 to R36. R44 to R48 come from a reading of the sampling release as built and of the CPU budget. R49 to R61 come from a reading of the plan for the boundary calibration by a reviewer who had only the specification, the plan and the request for it, with Monte Carlo models of the sequence of the reviewer's own. R62 was found by measuring the input driver's transistors in the sampling network and reading the terminal-voltage script. Each fix below is in the design, and the last column says which test or run covers it. A finding marked open waits for the part named there, and stands in ``signoff/pending`` until then.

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
     - The model bench with five samples at every corner, whose ramp runs from each sample's own first and last transitions 4 LSB outward (comparator offsets of -0.19 to +2.19 LSB in the first release, and -2.81 to +3.06 LSB with the bootstrapped switches, with no missing code). ``tests/test_model.py``: with an offset of +9 or -9 LSB a ramp overdriven by the margin alone leaves an end code without a hit, and the sample's own range counts every code.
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
   * - R20
     - A boost capacitor charged only while the converter is not sampling is empty at the first conversion after reset, because reset and start low held the sampling state: the input switch's gate sits at vin and pm never follows it. After 1 ms of idle at ff_hot leakage drains it. If power-down held the SAR through its synchronous path while it stopped clk_sar, a conversion frozen at bit 4 with vin = 1.5 V would leave Vx near -0.37 V.
     - critical
     - The idle state is rst on, input switch open and capacitors charging, so the input switch closes only in a conversion's sampling steps. The SAR's output track is high only then, and the clock generator gives smp and the reset switches' boost from it. Power-down forces the idle state asynchronously and an interrupted conversion gives no done.
     - The logic bench around the model and the reset test check track in every case (low in reset and idle, never high when sample is low). ``make bootstrap``: convert with both capacitors at 0 V at tt and ss_cold, and convert at ff_hot from the state that a 1 ms idle run of the switch cell leaves. The logic bench's case with pd raised at clock 10 and released, and the row wake_code_error at ss_cold and ff_hot (the first conversion after pd falls, pd high from the start).
     - done
   * - R21
     - While tracking, the array's current flows through the Vx reset NMOS, about 20 kOhm at vcom at ss_cold, so the held charge lags vin by about 17 ns more than pm, and its exponential law adds a second harmonic. The first release read the lag as pm behind vin, so the model printed an SNDR that the held charge would not reach.
     - major
     - Lag and the model's sampling delay are defined on the held charge, Vx - vxr at the fall of rst against ramps of vin, and both reset switches are boosted, about 800 Ohm.
     - The bench lag at every corner, with the rows held_charge_lag (5 ns), held_charge_lag_spread (1.5 ns) and held_charge_error (0.1 LSB), msb at each level so that Vx holds near vcom, and the array's weight from a step of msb in each hold; the model's delay is taken from the same deck. Run lag on the first release at tt and ss_cold, in the design notes. The fault boost_bottom_phase fails all three rows at every corner.
     - done
   * - R22
     - With the boundary error's common part 0.045 +- 0.06 LSB and segments of 0.02 LSB rms, a calibration with coarse steps or one measured step leaves the calibrated row above 0.1 LSB in most seed sets.
     - major
     - Trim steps of at most 0.025 LSB, the common part as the mean of all 31 steps in both signs, measurement error within 0.01 LSB rms, and the calibrated row at 0.12 LSB.
     - The trim-search bench and the calibrated boundary row, with the calibration.
     - open (calibration)
   * - R23
     - An off PMOS feed of about 1.5 mm leaks about 10 uA from the two strings at ff, 1.7 V, 85 C in power-down, against 5 uA.
     - major
     - Power-down by an NMOS footer at the vrefl end of each string.
     - The rows idle_current_typical and idle_current_hot in both ranges, run idle at ff, 1.7 V, 85 C (``make modes``), and run feed_devices.
     - done
   * - R24
     - In the usual bootstrap the discharge stack's middle node sits at vdd - Vth, so one device carries vin + Vth (2.15 V at vin = 1.5 V), and NMOS devices on boosted nodes see 3.4 V to the substrate.
     - major
     - The stack's middle node is held at vdd while sampling, NMOS devices on boosted nodes sit in isolated p-wells, and only the boosted well's junction to the substrate may exceed 1.95 V.
     - Run bootstrap_stress (``make bootstrap``, ``make crossings``) at ff_hot and ss_cold with vin = 0, 0.98, 1.5 V and vdd, and at the four crossings: every terminal pair of the drivers' transistors and capacitors and of the three switches, and the gates' droop over the sampling phase (at most 0.063 mV). The input driver's discharge nfet carries up to 2.77 V from drain to source for about 0.1 ns as the switch opens, with inputs from 0.98 V up (ff_hot, vin = vdd), and at the 1.9 V corners the drivers' other devices reach up to 2.00 V.
     - open for those transients, in ``signoff/pending``
   * - R25
     - The weights run held the floating Vx and vxr through 1 TOhm, leakage pulled them to about 0.07 V at ss_hot and ff_hot, and weight_msb read 2.8 % and 4.3 % high, the model's noise 3 to 4 % low. Nothing checked the operating point.
     - major
     - Vx and vxr held through 0.3 GOhm, noiseless, and the run fails when either sits more than 10 mV from vcom.
     - The model bench prints dac_vx_op_v and dac_vxr_op_v at every corner and sample. ``tests/test_model.py``: an operating point 11 mV off fails, 9 mV passes, and the first release's ss_hot point fails.
     - done
   * - R26
     - Run reset_injection loaded Vx and vxr with 20 fF where the core has 5 fF, and the offset at ff_hot was quoted three ways.
     - minor
     - The run has the core's loads, one figure is quoted with its run, and the model's offset run falls at each corner's own rst timing.
     - Run reset_injection with the core's 5 fF loads (``make bootstrap``): Vx keeps 0.44 mV more than vxr at tt, so the codes read 0.35 LSB low, 0.27 mV at ss_cold (0.21 LSB) and 0.45 mV at ff_hot (0.36 LSB), through the 1 kOhm source. The README and the datasheet quote these. The model's offset run sees one clk edge through the clock generator, so rst falls at the corner's own delay.
     - done
   * - R27
     - The model's settling run put Vx near 1.87 V at ss_cold and missed taps 22 and 21 next to the dead zone.
     - minor (risk)
     - Two conversion paths keep Vx within the rails and pass the dead-zone taps from above and below.
     - The model bench prints settle_vx_min_v and settle_vx_max_v (0.62 and 1.04 V at ss_cold) and fails outside the rails. The worst MSB residue moved to bit 4 (0.15 to 0.23 LSB), and DNL stays within 0.56 LSB.
     - done
   * - R28
     - The convert bench reads only the first done after reset, so back-to-back conversions never ran on transistors.
     - minor (risk)
     - Two conversions back to back, the second far from the first.
     - Run convert_pair (``make bootstrap``) at ss_cold: 1.4245605 V then 0.0754395 V, stepped at 3.9 us, convert to 972 and 51 with done at the 16th and 32nd clk_sar edges. Vx stays between 0.29 and 1.49 V.
     - done
   * - R29
     - On a fresh clone ``make`` failed for want of the drawn cells' GDS, and without the Python packages every post script failed after about 14 CPU-minutes of simulation.
     - major
     - ``make`` builds the GDS first, and every target that simulates checks the packages of ``requirements.txt`` first, installing them with pip when missing, and fails before any simulation when it cannot.
     - ``make`` in a fresh clone with an empty Python environment, on the tree before the bootstrapped switches and again on an earlier commit of the bootstrapped switches, recorded in the design notes.
     - done
   * - R30
     - The feed that is not chosen has vdd - vrefh across it in both ranges, and at l = 0.15 um it leaks about 1.2 nA/um at ff_hot from vdd through the string's top into vrefh: 3.4 to 7.2 uA for two strings with the kit cells' leakage, against 5 uA. A row that took the idle current as the sum of the vdd and vrefh currents would cancel that leakage and pass.
     - major
     - Feeds at l = 0.18 um in 10 um fingers (0.014 nA/um at ff_hot, run feed_devices), widths for 2 Ohm at that length, bodies on vdd, and the idle current as the magnitude of the vdd current plus that of the vrefh current, with the SAR as its gate netlist on transistors.
     - The idle rows at tt and ff_hot in both ranges, and run feed_devices.
     - done
   * - R31
     - At ff_hot with vin = vdd the input switch's vin-to-body pair reaches 2.003 V as smp rises, because the bootstrap releases its bottom plate before the switch's gate has risen.
     - major
     - As R46 of the plan's fourth review: the bottom plate held until the switch conducts.
     - Run bootstrap_stress at ff_hot and ss_cold with vin = vdd (``make bootstrap``): the switch's vin-to-body pair 1.938 V and 1.722 V.
     - done
   * - R32
     - A synchroniser that only pd sets is unknown after reset with pd low, so the gate-level SAR shows sample unknown for the first clock after rst_n rises, while the RTL, whose if on an unknown condition takes the else branch, shows none.
     - major
     - rst_n clears the synchroniser asynchronously and pd sets it, pd taking precedence.
     - The reset test of the RTL and of the gate netlist in Icarus with pd low from time 0 (``make logic``, unknown_outputs 0), and the logic bench's cases with pd.
     - done
   * - R33
     - A break-before-make that enables each feed when the other's gate passes an inverter's threshold lets the feed that is switching off still conduct: up to 7.65 mA and 0.95 pC a string from vdd into vrefh at ff_hot.
     - minor
     - Each side is enabled only after the other's gate has passed two delay cells beyond the threshold, and the charge that still passes is measured and stated.
     - Run feed_switch (``make modes``) at tt, ss_cold and ff_hot: at most 0.10 mA and 0.20 pC from vdd into vrefh through the two pfets of one feed cell at a change to range 1, 0.004 mA back, besides 2.8 to 4.3 pC of gate coupling. The converter has two feed cells on vrefh.
     - done
   * - R34
     - pd rising just after edge 0 cuts done to the time between the edge and pd, and pd rising within the data register's setup time can leave it holding a mixture of two results with no done.
     - minor
     - data is valid only after a done that lasted a whole clock, as the datasheet states.
     - The datasheet's timing section, and the logic case with pd raised at clock 10.
     - done
   * - R35
     - A buffer from pd to the footer's gate turns the footer on in power-down and off in operation.
     - minor
     - An inverter from pd to the footer's gate.
     - The idle rows (the footer open in power-down) and every conversion (the footer closed).
     - done
   * - R36
     - A conversion with the modes' devices was once measured at 1.4 times the cost without them, with the cause unknown, and the plan's rows have no margin for it: about 155 CPU-minutes of rows, about 85 minutes on two cores.
     - minor (risk)
     - The rows land only after a side-by-side ``rusage all`` of one input shows no rise, and a rise is traced to its cause first.
     - ``make cost`` side by side with the landed design at tt, in the design notes (note on the clock gate's time points).
     - done
   * - R44
     - With nominal devices the offset error was +0.54 LSB at tt and +0.68 LSB at ff_hot, over the 0.5 LSB budget, so code-centre inputs low in the range kept under 0.2 LSB and 0.0754395 V read 50 at ff_hot. The model from block runs of the same netlist gave 51 there.
     - major
     - The 1 kOhm vcom node had no local capacitance, so the reset switches' channel charge pulled it 0.3 V down as they opened, and vx, which reaches ground through pm, kept part of it against vxr, and the idle transmission gates opened only 0.1 ns before the boosted pair. vcom now has 3.9 pF of MIM decoupling in the switch cell, the transmission gates hand vx and vxr to the boosted pair while it samples, so the pair alone sets the sampling instant, and the pair is 1 um. The string ends are left: 0.09 to 0.12 LSB, most of it the bench's 1 Ohm on vrefl, and the footers add about 0.05 LSB. The model missed nothing: before the fix the decisive margins at ff_hot were 0.03 and 0.06 mV, within the model's offset resolution (0.125 LSB) and the transistors' own at reltol 1e-4.
     - The model bench prints offset_static_lsb, the first transition with nominal devices and no noise, at every corner (+0.228, +0.209, +0.219 and +0.258 LSB at tt, ss_cold, ss_hot and ff_hot with the feeds in, ``signoff sim signoff/imasar.toml model --samples 0``, against +0.425, +0.289, +0.158 and +0.565 before the fix without them; the noisy ramp's offset_error_lsb reads +0.34, +0.32, +0.33 and +0.37), and run reset_injection (0.033, 0.023, 0.024 and 0.047 LSB). At ff_hot 0.0754395 V and 0.2819824 V convert to 51 and 192 on transistors and in the model. The eight inputs at every corner in the code rows.
     - done
   * - R45
     - The bootstrap's well junctions were capacitors, because the kit's diode subcircuits were said to carry microamperes at 0.8 V of reverse bias, which was a forward-biased instance.
     - minor
     - One-device runs of the kit's pw2dn and ps2dn in reverse at ff_hot give picoamperes, and the note is corrected. With the kit's subcircuits in the bootstrap the transient stalls on the middle node and the lag bench's figures turn erratic, from their series resistance of about 1e-11 Ohm, so the wells stay capacitance from the kit's cj and cjsw.
     - Runs junction_pw2dn and junction_ps2dn. The kit subcircuits in bootstrap_stress and lag, run once and recorded in the design notes.
     - open, in ``signoff/pending``
   * - R46
     - At ff_hot with vin = vdd the input switch's vin-to-body pair reached 2.009 V as sample rose.
     - major
     - As R31: the bottom plate released four inverters after the phase, a stronger pull-down and a slower gate rise.
     - Run bootstrap_stress at ff_hot and ss_cold with vin = vdd (``make bootstrap``): the switch's vin-to-body pair 1.938 V and 1.722 V.
     - done
   * - R47
     - A fault's row reran 20 model samples in series, 923 s of a 27-minute CI run, and a calibrated row that ran an offset transient for each sample would cost 30 minutes a fault.
     - major
     - Every fault aims at a row that runs within 3 minutes on one core: the tree fault at the plate-settling row (the model's settling deck at four corners), the feed fault at the idle row at ff_hot (two short transients), the logic faults at the logic bench.
     - The faults' times in the clean-clone CI run, in the design notes.
     - done
   * - R48
     - The CPU budget was a ceiling on 8 cores that nothing summed, and a conversion with the modes' devices once cost 1.4 times as much for an unknown cause.
     - major
     - The budget is a clean-clone run within 80 minutes on two cores, summed in the design notes, and a conversion with the modes' devices costs the same as without them.
     - ``make cost`` side by side (design notes), and the clean-clone CI runs' times: pinned to two cores, 79 min 1 s and 154.3 CPU-minutes with SIGNOFF PASS (design notes, Simulation time).
     - done
   * - R49
     - The binary search for the offset's integer left its fraction between 0 and 1 LSB, about 62 trim units, so the fine loop and the boundary loop after it ran into the +-63 rails. With an offset of -0.97 LSB and a boundary error of +0.2 LSB the boundary loop sat at -63 and left 0.11 LSB rms. Over the whole sequence 18 % of samples touched a rail, and 5 of 30 sets of 30 samples failed 0.12 LSB.
     - major
     - The search runs with u = -31, so that the fraction lies within half an LSB. Codes saturate at +-63. A loop whose mean ends within four units of a rail steps the integer by one and runs again once. The review's Monte Carlo then gave a median of 0.078 LSB and no failing set with the unit 15 % light.
     - The logic testbench's cases with boundary errors up to +-0.6 LSB and offsets of -0.97, +0.05, -0.30, +7.3 and -6.8 LSB, and the retry. The calibrated row.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R50
     - In calibration sampling the tree gates stay closed, so a code or group select changed on the edge that ends sampling raced the reset pair's opening, and the part lost differed between the offset and the step measurements. A change of step or trim after the sampling instant moved whole units onto a high tap. The group switches' two gates and the top switch with pl's tree gate could overlap and short pm or the reference.
     - major
     - The sampled state is held one clk_sar period after the edge that ends sampling, the compared state is loaded at the next edge, and each pair of gates is break-before-make.
     - A transistor transient of one O and one P decision at ss_cold and ff_hot with every switch's edges.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R51
     - The offset measurement used the vx side of the bank where the boundary measurement that followed used the vxr side, so a 2 % difference in the two sides' unit weights left 0.016 LSB, twice the noise budget.
     - minor
     - An inverted offset configuration before the step-down measurement, so that both loops use the same side, and the array's bench checks the two sides' units within 0.5 %.
     - The array's group-weight bench. The logic testbench's cases of either offset sign.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R52
     - +-31 units of 0.0162 LSB gave 0.486 LSB of gain change, so a unit 3 % heavy passed the 0.5 LSB limit.
     - minor
     - The calibration loads at most +-28, 0.45 LSB of range and 0.44 LSB of gain, which meets both limits for a unit from 11 % light to 14 % heavy.
     - The model's calibrated gain at both ends of the trim, and the group-weight bench.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R53
     - The metal-finger trim units are not a kit device, so LVS does not see a group wired to the wrong side or two groups swapped, and a group's route coupling to vx adds to its weight.
     - minor
     - The exception is stated with its reason. Each group's route is shielded from vx and vxr, and a bench of the array's configuration extracts all twelve groups' capacitance to vx and vxr and checks the binary ratios within 0.25 unit.
     - The array's group-weight bench.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R54
     - A request taken when start was low could take the code register from a conversion still running. Priority against start on one edge, cal falling during a calibration, a start pulse during it, data overwritten without done, the groups after pd, and a trim that could not reach the null were not stated.
     - minor
     - A request is taken only when the conversion logic is idle and wins over start on the same edge. cal falling changes nothing, and start is ignored while calibrating is high. data takes the trim with done while calibrating is high, with data[9] flagging a limited trim, a loop at a rail or the integer at the end of its range. pd and a range change leave the trim register and data as they were. The loops' directions are in a table.
     - The logic testbench's cases of cal with start high and low, pd at each step, and a range change.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R55
     - A range change abandoned a calibration, while a range change after one kept the trim, with no statement of whether the boundary error depends on range.
     - minor
     - Both parts of the boundary error are ratios of like elements on the same references, so one trim serves both ranges. A range change during a calibration abandons it because the LSB's size changes between its measurements.
     - The model's calibrated DNL in range 1 with the trim found in range 0.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R56
     - The bank adds 27 fF to about 878 fF on each top plate, 3.1 %, not 1.5 %.
     - remark
     - Corrected. Noise and offset referred to the input rise by 3.1 %.
     - The noise row and the model's offset at trim code 0.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R57
     - The offset figure of the request (2 LSB at 3 sigma) and of the plan (2.4 LSB rms) disagreed.
     - remark
     - The plan uses the model bench's 2.4 LSB rms. The fix of R49 holds for either.
     - The model bench's offset figures.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R58
     - The 0.01 LSB target holds up to 0.22 LSB rms of decision noise, and the specification's noise limit is 0.25 LSB.
     - remark
     - Stated. The worst corner's noise is 0.15 LSB, and 4096 decisions would be used above 0.22 LSB.
     - The noise row.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R59
     - The offset measurement samples with pm on tap 1 and the step measurements on every tap, and the reset pair's injection could depend on the tap, which the row's DC offset cannot show.
     - remark
     - A transistor run of the offset and step nulls with pm on tap 1 and on tap 16, agreeing within 0.005 LSB.
     - A run outside CI.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R60
     - Charge that a decision leaves on vx could depend on the decision, so a conversion, which decides its boundary codes after opposite bit histories, would see a step that the calibration did not measure.
     - remark
     - A transistor run shows that vx's charge after a decision is independent of it within 0.01 LSB.
     - A run outside CI.
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R61
     - The top switch must take t32 at the last segment's own terminal, because 1 Ohm of shared reference wiring at 50 uA is 0.034 LSB of the measured span.
     - remark
     - The switch takes the string cell's t32 port, which is taken at the same point of the end link as every other tap.
     - The string's drawn geometry (string_steps).
     - open, with ``boundary_calibration`` in ``signoff/pending``
   * - R62
     - The terminal-voltage script chose transistors by a name that no kit device carries, so bootstrap_stress read only the drivers' capacitors and the switches.
     - major
     - Kit nfet and pfet names read, and any unread line fails.
     - tests/test_terminal_voltages.py
     - done

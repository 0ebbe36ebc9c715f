Design notes
============

Each note below is a failure met while sizing or simulating imasar, with its cause and the fix that is now in the design, or the plain statement that none has been tried yet. The figures come from schematic runs of ``signoff sim`` on ``runs/imasar_runs.toml`` or ``signoff/imasar.toml`` at the corner named, unless a note says otherwise.

DAC
---

Tree too slow in the dead zone
   With 4 um / 8 um gates at the first level of the tap tree, tap 20 (0.94 V) had a 35 ns time constant at ss_cold and left 0.16 LSB on the plate after 200 ns. Widening only the second level and the cnv switch made it worse (40 ns), because the first-level gate drives every junction downstream. All three gates in the path at 8 um / 16 um give 20.9 ns (run plate_settling, ss_cold). Wider gates stop helping near 20 ns, where their own junctions dominate.

Reset PMOS leakage
   A 0.15 um reset PMOS leaked 2.5 nA at ff, 1.7 V, 85 C with Vx 70 mV below vdd, about 5 LSB of droop over one conversion. The reset PMOS is now 4 um / 1 um. A probe of the switch cell alone then gave 7.4 pA on Vx against 5.8 pA on vxr, about 21 uV over 2.5 us. The 16 um NMOS does the reset at vcom at ss_cold, where the PMOS hardly conducts. That probe was a plain ngspice deck outside signoff and is not committed. Run hold_droop later held the full sampling network at the top of the Vx range (1.55 V, vin = 0, trial 512) for 2.5 us and moved Vx - vxr by at most 0.006 LSB at ff_low_hot and ff_hot.

Weights rounded in the boundary bench
   ``meas`` inside ``.control`` returned the charge-transfer weights rounded to about 6 digits (weight_msb 0.969697), which is coarse against a 0.01 LSB resolution of the step error. The bench now writes the transfer waveform with ``numdgt=15``, and ``benches/boundary.py`` takes the weights from it.

Comparator
----------

Preamp output at 0.09 V
   The first preamp, with 1 um / 2 um diode loads, had its output at 0.09 V and a gain of 0.08. pfet_01v8 needs a Vsg of 1.1 to 1.4 V even at low current density, so the loads pushed the pair into triode. The loads are now wide and carry 4 uA in weak inversion, and PMOS bleed sources carry the other 11 uA of each branch. The gain follows the 15:4 current ratio: 4.10 at tt and 3.48 at ss_cold (run comparator_op), with the outputs 1.15 to 1.25 V below vdd.

Preamp noise
   The pair and the bleeds first gave 0.33 to 0.39 mV rms at Vx at ss_hot over a 200 MHz bandwidth. A 76 fF MIM capacitor across the outputs and a 16 um pair bring it to 0.18 mV, with a 3.7 ns time constant at ss_hot.

Latch pair noise
   A 4 um / 0.3 um latch pair gave 0.58 mV rms at ss_hot over its 0.43 ns integration window. A 12 um / 0.3 um pair with a 6 um tail gives 0.33 mV, and 0.1 LSB still resolves in 1.6 ns at ss_cold.

Latch sign wrong at ff_hot with reltol 1e-4
   In run latch_resolve at ff_hot both 0.15 mV cases came out with the wrong sign at reltol 1e-4, whatever the starting state, while 0.3 mV resolved. Both are right at reltol 1e-5 or with a finer time step, so the error is numerical. That run sets reltol 1e-5 and says why. The convert bench's last decision has 0.7 mV at Vx, above this threshold, and run convert_reltol checks it at 1e-5.

Code flipped by the solver at 0.7492676 V
   Run convert_reltol on the schematic string and array gave code 511 at reltol 1e-4 and 512 at 1e-5, with bit-0 margins of +1.284 mV and -1.237 mV. The MSB decision at that input has only 0.004 mV and 0.045 mV left at its strobe, because the reset offset (0.50 LSB at tt) puts the code centre near a transition, so the latch decided differently and every later decision followed. On the extracted cells, which the sign-off simulates, both settings give the same codes and the margins agree within 0.031 mV at 0.7492676 V, 0.0754395 V and 0.2819824 V. The cause is the reset offset, listed as ``reset_offset``.

Set-reset latch metastable after .op
   A failed operating point left the NAND set-reset latch between its states, drawing about 90 uA at ff_hot. The comparator benches set its nodes with ``.nodeset`` or ``.ic``.

Clocks and simulation time
--------------------------

Converter transient too slow
   With clk_sar delayed by a chain of 34 unloaded clkdlybuf4s50_1 cells (td 10.4 ns at ff_hot, 18.5 ns at ss_cold), one conversion at tt ran for over 20 minutes. The chain rippled on both clock edges and cost about 500 time points for each, against 5 points for 10 ns between edges. The delay is now four of the same cells, each loaded by a 10 um x 10 um MIM capacitor (run clockgen_timing: td 6.6 ns at ff_hot, 8.6 ns at tt, 16 ns at ss_cold). That is below the 10 ns of the first plan, and still several times the latch's decision time (0.8 ns at ff_hot, 1.6 ns at ss_cold).

Flip-flops racing through on a slow clock
   A 98 kOhm res_high_po and a 206 fF MIM capacitor before an inverter gave the wanted delay, but the SAR then changed state away from its clock edges, for example sample fell at edge 3 and code bits moved at falling edges of clk_sar. The slow ramp left the flip-flops' master and slave open together. The RC delay was dropped for the loaded delay cells above, whose edges are under 3 ns, and a run of the SAR with the clock generator then gave the right sequence (sample falling at edge 5, done at edge 16).

Conversion at ten CPU-minutes
   One conversion on transistors cost 569 s of one core at tt and 700 s at ss_cold, 98% of it in the transient, so the 32 conversions of a sign-off run came to about 340 CPU-minutes, 170 minutes on a 2-core CI machine. At ss_cold ``rusage all`` gave 405 s of device load, 178 s of factor and 69 s of solve over 8,033 time points. The SAR logic's 1,280 transistors were about two thirds of the devices. The convert bench now runs rtl/imasar_sar.sv itself in Icarus inside the transient through d_cosim, with KLU, and every analog block, the clock generator and the trees' predecode stay on transistors. The logic's 22 outputs reach the analog through a dac_bridge with 0.2 ns edges and a sky130_fd_sc_hd__buf_1 each, the size of the flip-flops that drive them in the gate netlist. clk_sar, rst_n, start and comp each keep the load of the gate netlist's input pins (48.3 fF, 96.7 fF, 21.7 fF and 19.5 fF, the sums of the tt Liberty pin capacitances, typed into the deck). The reset is 250 ns, so that reset and sampling together still last 1.375 us. At tt ngspice now takes 83.8 s (device load 55.2 s, factor 10.9 s, solve 3.1 s, 9,894 accepted points) and at ss_cold 103.9 s. The logic's own current at tt comes from a second ngspice run of the gate netlist on transistors, driven by ramps rebuilt from that conversion's own clk_sar, rst_n, start and comp, and adds 1.6 uA. ``supply_current_ua`` is printed only where that run is made (tt, the row's one corner), and ``core_supply_current_ua`` at every corner.

Time points doubled under XSPICE
   The first co-simulated deck took 17,214 time points at tt against 7,962 before. XSPICE devices set trtol to 1, and ``.options trtol=7`` does not undo it. ``set xtrtol=7`` in ``.control`` restores the default of a deck without them, and the run takes 9,894 points.

Co-simulated logic never reset
   d_cosim passes no event for an input that keeps its starting level, so rst_n held low from time 0 never fired the asynchronous reset. The outputs sat at sample = 0 and code = 0 until the first clk_sar edge, and Vx was kicked to 1.395 V. A wrapper (tb/imasar_sar_cosim.sv) holds the reset input high for the first 1 ps, which gives rst_n its falling edge, as the operating point does for the transistor flip-flops. The logic's outputs are still 0 for about 1 ns at the start, so vx_min_v and vx_max_v are taken over the conversion, from done - 4 us to done.

Lost clk_sar edges at ss_cold
   At ss_cold at 0.983642578 V, with the SAR on transistors and trapezoidal integration, the step counter stayed at 1 across one or two clk_sar edges after reset, so done came late and the run ended without it. clk_sar rang by about 2 mV around vdd after its edges, the mark of trapezoidal integration on nodes that carry almost no capacitance (the kit cells' netlists give no junction areas). The convert deck now integrates with gear and KLU, clk_sar carries the flip-flops' pin load, and the run stops 85 ns after the done that a correct conversion raises, so a lost edge fails it with "done never rose". ``make edges`` converts that input at ss_cold and then compares a 2.5 us run with a 0.2 ns maximum step edge by edge: code 512, 512, 768, 640, 704, 672 after edges 4 to 9 in both, comp 0000001010 in both, and the whole conversion gives 671, the ideal code, with done at the 16th edge. Trapezoidal integration with KLU also matched the fine step in the co-simulated deck and was about 30% cheaper, and gear was kept because it is what cured the transistor flip-flops. Every convert run prints done_clock_edges (16) and comp_decisions (17), and fails if comp moves twice in one latch cycle.

SAR logic
---------

Unknown outputs reported where there were none
   The testbench first counted 97 unknown outputs while every printed value was clean. Icarus 13 returns 1 for ``$isunknown`` of a concatenation inside an ``always`` block. The check now compares the reduction XOR with x.

Gate-level checks too early
   The gate-level run of the testbench first failed at every edge, because its checks 1 ns after the clock read the old values of the kit's unit-delay models. The checks now run 10 ns after each edge.

Power-gating cell in the netlist
   abc first mapped a gate onto ``sky130_fd_sc_hd__lpflow_isobufsrc_1``, an isolation cell for power gating. ``dfflibmap`` and ``abc`` now exclude the ``lpflow_*`` and ``probe*`` cells.

Offset from the reset injection
   The convert runs at tt read every code centre in the upper half one code high (512 for 511.5 LSB). A fit of Vx - vxr at all 80 strobes of the eight runs gives a gain of 1.279 mV a code at Vx and an offset of 0.645 mV, 0.50 LSB, with residuals within 0.17 mV. Run reset_injection isolates it: when rst opens, Vx keeps 0.70 mV less charge injection than vxr with the input driven through 1 kOhm, and 0.28 mV less through 1 Ohm (tt). Plate pm reaches the bench source through the input switch and the 1 kOhm, while the replica units sit on vrefl, so the channel charge of the two reset switches divides differently. The offset is 0.05 mV at ss_cold and 1.0 mV at ff_hot, where all eight inputs read one code high. It is within the code rows, but it uses the whole 0.5 LSB offset budget at tt, and no fix has been tried yet. With the drawn array and the co-simulated logic the eight inputs convert exactly at tt, ss_cold and ss_hot, and every one reads one code high at ff_hot (clean-clone CI run).

Layout
------

Sub-resistor width off the kit's grid
   The string's 4 um sub-resistors are not one of the widths at which the kit characterises res_high_po (0.35, 0.69, 1.41, 2.85 and 5.73 um). At 2.85 um the segment sigma comes to about 0.14%, so the sub-resistor is now 5.73 um by 50.25 um, 730 Ohm a segment of four at tt and 0.065% segment sigma. Magic extracts this width as ``sky130_fd_pr__res_high_po_5p73`` with only a length, so the schematic names that device. The drawn marker length is the length that Magic extracts.

Reference feeds over budget
   The first string layout brought vrefl and vrefh about 14 um sideways on met2 to the end links, about 0.86 Ohm, which alone exceeds the 0.5 Ohm allowed for the reference wiring. The feeds now leave downward from the outer half of each end link, about 0.15 Ohm from the cell edge to the tap point.

String bench with no netlist
   signoff refused the first string-step bench because it never read ``$SIGNOFF_NETLIST``. ``benches/string_steps.py`` now reads it and fails when the drawn resistor lengths differ from the netlist's, so the figure always belongs to the netlist that is signed off.

Replica plates coupled to pm tracks
   In the first array layout the pm tracks on met2 ran in the gaps between rows, where the next row's vxr line still reached them: 0.108 fF from pm to vxr against 0.07 fF. Moving the tracks under their own plates gave 0.078 fF, and moving the pm risers to the inner side of the dummy columns, away from the vxr lines beyond the ring, gave 0.049 fF in the extracted netlist.

Top-plate lines couple to every bottom plate
   Magic does not treat capm as a shield between met4 and met3, so a met4 line over a unit counts about 0.58 fF to that unit's own bottom plate. Every active unit therefore carries the same length of row line over it, and the pl unit sits where the line runs past on both sides, as over every pm unit. The extracted netlist gives 0.587 fF from pl to Vx, of which 0.0013 fF does not scale with the pm units' 0.5855 fF each. The array's own row reads -0.011 LSB at tt.

Couplings of the extracted array
   The extracted netlist of the array (``signoff extract signoff/imasar_cap_array.toml``) was read for every capacitance into Vx and vxr. Into Vx: pm 18.74 fF (0.5855 fF for each of the 32 units), pl 0.587 fF, pr 0.182 fF, vss 40.1 fF. Into vxr: pr 19.28 fF, pm 0.049 fF, pl 0.012 fF, vss 35.7 fF. Between Vx and vxr there are 4.87 fF where the trunks cross. pl to vxr and pm to vxr stay under 0.07 fF. pr sits at vrefl and moves no weight, and the couplings to vss and between the two nodes scale both weights alike.

Model and logic
---------------

Plate weights read low with the preamp on a large step
   The first model runs took both weights from a 1 V step on each plate with the preamp on vx and vxr, as the boundary bench does on the array alone. The LSB weight then read 0.921 of 1/32 of the MSB weight at tt, because a step that large drives the preamp's pair far out of balance and its input capacitance changes between the two steps. At a decision vx - vxr is near zero, so the weights that set the transitions are the small-signal ones there. ``benches/model_dac.sp`` now drives each plate in turn with an AC source at vx = vxr = vcom, which reads 0.9997 of 1/32 at tt, the array's own ratio.

Block runs slowed by the clock generator
   The offset run took 24 s for each staircase of 16 decisions at tt, most of it in the 20 delay cells of the clock generator, which the offset does not depend on. rst, smp and cnv are now driven by the clock generator's own output cells (inv_4) from the bench's sources, so the reset switches see the same edges, and a staircase takes 3.7 s. The settling run first had two conversion paths and the clock generator and took 105 s at tt. It now has one path, whose trial steps pass the trees' slowest taps near 0.9 V, and takes 11 s at tt.

Bit-7 plate step near the dead zone
   At ss_cold the bit-7 trial moves the MSB plate from tap 24 (1.125 V) to tap 20 (0.94 V), and 0.14 % to 0.23 % of that step is left at the decision over the five samples, about 0.2 LSB. The run plate_settling, which steps the fine select from a settled tap 16, gave only 0.003 LSB, because the plate there never approaches the dead zone from above. The model applies the largest fraction of each bit to every step of that bit, and DNL stays within 0.45 LSB at ss_cold (run model, five samples). No change to the tree has been made.

Sampling delay near 0.9 V at ss_cold
   The run of the input switch and array gives a lag of pm behind vin of 1.1 to 2.3 ns at tt, but 34 to 41 ns near 0.98 V at ss_cold, where both devices of the input switch hardly conduct. With that delay the model's near-Nyquist SNDR is 42.5 to 44.1 dB at ss_cold, against 60.6 to 60.9 dB without it, and 59.2 to 60.4 dB at the other corners. The stretch figure of 58 dB is therefore missed at ss_cold. No fix has been tried. A wider input switch, or one of low-threshold devices, adds junctions on pm, which the MSB settling at ss_cold would then have to carry.

Icarus and the model
   A ``case`` on a ``string`` in Icarus 13 raised ``VVP ERROR: %cmp/u operand width mismatch`` on every call while the codes were still written, so the record testbench decodes its mode once into an enum, and ``benches/model_sim.py`` fails on any ``VVP ERROR`` line. Icarus does not support unpacked array parameters, so the model's tables are variables read from the parameter file. The ramp of 18,500 conversions took about 25 s with the input updated every 10 ns and 7 s with it updated once a clock, which the slope estimate at the sampling instant allows on a ramp.

Flow temporary files
   The stock flow left its GUI runtime folder and Yosys' Liberty cache in /tmp. ``flow/run.sh`` gives the tools a temporary folder of their own and removes it at exit.

Runs outside CI
---------------

These runs are made once with ``signoff sim`` on ``runs/imasar_runs.toml`` (or ``runs/imasar_reltol.toml`` for reltol 1e-5). The runs down to the crossings were made on the schematic of every cell, with the first string of 4 um sub-resistors and the SAR on transistors. The runs after them simulate the drawn string and array as extracted and the co-simulated logic, as the sign-off does. ``make runs`` repeats the first four at tt and ss_cold, ``make crossings`` runs each block's shortest bench at the crossings that the ranges allow, and ``make edges`` repeats the edge check.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Run
     - Corner
     - Result
   * - comparator_op
     - tt
     - Preamp output at 0.653 V, gain 4.10, time constant 2.70 ns, 49.0 uA with its bias. Vds - Vdsat is 65 mV on the tail, 370 mV on the pair and at least 414 mV on the other preamp devices. The latch pair has 1526 mV at the start of evaluation.
   * - comparator_op
     - ss_cold
     - Output at 0.449 V, gain 3.48, 2.65 ns, 39.4 uA. Margins 58 mV on the tail, 228 mV on the pair, at least 293 mV elsewhere, and 1460 mV on the latch pair.
   * - latch_resolve
     - ss_cold
     - 0.1 LSB at Vx (+0.15 mV and -0.15 mV) resolves with the right sign in 1.57 ns and 1.49 ns, against 5 ns. At tt 1.07 ns, at ff_hot 0.79 ns (reltol 1e-5).
   * - plate_settling
     - ss_cold
     - Worst tap 20 (0.94 V): time constant 20.9 ns, 0.003 LSB left on pm 200 ns after the select change, against 25 ns and 0.25 LSB. At tt 4.4 ns.
   * - clockgen_timing
     - tt, ss_cold, ff_hot
     - td (clk rising to clk_sar rising) 8.6 ns, 16.0 ns and 6.6 ns. The gaps between rst, smp and cnv are at least 1.5 ns at ff_hot.
   * - hold_droop
     - ff_low_hot, ff_hot
     - Vx held at 1.55 V (vin = 0, trial 512) for 2.5 us moves Vx - vxr by at most 0.006 LSB, against 0.1 LSB.
   * - reset_injection
     - tt, ss_cold, ff_hot
     - Offset left by the reset injection, Vx against vxr: 0.70 mV, 0.05 mV and 1.01 mV with the input through 1 kOhm.
   * - convert_reltol
     - tt
     - Convert at 0.7492676 V with reltol 1e-5 gives code 512 and 1.232 mV at Vx at the bit-0 strobe, against code 512 and 1.263 mV at reltol 1e-4.
   * - convert at 0.0754395 V
     - ff_low_hot
     - Code 51, exact, with 1.29 mV at Vx at the bit-0 strobe and Vx up to 1.494 V.
   * - convert at the ends of the range
     - tt
     - vin = 0 converts to code 0 with Vx up to 1.570 V, and vin = 1.5 V to code 1023 with Vx down to 0.215 V.
   * - crossings
     - ff_low_hot, ss_high_cold, ss_cold_rc_low, ff_hot_rc_high
     - Every block bench above, noise and boundary work at each crossing. The preamp tail margin is smallest at ss_cold_rc_low (36 mV) and ss_high_cold (45 mV). Noise is at most 0.156 LSB (ff_low_hot), td at least 7.7 ns, droop at most 0.009 LSB, and the reset offset at most 0.93 mV (ff_low_hot).
   * - boundary, extracted, 30 samples
     - ff_low_hot, ss_high_cold, ss_cold_rc_low, ff_hot_rc_high
     - Mean plus 3 sigma of the worst step 0.243, 0.236, 0.245 and 0.235 LSB, against 0.4 LSB (means 0.043 to 0.048 LSB, sigma 0.064 to 0.066 LSB).
   * - convert, extracted
     - tt
     - 0.7492676 V converts to 511, the ideal code, with 0.987 mV at the bit-0 strobe and Vx from 0.30 to 1.49 V.
   * - convert_reltol, extracted
     - tt
     - Bit-0 margins at reltol 1e-4 and 1e-5: 0.987 and 1.018 mV at 0.7492676 V, 0.850 and 0.881 mV at 0.0754395 V, -0.343 and -0.311 mV at 0.2819824 V, every code alike. On the schematic cells the codes at 0.7492676 V differ (see the note on the solver).
   * - edges (``make edges``)
     - ss_cold
     - 0.983642578 V converts to 671, the ideal code, with done at the 16th clk_sar edge. Over 2.5 us the deck's settings and a 0.2 ns maximum step agree at every clk_sar edge and every latch decision.
   * - ringing of the other transient decks
     - ss_cold
     - Sign changes of each node's step after each edge, the mark of trapezoidal ringing: none above 0.2 mV on the clocks of clockgen_timing. comp rings by 3.6 mV in comparator_op, where it has no load, comp_neg by 0.28 mV in latch_resolve, and clk and sample by 0.6 and 1.35 mV in sar_smoke, where done still comes at edge 16 with the right codes. rst and smp move by 1 to 11 mV in hold_droop and reset_injection with only 2 or 3 sign changes, which is coupling, not ringing. None of these decks decides a figure of the specification.

Simulation time
---------------

CI has 120 minutes and its machine can have as few as 2 cores, so everything that CI runs must fit in about 200 CPU-minutes. The figures below are user plus system time. ngspice's own split comes from ``rusage all`` at the end of the convert deck's ``.control``. The others are the CPU time of one ``signoff sim`` command, measured while other runs shared the machine, which moved them by up to 25%.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - convert, one input, SAR on transistors, ngspice alone
     - 569 s
     - 700 s
     -
     -
   * - convert, one input, SAR co-simulated, ngspice alone
     - 83.8 s
     - 103.9 s
     -
     -
   * - convert, one input, SAR co-simulated, whole command (tt with the logic's own run)
     - 118.6 s
     - 94.9 s
     - 88.4 s
     - 107.4 s
   * - boundary, extracted, 30 samples
     -
     - 16.6 s
     -
     -
   * - noise
     -
     -
     - 2.1 s
     -
   * - imasar_string, whole run of its configuration
     - 15.6 s
     -
     -
     -
   * - imasar_cap_array, whole run of its configuration with its fault
     - 12.6 s
     -
     -
     -
   * - model, one sample, block runs and the model's three records
     - 32.4 s
     - 32.0 s
     -
     -
   * - model's agreement runs in convert's post script, one input
     - about 25 s
     -
     -
     -
   * - flow, the SAR logic through the stock OpenROAD flow (no corners)
     - 92.2 s
     -
     -
     -
   * - logic, both testbenches in Icarus (no corners)
     - 1.4 s
     -
     -
     -

The mean conversion over the four corners costs 102 s, against 3 CPU-minutes. A whole ``.ci/run`` of commit d37074c on a clean clone with an empty HOME, on an otherwise idle 8-core machine, took 19 min 54 s and 112.3 CPU-minutes (110.1 user, 2.2 system). It ran the drawn cells' DRC, LVS and extraction and their rows, the 32 conversions with the model's agreement runs at tt, the boundary samples, the 20 model runs, the logic testbenches, the OpenROAD flow and the four faults, whose reruns took 358 s of the run's wall time. On 2 cores that is about 60 minutes. The clean-clone run before the model, the logic bench around it and the flow (commit d7221db) took 9 min 7 s and 67.0 CPU-minutes.

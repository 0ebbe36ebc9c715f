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

Set-reset latch metastable after .op
   A failed operating point left the NAND set-reset latch between its states, drawing about 90 uA at ff_hot. The comparator benches set its nodes with ``.nodeset`` or ``.ic``.

Clocks and simulation time
--------------------------

Converter transient too slow
   With clk_sar delayed by a chain of 34 unloaded clkdlybuf4s50_1 cells (td 10.4 ns at ff_hot, 18.5 ns at ss_cold), one conversion at tt ran for over 20 minutes. The chain rippled on both clock edges and cost about 500 time points for each, against 5 points for 10 ns between edges. The delay is now four of the same cells, each loaded by a 10 um x 10 um MIM capacitor (run clockgen_timing: td 6.6 ns at ff_hot, 8.6 ns at tt, 16 ns at ss_cold). That is below the 10 ns of the first plan, and still several times the latch's decision time (0.8 ns at ff_hot, 1.6 ns at ss_cold).

Flip-flops racing through on a slow clock
   A 98 kOhm res_high_po and a 206 fF MIM capacitor before an inverter gave the wanted delay, but the SAR then changed state away from its clock edges, for example sample fell at edge 3 and code bits moved at falling edges of clk_sar. The slow ramp left the flip-flops' master and slave open together. The RC delay was dropped for the loaded delay cells above, whose edges are under 3 ns, and a run of the SAR with the clock generator then gave the right sequence (sample falling at edge 5, done at edge 16).

SAR logic
---------

Unknown outputs reported where there were none
   The testbench first counted 97 unknown outputs while every printed value was clean. Icarus 13 returns 1 for ``$isunknown`` of a concatenation inside an ``always`` block. The check now compares the reduction XOR with x.

Gate-level checks too early
   The gate-level run of the testbench first failed at every edge, because its checks 1 ns after the clock read the old values of the kit's unit-delay models. The checks now run 10 ns after each edge.

Power-gating cell in the netlist
   abc first mapped a gate onto ``sky130_fd_sc_hd__lpflow_isobufsrc_1``, an isolation cell for power gating. ``dfflibmap`` and ``abc`` now exclude the ``lpflow_*`` and ``probe*`` cells.

Offset from the reset injection
   The convert runs at tt read every code centre in the upper half one code high (512 for 511.5 LSB). A fit of Vx - vxr at all 80 strobes of the eight runs gives a gain of 1.279 mV a code at Vx and an offset of 0.645 mV, 0.50 LSB, with residuals within 0.17 mV. Run reset_injection isolates it: when rst opens, Vx keeps 0.70 mV less charge injection than vxr with the input driven through 1 kOhm, and 0.28 mV less through 1 Ohm (tt). Plate pm reaches the bench source through the input switch and the 1 kOhm, while the replica units sit on vrefl, so the channel charge of the two reset switches divides differently. The offset is 0.05 mV at ss_cold and 1.0 mV at ff_hot, where all eight inputs read one code high. It is within the code rows, but it uses the whole 0.5 LSB offset budget at tt, and no fix has been tried yet.

Runs outside CI
---------------

These runs are made once with ``signoff sim`` on ``runs/imasar_runs.toml`` (or ``runs/imasar_reltol.toml`` for reltol 1e-5), on the schematic. ``make runs`` repeats the first four at tt and ss_cold, and ``make crossings`` runs each block's shortest bench at the crossings that the ranges allow.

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

One-core time of each bench
---------------------------

Times are wall-clock for one ngspice run on one core, measured while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
   * - convert, one input
     - 9 min (14 min beside other work)
     - 9 min
   * - boundary, one sample
     - 1.6 s
     - 2.0 s
   * - boundary, 30 samples
     - 4.1 s
     - 6.0 s
   * - noise
     - 2.7 s
     - 2.4 s
   * - logic (Icarus)
     - 0.5 s
     - no corner

The convert bench dominates. ``signoff run signoff/imasar.toml`` takes its 32 conversions eight at a time and took 40 minutes in all, over the 30 minutes that CI aims at. Most of a conversion's time goes to the SAR's and the trees' standard cells, and about two minutes of each run to ngspice's expansion of the kit's device subcircuits.

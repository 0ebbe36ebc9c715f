Design notes
============

Each note below is a failure met while sizing or simulating imasar, with its cause and the fix that is now in the design. The figures come from schematic runs of ``signoff sim`` on ``runs/imasar_runs.toml`` or ``signoff/imasar.toml`` at the corner named, unless a note says otherwise.

DAC
---

Tree too slow in the dead zone
   With 4 um / 8 um gates at the first level of the tap tree, tap 20 (0.94 V) had a 35 ns time constant at ss_cold and left 0.16 LSB on the plate after 200 ns. Widening only the second level and the cnv switch made it worse (40 ns), because the first-level gate drives every junction downstream. All three gates in the path at 8 um / 16 um give 20.9 ns (run plate_settling, ss_cold). Wider gates stop helping near 20 ns, where their own junctions dominate.

Reset PMOS leakage
   A 0.15 um reset PMOS leaked 2.5 nA at ff, 1.7 V, 85 C with Vx 70 mV below vdd, about 5 LSB of droop over one conversion. The reset PMOS is now 4 um / 1 um. A probe of the switch cell alone then gave 7.4 pA on Vx against 5.8 pA on vxr, about 21 uV over 2.5 us. The 16 um NMOS does the reset at vcom at ss_cold, where the PMOS hardly conducts. That probe was a plain ngspice deck outside signoff and is not committed, so the hold bench of R5 still stands open.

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

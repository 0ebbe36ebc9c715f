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

Comparator offset read from too few samples
   The first release's model bench gave comparator offsets of 0.06 to 1.56 LSB at tt over its five samples, about 0.6 LSB rms, and the datasheet quoted 0.6 to 0.8 LSB rms. With the bootstrapped switches the same five seeds give -2.31 to +3.06 LSB at tt and -2.81 to +3.06 LSB over the four corners (clean-clone CI run of commit 5f2c7f3). The model's offset deck, rerun outside signoff with Vx, vxr and the preamp's outputs saved, splits each tt sample, in LSB of input and positive where the codes read low, into the reset injection that vxr does not cancel (+0.11 to +0.62 LSB, against -0.38 to -0.34 LSB on the first release), the preamp (-1.78 to +2.76 LSB, against +0.01 to +1.29 LSB) and the latch behind the preamp's gain (-1.39 to +0.54 LSB). The preamp is the same cell in both. Run preamp_offset, the preamp alone with its inputs at vcom, gives 2.05 mV rms at its input over 30 samples at tt (-2.77 to +5.03 mV), 1.6 LSB of input, so the first release's five samples read low and five samples are too few for this figure. The offset is untrimmed and no row of the specification judges its spread. No change to the preamp has been tried, and no split of its offset between its 16 um x 0.5 um pair and its 4.4 um x 1 um bleed sources has been run. Halving the share of either takes four times its area and its capacitance, which slows the preamp. The model's ramp runs from each sample's own first and last transitions, so its counts hold at any offset.

Set-reset latch metastable after .op
   A failed operating point left the NAND set-reset latch between its states, drawing about 90 uA at ff_hot. The comparator benches set its nodes with ``.nodeset`` or ``.ic``.

Clocks and simulation time
--------------------------

Converter transient too slow
   With clk_sar delayed by a chain of 34 unloaded clkdlybuf4s50_1 cells (td 10.4 ns at ff_hot, 18.5 ns at ss_cold), one conversion at tt ran for over 20 minutes. The chain rippled on both clock edges and cost about 500 time points for each, against 5 points for 10 ns between edges. The delay became four of the same cells, each loaded by a 10 um x 10 um MIM capacitor (run clockgen_timing: td 6.6 ns at ff_hot, 8.6 ns at tt, 16 ns at ss_cold), and is now two cells with twice the load (see the note on the delay chain's time points). That is below the 10 ns of the first plan, and still several times the latch's decision time (0.8 ns at ff_hot, 1.6 ns at ss_cold).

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
   The convert runs at tt read every code centre in the upper half one code high (512 for 511.5 LSB). A fit of Vx - vxr at all 80 strobes of the eight runs gives a gain of 1.279 mV a code at Vx and an offset of 0.645 mV, 0.50 LSB, with residuals within 0.17 mV. Run reset_injection isolates it: when rst opens, Vx keeps 0.70 mV less charge injection than vxr with the input driven through 1 kOhm, and 0.28 mV less through 1 Ohm (tt). Plate pm reaches the bench source through the input switch and the 1 kOhm, while the replica units sit on vrefl, so the channel charge of the two reset switches divides differently. The offset is 0.05 mV at ss_cold and 1.0 mV at ff_hot, where all eight inputs read one code high. It was within the code rows, but it used the whole 0.5 LSB offset budget at tt, and with the drawn array and the co-simulated logic every one of the eight inputs read one code high at ff_hot (clean-clone CI run of commit d37074c). The bootstrapped reset switches (see Sampling), 1.5 um each on one shared driver, changed its size and its sign. Run reset_injection with the core's 5 fF loads now gives Vx 0.44 mV above vxr at tt, 0.27 mV at ss_cold and 0.45 mV at ff_hot, through the 1 kOhm source, so that the codes read 0.35, 0.21 and 0.36 LSB low, where the first release's injection made them read high. The eight inputs convert exactly at tt, ss_cold and ss_hot, and at ff_hot 0.0754395 V reads 50 for 51 and the other seven are exact (clean-clone CI run of commit 5f2c7f3). With nominal devices the model's offset error, which adds the preamp's and the latch's systematic offsets and the strings' ends, is +0.54 LSB at tt, +0.40 LSB at ss_cold, +0.27 LSB at ss_hot and +0.68 LSB at ff_hot (the codes read low; ``signoff sim signoff/imasar.toml model --samples 0``), so at tt it is a little over the 0.5 LSB that the plan allots. The code rows held, but at ff_hot 0.0754395 V read 50 for 51, with 0.03 mV of margin at its decisive bit.

   Run reset_split, which opens each reset switch alone, traced the rest of the injection. The 1 kOhm vcom node had no capacitance of its own, so the boosted pair's channel charge pulled it about 0.3 V down (tt) as the pair opened, and Vx, which reaches ground through pm, the input switch and the source, followed its recovery differently from vxr, whose plates sit on vrefl. The idle transmission gates also opened only 0.1 ns before the boosted pair, and alone injected +0.08 mV (tt), +0.27 mV (ff_hot) and -0.25 mV (ss_cold). vcom now has 3.9 pF of MIM decoupling inside the switch cell (2 pF gave 0.098 mV of injection at tt, 4 pF 0.090 mV and 10 pF 0.085 mV with the other changes), the clock generator hands Vx and vxr from the gates to the boosted pair 1.5 ns (ff_hot) to 2.7 ns (ss_cold) after boost is on, so the pair alone sets the sampling instant, and the pair is 1 um (0.090 mV at 1.5 um, 0.041 mV at 1 um and 0.021 mV at 0.7 um at tt, where 1 um keeps the lag's margin). Run reset_injection then gives 0.041, 0.029, 0.031 and 0.057 mV at tt, ss_cold, ss_hot and ff_hot (0.02 to 0.05 LSB), and the model's first transition with nominal devices and no noise lies +0.23, +0.21, +0.22 and +0.26 LSB high with the feeds in (``offset_static_lsb``). What is left is mostly the strings' bottoms above vrefl: the string current through the bench's 1 Ohm and the 0.5 Ohm of wiring (0.09 to 0.12 LSB) and through the footer (about 0.05 LSB). The model missed nothing at ff_hot: before the fix the decisive margins there were 0.03 and 0.06 mV, inside both the model's offset resolution (its staircase resolves 0.125 LSB, 0.076 mV) and the transistors' own at reltol 1e-4 (a finer staircase gave decisions that were not monotonic over 0.08 LSB). Now 0.0754395 V and 0.2819824 V convert to 51 and 192 at ff_hot on transistors and in the model, with at least 0.43 mV of margin.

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
   The offset run took 24 s for each staircase of 16 decisions at tt, most of it in the 20 delay cells of the clock generator, which the offset does not depend on. rst, smp and cnv are now driven by the clock generator's own output cells (inv_4) from the bench's sources, so the reset switches see the same edges, and a staircase takes 3.7 s. The settling run first had two conversion paths and the clock generator and took 105 s at tt. It now has one path, whose trial steps pass the trees' slowest taps near 0.9 V, and takes 11 s at tt. The boosted switches need their phases in order, so the offset run now has the clock generator again, but it sees a single clk edge, at 250 ns, and the latch has a clock of its own. sample falls as clk_sar follows that edge, so rst falls at the corner's own delay, and the delay cells switch once. A staircase then takes 17 s at ss_cold, against 37 s with the clock generator on the running clock. The settling run has two paths again (see below) and runs with KLU, 26 s at ss_cold.

Bit-7 plate step near the dead zone
   At ss_cold the bit-7 trial moves the MSB plate from tap 24 (1.125 V) to tap 20 (0.94 V), and 0.14 % to 0.23 % of that step is left at the decision over the five samples, about 0.2 LSB. The run plate_settling, which steps the fine select from a settled tap 16, gave only 0.003 LSB, because the plate there never approaches the dead zone from above. The settling run first sampled 0 V and tried taps up to 24, which put Vx near 1.87 V at ss_cold, above vdd, and it missed taps 22 and 21. It now follows two conversions, of 0.968994 V (code 661) and 1.065674 V (code 727), whose MSB trials go 16, 24, 20, 22, 21 and 16, 24, 20, 22, 23, so taps 20 and 21 are entered from above, 22 from both sides and 23 from below, and Vx stays between 0.62 and 1.04 V at ss_cold (printed as settle_vx_min_v and settle_vx_max_v, and the run fails outside the rails). The worst MSB residue is then the bit-4 return from tap 21 to tap 20 of the first path, 0.22 to 0.33 mV on the plate (0.15 to 0.23 LSB) at ss_cold, where the LSB plate's steps kick the MSB plate while tap 20 is slow. The model applies the largest fraction of each bit to every step of that bit, and DNL stays within 0.56 LSB at ss_cold (run model, five samples). No change to the tree has been made.

Sampling delay near 0.9 V at ss_cold
   The first release took the sampling delay as the lag of pm behind vin, 1.1 to 2.3 ns at tt and 34 to 41 ns near 0.98 V at ss_cold, and the model's near-Nyquist SNDR at ss_cold was 42.5 to 44.1 dB. The held charge lags further, because the Vx reset switch carries the array's tracking current (see Sampling below), so that figure was optimistic. The model's delay now comes from the held-charge run.

Floating plates pulled off vcom in the weights run
   ``benches/model_dac.sp`` held the floating Vx and vxr at vcom through 1 TOhm, and the switches' leakage (about 5.8 pA at 85 C) pulled both to 0.074 to 0.079 V at ss_hot and 0.063 to 0.068 V at ff_hot. The preamp's pair was then off and its input capacitance missing, so weight_msb read 0.888 at ss_hot and 0.864 at ff_hot, 2.8 % and 4.3 % high, and the model's input-referred noise read 3 to 4 % low. The holds are now 0.3 GOhm and noiseless, which leaves Vx at 0.8983 V at ss_hot and moves weight_msb by 3e-5 against an ideal hold. The run prints dac_vx_op_v and dac_vxr_op_v and fails when either is more than 10 mV from vcom (run model, five samples at ss_hot and ff_hot: weight_msb 0.864 to 0.865 and 0.827 to 0.829).

Fresh clone without the Python packages
   On a fresh clone ``make`` stopped at "there is no file build/gds/imasar_string.gds", because the convert target did not build the drawn cells, and with numpy absent every post script failed after about 14 CPU-minutes of simulation, since only ``.ci/run`` installed the packages. ``make`` now builds the GDS before it converts, and every target that simulates first runs the target ``packages``, which imports each package of ``requirements.txt`` in ``$(PYTHON)`` and in the ``python3`` that signoff runs, installs the list with pip when one is missing, and stops when it cannot. ``.ci/run`` installs from the same list. Tried in a clone with an empty virtual environment as ``$(PYTHON)``: the check installed numpy, pytest and klayout and built both GDS files (8.8 s), and the whole ``make`` then converted the eight inputs to their ideal codes (4 min 53 s, 29.5 CPU-minutes). With numpy removed and pip cut off from its index, ``make`` stopped at the check with exit 2, before synthesis and before any simulation. That try was made on the tree before the bootstrapped switches. On an earlier commit of the bootstrapped switches (de85e41, not kept in the history) it was made again in a fresh clone with an empty HOME and an empty virtual environment first on PATH, so that both ``$(PYTHON)`` and the ``python3`` of signoff's post scripts lacked every package: the check installed them, and ``make`` synthesised the SAR, built both GDS files and converted the eight inputs to their ideal codes at tt (6 min 29 s, 40.5 CPU-minutes on 8 cores).

Icarus and the model
   A ``case`` on a ``string`` in Icarus 13 raised ``VVP ERROR: %cmp/u operand width mismatch`` on every call while the codes were still written, so the record testbench decodes its mode once into an enum, and ``benches/model_sim.py`` fails on any ``VVP ERROR`` line. Icarus does not support unpacked array parameters, so the model's tables are variables read from the parameter file. The ramp of 18,500 conversions took about 25 s with the input updated every 10 ns and 7 s with it updated once a clock, which the slope estimate at the sampling instant allows on a ramp.

Flow temporary files
   The stock flow left its GUI runtime folder and Yosys' Liberty cache in /tmp. ``flow/run.sh`` gives the tools a temporary folder of their own and removes it at exit.

Sampling
--------

Held charge behind the input
   The converter holds the charge of the array at the fall of rst, so the sampled value lags vin through the input switch and the 1 kOhm source on pm, and also through the reset switch of Vx, which carries the array's tracking current. Run lag reads the held Vx - vxr against ramps of 0.59 V/us through 1 kOhm at five levels, each crossed once rising and once falling, and takes the lag at each level from the pair's difference. On the first release (commit 832f74e, with this bench's ports fitted to it, in its first form with msb held at 0.75 V) it gave 1.60 to 2.88 ns at tt, of which pm's own lag was 0.93 to 2.12 ns, and 13.8 to 46.6 ns at ss_cold, where pm lagged by 1.2 to 34.8 ns. About 12.6 ns of the lag at ss_cold is the 16 um reset NMOS, about 20 kOhm at vcom near its threshold, and up to 34 ns near 0.98 V is the input transmission gate in its dead zone. With that held-charge delay the model's near-Nyquist SNDR of the first release is 40.0 to 41.5 dB at ss_cold and 59.9 to 60.4 dB at tt (run model, five samples, on that commit).

Bootstrapped switches
   The input switch is now a 4 um nfet whose gate a 200 fF MIM capacitor holds at vin + vdd while it samples, with its body on the capacitor's bottom plate, so its resistance no longer follows vin (about 200 ohm at every level and corner). The reset switches of Vx and vxr are 1.5 um nfets driven by one such driver from vcom, about 800 ohm. Small transmission gates hold Vx and vxr at vcom in idle, when the input switch is open and the capacitors charge. Run lag, in its present form (see the note on reading the held charge near vcom), gives 1.69 to 1.71 ns at tt, 2.06 to 2.09 ns at ss_cold, 2.41 to 2.45 ns at ss_hot and 1.34 to 1.36 ns at ff_hot, a spread of at most 0.044 ns, and the model's near-Nyquist SNDR is 60.4 to 60.8 dB at tt, 60.9 to 61.1 dB at ss_cold, 60.4 to 60.8 dB at ss_hot and 59.8 to 60.3 dB at ff_hot (run model, five samples, in the clean-clone CI run of commit de85e41).

Offset of 4 LSB from the boosted reset switches
   With two 4 um reset switches, each with its own driver, the first conversion at tt read 444 for 448. When the boosted switches open, their channel charge splits between vcom and the array, and the two sides of the array reach AC ground through unequal impedances: pm through the input switch and 1.2 kOhm, pr directly on vrefl. Vx dipped by 70 mV and vxr by 25 mV at the instant (ss_cold), and the held difference was 4.6 mV. The reset switches are now 1.5 um on one shared driver, and each driver releases its bottom plate two inverter delays after its phase falls, so that no current runs from vcom to vss through the driver while the switches open. Run lag then reads the held difference at vin = vmsb as 0.1 to 0.4 LSB at every corner, and convert gives the ideal code at tt, ss_cold and ff_hot for the inputs tried.

Kit junction models in a transient
   The first form of this note said that the kit's parasitic diode subcircuits for the isolated p-well (sky130_fd_pr__model__parasitic__diode_pw2dn) and the deep n-well (diode_ps2dn) carried microamperes at 0.8 V of reverse bias. That reading came from instances with the anode on the n side, which were forward biased. Reverse biased, as the kit's models are included by signoff, they leak picoamperes (runs junction_pw2dn and junction_ps2dn at ff_hot: pw2dn of 100 um2 and 40 um at 0.8 V 2.64 pA, of 48 um2 and 28 um at 1.9 V 2.89 pA, ps2dn of 150 um2 at 2.5 V 46.0 pA, of 80 um2 and 36 um at 3.8 V 40.6 pA, the same in an operating point and a transient). Their model gives a series resistance of 900e-12 Ohm over the area in um2, about 2e-11 Ohm, and with them in the bootstrap the transient fails. On the middle node, which the discharge stack drives through its channels, bootstrap_stress stopped with "Timestep too small" at about 202 ns at ff_hot and ss_cold. With the kit diodes on the bottom plate and the top alone, run lag gave lags of -0.86 to 3.6 ns and static errors of 1.0 to 2.4 LSB that jump from level to level, where the same design with capacitors gives 1.36 to 2.45 ns and at most 0.0021 LSB, which is a numerical failure and no circuit effect. The wells therefore stay as capacitance from the kit's cj and cjsw at the estimated well sizes (the cell is not drawn yet), and their leakage, picoamperes, is left out. This stands in ``signoff/pending``.

Terminal voltages above 1.95 V
   With the deep n-well on vdd, the bottom plate's p-well dipped about 0.14 V below vss when the switch opened and reached 2.04 V from the deep n-well at ff_hot, and with the middle node's p-well under the boosted n-well that junction reached 2.45 V. The bottom plate's p-well now sits in a deep n-well joined to the boosted n-well on top, so it is never more than vdd below it, and the middle node has a deep n-well of its own on vdd. Both junctions then stay within 1.92 V.

   Run bootstrap_stress reads every terminal pair of the drivers' transistors and capacitors and of the three switches, but not of the four delay inverters of each driver, which switch between vss and vdd. Three transients still exceed 1.95 V, and no fix has been tried yet (``signoff/pending``). The largest is on the input driver's discharge nfet (xnoff) and fails the plan. When smp falls, the stack pulls the middle node to vss within a few hundred ps, while the boost capacitor keeps feeding the gate node at vin + vdd through xpgate until the bottom plate is released four inverters later. xnoff then carries most of vin + vdd from drain to source for up to 0.13 ns at every opening of the switch, with inputs in the upper part of either range: 2.44 V at vin = 1.5 V and 2.77 V at vin = vdd at ff_hot, 2.37 V and 2.54 V at ss_cold, and 2.01 V at 0.98 V at ff_hot. It stays below 1.95 V at vin = 0. The reset switches' driver, whose input is vcom, does the same with 1.95 to 2.00 V at the 1.9 V corners and at most 1.87 V at the 1.7 V corners. At those corners the clock generator's phases also overshoot vdd by up to 0.1 V for about 0.04 ns at their edges (boost_b reaches 1.97 V at ff_hot and 2.00 V at ss_high_cold), so the drivers' stack and kick devices read 1.95 to 2.00 V at every input. The third is the bench's first sampling alone, which starts from the deck's operating point with Vx at 0.29 V where the converter's idle state holds it at vcom: at vin = 0 the reset switch of Vx then carries 2.02 V from gate to Vx for 0.7 ns at ff_hot (2.09 V at ff_hot_rc_high), and at most 1.73 V in the samplings after it. Only the boosted wells' junctions to the substrate may exceed 1.95 V by the plan, and they reach up to 3.37 V (ff_hot, vin = vdd).

Input switch over 1.95 V at vin = vdd
   With vin at vdd, the top of range 1, bootstrap_stress at ff_hot gave 2.009 V between vin and the input switch's body as smp rose (1.840 V at ss_cold). The driver let go of its bottom plate two inverters after its phase, before its own pass device conducted, so the capacitor fed the rising gate with its bottom plate floating and the body fell to -0.13 V, while the gate's edge kicked vin about 30 mV above vdd through the switch's overlap capacitance and the 1 kOhm source. The bottom plate is now released four inverters after the phase, its pull-down is 8 um and the pfet that lifts the gate 2 um, so the gate rises more slowly and the bottom plate is held until the switch conducts. Run bootstrap_stress then gives 1.938 V between vin and the body at ff_hot and 1.722 V at ss_cold at vin = vdd, with the body no lower than -0.020 V and the gates' droop at most 0.063 mV. Run lag is unchanged (1.709, 2.090 and 1.356 ns at tt, ss_cold and ff_hot, spread at most 0.032 ns).

Gate droop at ff_hot
   The boosted gates drooped by 146 to 182 mV over a 1.25 us sampling phase at ff_hot, through the subthreshold current of the 0.15 um devices that hold top and the gate off: the pfet that charges top from vdd, the pfet that lifts the pass gate's control, and the nfet above the discharge stack. These three now have 0.5 um channels, and run bootstrap_stress gives a droop of at most 0.06 mV at ff_hot and 0.02 mV at ss_cold.

Boost capacitor recharged in the hold phase
   A shorter lag bench, with 200 ns between samplings, read 5.3 to 7.5 ns at ss_cold, because the 0.5 um charging pfet does not refill the capacitor in that time. A conversion leaves 2.75 us, and idle is longer still, so the bench keeps 500 ns between samplings, where it reads the same lag as with 500 ns of sampling and 500 ns of hold.

Lag bench on the clock generator
   With the clock generator and the latch in the deck, run lag took 39 to 51 s for its ten samplings, and the model bench runs it once for every sample. Its 20 phase-delay cells ripple at every edge of sample and set no figure here, because the held charge is fixed where rst and boost fall together. The deck now drives rst, boost, smp and cnv through the clock generator's output cells (inv_4) from the bench, with rst and boost falling together and smp 3 ns and cnv 6 ns later, and loads the preamp with 10 fF in place of the latch. It takes 6 s at ff_hot and reads the same lag within 0.01 ns.

Held charge read far from vcom
   The lag bench first held msb at 0.75 V, so that in each hold Vx sat up to 0.56 V from vcom, and it took the array's weight from a line through the five levels' held values. The array's weight is not constant there: a 20 mV step of msb in each hold gives 0.853 with Vx at vcom and 0.853 to 0.888 with Vx 0.19 to 0.57 V away at tt, through the capacitance of the preamp's gates and the switches' junctions on Vx, which moves with Vx. A conversion decides with Vx near vcom, so that change costs it nothing, but the bench read its lag off the wrong weight: a spread of 0.095 ns at tt where the lag is flat within 0.026 ns. Worse, with the boost fault planted, the held charge at ss_cold followed vin so poorly that the fitted weight came to 0.45, and the bench stopped with "weight 0.4513 of the held charge out of range". signoff counts an error as no catch, so the clean-clone CI run of an earlier commit of this design (73036c4, not kept in the history) failed its faults check. The deck now puts msb at each sampling's own level, so that Vx holds near vcom as at a decision, and steps msb by 20 mV in each hold, so that each level has its own weight from the array alone, whatever the input switch does. A pair's difference gives the lag and its mean the static error of the sampled value, which is a row of its own, held_charge_error (0.1 LSB). On the design the static error is at most 0.0021 LSB (ss_hot). With the boost fault the three rows fail at every corner with figures: lag 15.7 to 117.9 ns and static error 163 to 212 LSB (``signoff sim`` in a copy with the fault's patch), and the faults check of the clean-clone CI run of commit 5f2c7f3 counts it caught.

Modes
-----

This section is the plan for the second input range and power-down, written before they were built and read by a reviewer who had only the specification, this plan and the netlists (findings R30 onwards in ``doc/design_review.rst``).

Ports
   Two static inputs join the converter. range selects the full scale: range = 0 is 0 to vrefh (1.5 V), and range = 1 is 0 to vdd, ratiometric to the supply, where a code is floor(1024 vin / vdd). pd, active high, powers the converter down. Both are asynchronous to clk and are expected to change only while start is low, but neither may leave the converter in a wrong state when they do not.

String feeds
   The top of each string is fed by a new leaf cell, imasar_feed, placed once for each string and identical in both places. It holds a pfet_01v8 from vrefh (range 0), a pfet_01v8 from vdd (range 1) and an nfet_01v8 footer between the string's bottom and vrefl. Each of the three is at most 2 Ohm at ss_cold and ss_hot, sized from one-device runs of Ron x W at its own Vgs (1.5 V from vrefh for the range-0 feed, vdd for the other two), with the off current per um recorded at ff_hot (run feed_devices). Both pfets have their bodies on vdd, because the range-0 feed's drain is at vdd in range 1. The feeds are drawn at l = 0.18 um in fingers of 10 um: at 0.15 um the feed that is not chosen, with vdd - vrefh across it, leaks about 1 nA/um at ff_hot from vdd through the string's top into vrefh, several microamperes a string, and at 0.18 um 0.014 nA/um. That gives 3.6 mm for the range-0 feed, 2.7 mm for the range-1 feed and 0.8 mm for the footer. The feed's drive is made of kit cells inside the cell: a break-before-make pair of NAND gates from range, each side enabled only after the other's gate has passed two delay cells beyond its threshold, so that the feed switching off has stopped conducting before the other turns on, and an inverter from pd to the footer's gate. The charge that still passes from vdd to vrefh at a range change is measured and stated. In power-down only the footer opens. The chosen pfet feed stays on, so the string floats up to its top and no off pfet has the whole supply across it, and the idle current of a string is the footer's off current and the unchosen feed's leakage (R23). The 0.5 Ohm of reference wiring to each string stays in the parent, so each end of a string sees 2.5 Ohm at most. At 65 uA (81 uA at 1.9 V in range 1) the footer lifts both strings' bottoms alike by about 0.1 LSB (the offset) and the feed lowers both tops alike (the gain), and a difference of 14 Ohm between the two cells would be needed to move an MSB step by 0.02 LSB.

Range 1
   With the strings across vdd an LSB is vdd/1024, 1.66 to 1.86 mV. The trial code 512 puts the MSB tap at vdd/2, so Vx spans vcom + 0.85 (vdd/2 - vin) for vin from 0 to vdd, 0.18 to 1.62 V at 1.7 V and 0.09 to 1.71 V at 1.9 V, inside the rails with the reset PMOS's leakage margin. The input switch sees vin up to vdd, so its boosted gate reaches 2 vdd and the terminal-voltage run covers vin = vdd at ff_hot and ss_cold. The voltage coefficient still cancels, because both strings carry the same voltage in either range. The comparator's input-referred noise in volts is that of range 0, and is a smaller fraction of the larger LSB.

Power-down
   pd forces the SAR into its idle state asynchronously, as rst_n does, except that data keeps the last result. A conversion interrupted by pd is abandoned and gives no done. pd also opens both footers, turns off the preamp's bias branch and tail (a pfet in series with the bias resistor, and an nfet that grounds nbias, so that the tail and the bleed mirror carry nothing), and stops lclk and clk_sar with the kit's clock-gate cell sky130_fd_sc_hd__dlclkp_1 at the clock generator's input, so that the delay cells, the latch and the logic stop while clk runs. The gate's latch is transparent while clk is low, so a change of pd reaches it only between clock pulses, and a change within its setup time of a rising edge can at worst shorten one pulse. The SAR's release from pd therefore passes through a two-flip-flop synchroniser on clk_sar inside imasar_sar, which pd sets asynchronously and rst_n clears asynchronously, pd taking precedence, so that the conversion logic leaves its idle state two clk_sar edges after the gated clock starts and never on a shortened pulse, while the first conversion after reset keeps its timing and no flip-flop is unknown after reset. pd rising within a flip-flop's setup time of an edge 0 can cut done short and leave data mixed, so data is valid only after a done that lasted a whole clock. In the idle state rst holds Vx and vxr at vcom, the input switch is open while its bootstrap capacitor charges, and cnv holds the MSB tap of code 512 on pm, which in power-down is the top of the floating string.

Range changes
   range drives the feeds directly. The SAR registers range on every clk_sar edge, and a conversion during which range changes is abandoned without done and starts again from sampling, so a result never mixes the two ranges. In power-down the feeds follow range while the clocks are stopped, and the first conversion after pd falls uses the range then applied.

Wake-up
   When pd falls with start high, the footers close within a few nanoseconds, the strings settle in tens of nanoseconds (23 kOhm against the trees' junctions), the preamp's bias settles within about 100 ns, and the bootstrap capacitors are already full, because they charge in the idle state. The synchroniser's two edges and the four sampling steps give about 1.5 us before the sampling instant, so the first conversion after pd is correct.

Idle current
   Taken from a transient with clk running, with the SAR as its gate netlist on transistors so that its leakage counts. The current of vdd and the current of vrefh are each taken as a magnitude and added, because the unchosen feed's leakage leaves vdd and enters vrefh, and a plain sum of the two would cancel it. The parts: the two footers off with about vdd or vrefh across them (about 10 nA each at ff_hot at 0.8 mm), the unchosen feeds (about 50 nA each), the clock gate's input stage toggling (about 0.1 uA), and the leakage of every cell and device, about 1.1 uA at ff_hot from the kit's Liberty, 0.7 uA of it in the SAR. The budget is 1 uA at tt and 5 uA at ff_hot in both ranges.

Logic
   imasar_sar gains the inputs range and pd. Its state flip-flops are cleared by rst_n or by the pd synchroniser, its data register by rst_n alone. The synchroniser is set asynchronously by pd and released on two clk_sar edges. The SAR still goes through the kit's stock flow in one clock domain. The testbench around the model gains pd raised at clock 10 of a conversion and released, start falling while pd is high, a range change in mid-conversion, and conversions back to back in both ranges. The reset test still fails on any unknown output.

Model
   The model gains range, pd and vdd. In range 1 its taps are the range-0 taps scaled by vdd/vrefh, which is exact for the strings' own voltage ratio and leaves the voltage coefficient's small difference between 1.5 V and vdd out of the model. pd holds the model's logic idle as in the RTL.

Rows
   All are the project's own, in ``signoff/imasar.toml``. Code error in range 1 from the convert bench with range = 1: the 5 %, major-carry (511.5/1024) and 95 % inputs at tt within 1.5 LSB, the 5 % and 95 % inputs at ss_cold, ss_hot and ff_hot within 2 LSB, 9 conversions in all; supply current in range 1 from the tt runs within 500 uA; comparator noise in range 1 at ss_hot within 0.25 LSB of that range, from the noise bench's own run; idle current of vdd and vrefh from a transient with clk running at tt (1 uA) and ff_hot (5 uA) in both ranges, four short transients of the core; the first conversion after pd falls within 1 LSB at ss_cold and ff_hot, two conversions. Vx's range in range 1 is printed at every corner. Outside CI the idle current at ff, 1.7 V, 85 C is recorded once.

Cost
   A conversion with the feeds, the clock gate and the preamp's pd devices must cost no more than one without them (93 CPU-seconds at tt with eight side by side), and the new rows land only after a side-by-side ``rusage all`` of the same input shows it (``make cost``). A rise is traced through the time points, the rejected points, the iterations a point and the node that limits the step, and fixed where it arises. The range-1 rows add 9 conversions (about 14 CPU-minutes), the idle rows four transients of about 1 us after the clocks stop, and the wake rows two conversions: about 22 CPU-minutes, about 11 minutes on two cores. The tree fault moves from the model's DNL (20 model samples, 923 s in series) to a row of its own on the settling of pm after an MSB step, read at the strobe at every corner within 0.25 LSB, which runs the model's settling deck alone with nominal devices (about 20 s a corner).

As built
   The design differs from the plan above in four points, each with its note below. The break-before-make is two nands of the feed cell's own transistors, with strong pull-ups and weak pull-downs, in place of kit gates and delay cells, because the kit cells cost time at every point of a conversion. The clock gate drives the latch's clock inverter and the delay chain directly. range is registered twice and the two copies compared, so a change is acted on one edge later than planned. After pd falls the first done comes at the 18th clk_sar edge. The idle transmission gates hand Vx and vxr to the boosted reset pair while it samples, and vcom is decoupled in the switch cell, to remove the nominal offset.

Feed drivers of kit cells
   The first feed cell drove each pfet through a kit nand2, a buf_4 and two delay cells, and the footer through an inverter, nine kit cells a feed. With them, the clock gate and the preamp's pd devices in, one conversion at tt at 0.6569824 V had 5659 circuit equations against 4776, 10485 accepted and 3892 rejected time points against 10287 and 3791, and 53311 Newton iterations against 51321 (``make cost``). The kit cells' transistors and internal nodes, evaluated at every time point though they never switch in a conversion, were most of the rise. The break-before-make is now two nands of the cell's own transistors, with strong pull-ups and weak pull-downs, so that a feed turns off in a few ns and on over about 40 ns once the other gate has passed the nand's raised threshold, and the footer has an inverter of its own: 15 devices a feed. Run feed_switch, with one feed cell and one string, gives at most 0.10 mA and 0.20 pC from vdd into vrefh through its two pfets at a change to range 1 (ss_cold), and 0.004 mA and 0.002 pC back, besides the 2.8 to 4.3 pC that the range-0 feed's gate couples into vrefh through its overlap as it rises.

Clock gate's own time points
   With the feeds on their own devices, the clock gate alone still added about 230 accepted and 90 rejected time points and 2,500 iterations a conversion, against a copy without it (10514 and 3885 points with it, 10234 and 3786 without, side by side on one input). Its latch and output switch at every clk edge. The gate's output edges are as sharp as a buffer's, so it now drives the latch's clock inverter and the delay chain directly and the clkbuf_4 that sharpened the bench's 1 ns clock is gone, and the convert bench drives data and done, which go to the bench alone, from the co-simulated logic's bridges without kit buffers. Side by side with the landed design on one input at tt (0.6569824 V), a conversion then takes 10226 accepted and 3794 rejected time points against 10287 and 3791, 51960 iterations against 51321, and 137.6 s of analysis against 136.9 s, with 4829 circuit equations against 4776. The cost per conversion is the same within the spread of repeated runs (136.9 to 174.2 s for the same landed deck under different loads).

Offset deck without its latch clock
   After the clock generator's clkbuf_4 was dropped, no cell used that kit cell, so signoff's netlist lacked it and the model's offset deck, which clocked its latch through one, stopped with "unknown subckt". The deck now clocks its latch through the kit's clock-gate cell held open, as the core does.

Set and clear in one flip-flop
   The pd synchroniser needs a flip-flop that pd sets and rst_n clears. Yosys's slang reader refuses one ("multiple asynchronous loads unsupported"), and a single asynchronous load mapped onto the kit's set-and-clear flip-flop missed a change of pd while rst_n was low in RTL simulation, including time zero of the co-simulation. The SAR is now read by Yosys's own SystemVerilog reader, with a true set and clear process whose clear is written rst_n or pd, so that simulation and gates agree in every order.

Range compared before it was registered
   Comparing the range input itself with its value at the last edge fed an asynchronous input into every state flip-flop, so a change near an edge could split the state and give a done whose result mixed the two ranges. range is now registered twice and the two registered copies are compared, with a flag that skips the comparison at the first edge after reset or pd.

Tie cell in the gate netlist
   The RTL's new constants brought a tie cell, whose unused output the synthesis leaves out of the netlist, and the netlist writer failed on its missing port. The writer now knows the tie cells' outputs.

Delay chain's time points
   The clean-clone run of commit 52d945e cost 201.6 CPU-minutes, and a run pinned to two cores (commit 51d6687, stopped after 45 minutes) converted only the eight tt inputs in its first 28 minutes, 303 to 388 s each two at a time, so the whole run would have taken about 115 minutes, over the 90 that a 2-core CI machine allows. Counting a conversion's accepted time points by clock period (ss_hot, 0.4680176 V) gave about 250 in each high half and 238 in each low half, and of those about 110 fell 4 to 16 ns after each edge, where the four loaded delay cells of clk_sar switch one after another with slow edges. The chain is now two clkdlybuf4s50_1 cells, each loaded by 430 fF, before the clkbuf_8 that drives the flip-flops, so clk_sar's own edge stays sharp. Side by side on the same input at ss_hot the conversion took 151 s against 211 s and 8078 accepted time points against about 9900, with the same code and bit-0 margin (0.543 mV). td is 8.0 ns at tt, 15.2 ns at ss_cold and 6.2 ns at ff_hot (run clockgen_timing), still several times the latch's decision time, and the flow's constraints now take comp 5.1 ns ahead of the edge at ff_hot (setup slack 3.35 ns, hold slack 0.25 ns, run flow).

Block runs crowded on two pinned cores
   The model bench overlaps a sample's block runs in three threads when the machine has more than three cores to spare. It counted the machine's cores, so a run pinned to two cores (``taskset -c 0,1``) on an 8-core machine still started three block runs in each of its two samples, and the convert bench's agreement runs at tt did the same beside a second conversion. It now counts the cores that its affinity allows, and runs the block runs one after another there.

Power-down from time zero in the co-simulation
   A pd held high from time 0 set the synchroniser in the co-simulated logic only through the order of events at time zero. The wrapper holds pd low for the first 1 ps, so that it has a definite rising edge, as rst_n has its power-on pulse.

Boundary calibration
--------------------

This section is the plan for the calibration of the boundary step, written before any of it is built, read by a reviewer who had only the specification, this plan and the paragraph that asks for it, and revised for the findings R49 to R61 in ``doc/design_review.rst``.

Principle
   The boundary error of MSB step k is e_k = (wm S_M(k) - wl S_L) / L in LSB, where S_M(k) is segment k of the MSB string, S_L the whole span of the LSB string (t0 to t32), wm and wl the two plates' weights at vx - vxr, and L = wl S_L / 32 the LSB at vx - vxr. Its common part, the mean e over the 31 steps, comes from the capacitor ratio and the two strings' spans and moves every boundary alike. The rest is each segment's own mismatch, about 0.02 LSB rms, and stays. The calibration measures e with the converter's own DAC and comparator, and sets a trim t so that e + t d is within half a trim step d of zero. Both parts of e are ratios of like elements fed from the same references, so one trim serves both ranges.

Trim element
   The trim adds capacitance between pm and vx (t > 0) or between pm and vxr (t < 0), so that it acts on every MSB step alike and on nothing that pl does. A capacitance C moves every boundary by C / Cu LSB, where Cu = 26.6 fF is the LSB plate, so a step of d = 0.016 LSB is 0.43 fF. The kit's smallest capacitor, the 1.8 um x 1.8 um vertical parallel-plate capacitor of 0.78 fF, would give 0.029 LSB. A bridge capacitor that divides a larger unit needs a floating node with a reset switch of its own, a larger Cu would slow the plates' settling, which has little margin at ss_cold, and a series resistor in the LSB string can only shorten S_L. The trim units are therefore metal fingers drawn into the array cell beside vx and vxr, and they reach the benches through the array's extraction, as its wiring capacitance does. This is the one element of the converter that is not a kit device, and LVS does not see it, so the array's configuration gains a bench that extracts each group's capacitance to vx and to vxr and checks the binary ratios within 0.25 unit and the two sides' units within 0.5 %. Each side has six binary groups of 1, 2, 4, 8, 16 and 32 identical fingers (27 fF), and each group's bottom plate leaves the array as a port on a route shielded from vx and vxr. In imasar_switches each group has a break-before-make pair of transmission gates to pm and to vrefl, sized for that group alone (14 fF at most against pm's 851 fF). Unselected groups rest on vrefl. Both sides carry the same 27 fF, so vx and vxr stay matched, and at trim code 0 the only change from the uncalibrated converter is 3.1 % more capacitance on each top plate (27 fF on 878 fF), which raises the input-referred comparator noise and offset by 3.1 %.

Trim register
   The trim register is 7 bits, two's complement, and reset to 0 by rst_n alone. Its value t selects as many units as its magnitude, on the side given by its sign, and in a conversion those units follow pm in every phase. The calibration loads at most +-28, 0.45 LSB of boundary at the nominal d, where the LSB's weight within an MSB segment moves by 31/32 of that, so the gain changes by at most 0.44 LSB. Both limits hold for a unit from 11 % light to 14 % heavy. The measurement uses the range -63 to +63 and saturates there, never reaching -64.

Calibration switches
   Two are added to imasar_switches. A transmission gate takes pl to the LSB string's t32 port, which the string cell takes at the same point of its end link as every other tap, so that the reference wiring beyond it is not in the measured span. It and pl's tree gate form a break-before-make pair, because the tree reaches t31 only. In calibration sampling (calm) the clock generator holds the input switch and pl's vrefl switch open and keeps the tree gates closed while sample and track run as in a conversion, so that the bootstrapped reset pair sets the sampling instant exactly as in a conversion while pm and pl sit on taps that the code chooses. The offset that the calibration sees is then the conversion's own.

Measurement
   Each decision samples the DAC in one state and compares it in another, and the comparator fires on D + o + n, where D is the change of vx - vxr in LSB, o the offset (about 2.4 LSB rms over samples, from the five-sample figure of the model bench, larger than the earlier estimate of 2 LSB at 3 sigma) and n the comparator and kT/C noise (0.15 LSB rms at ss_hot). Four configurations are used, with an integer n0 and codes u and t:

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Sampled
        - Compared
        - D
        - Used
      * - O, offset
        - pm on tap 1, pl on t(32 - n0) or t32, u units on vrefl
        - pm on tap 1, pl on t32 or t(32 + n0), u units on pm
        - n0 + u d
        - search, and before M
      * - O', offset inverted
        - as O, with u units on pm
        - as O, with u units on vrefl
        - n0 - u d
        - before P
      * - P, step down
        - pm on tap k + 1, pl on t0, t following pm
        - pm on tap k, pl on t(32 + n0)
        - n0 - e_k - t d
        - n0 <= 0
      * - M, step up
        - pm on tap k, pl on t(32 - n0), t following pm
        - pm on tap k + 1, pl on t0
        - n0 + e_k + t d
        - n0 > 0

   In O and O' pl moves over the same top segments of the LSB string, as many as the magnitude of n0, as in the P or M that follows, so the integer parts cancel exactly, and pm's tap 1 lies one segment above vrefl, so a unit moved onto it weighs what it does on an MSB step. With u_O and t_P (or t_M) the codes at which each configuration's decisions split evenly, O' and P give e = (u_O - t_P) d, and O and M give e = (u_O - t_M) d. The trim that nulls the mean step is t = t_P - u_O or t = t_M - u_O. u_O and the loop's code then lie on the same side of the bank, so a difference between the two sides' unit weights does not enter. The comparator's offset cancels in the difference, whatever its sign or size within the search's +-32 LSB.

   Each configuration's loop moves its code one unit after every decision toward its null:

   .. list-table::
      :header-rows: 1

      * - Loop
        - Comparator fires (D + o + n > 0)
        - Code
      * - u in O
        - D too large
        - u - 1
      * - u in O'
        - D too large
        - u + 1
      * - t in P
        - D too large
        - t + 1
      * - t in M
        - D too large
        - t - 1

Timing of a decision
   The sampled state (code, top, group selects and follow) is loaded at the start of sampling and held one clk_sar period after the edge that ends it, so that the reset pair has opened and vx and vxr float before any tap or group moves. The compared state is loaded at the next edge, and the comparator decides on the edge after it. A decision then takes five periods: three of calibration sampling, in which the reset pair's bootstrap recharges as between conversions, one of hold and one of compare, 1.25 us at 4 MHz. A transistor transient at ss_cold and ff_hot shows the sequence of one O and one P decision with every switch's edges.

Noise
   A loop's null is taken as the mean code over 2048 decisions after 64 decisions of settling. With d = 0.016 LSB much finer than the noise, the mean of a sign-sign tracking loop has an error of about 1.25 n / sqrt(N), 0.0041 LSB for each of the two loops and 0.0059 LSB rms for their difference. The trim's rounding adds d / sqrt(12) = 0.0046 LSB rms, so the common part is set within 0.0077 LSB rms (a Monte Carlo of the loops at review). In P and M the step k advances at every decision, cycling through the 31 steps, so the mean code is the mean over steps, and each step's own spread (about 1.3 units rms) acts as more noise in the loop. The 0.01 LSB target holds up to 0.22 LSB rms of decision noise, against 0.15 LSB at the worst corner.

Sequence
   cal is a static input, registered twice as range is. A calibration is requested when the registered cal rises, or is high at the first clk_sar edge after reset or power-down, so that cal tied high calibrates after every reset and wake-up. A request is taken when the conversion logic is idle, at the edge 0 that ends a conversion when start is high, and before a conversion that start would begin on the same edge. cal falling during a calibration changes nothing. While it runs, start is ignored, and the output calibrating is high. Its steps are:

   1. A binary search for n0 in -32 to 31 with configuration O and u = -31, 6 decisions, which leaves o + n0 within half an LSB of zero.
   2. Tracking of u in O' if n0 <= 0, or in O if n0 > 0, from 0, 64 decisions, then 2048 decisions summed.
   3. Tracking of t in P or M from u, 64 decisions, then 2048 decisions summed, with k cycling through 0 to 30.
   4. If either loop's mean lies within four units of a rail, n0 is stepped by one toward the other side and steps 2 and 3 run once more.
   5. The trim t = round((sum of t - sum of u) / 2048), limited to +-28, is written to the trim register. data takes it in data[6:0], two's complement, with data[9] set if the trim was limited, a loop's mean was still at a rail after the retry, or n0 was at the end of its range, and done rises for one clock while calibrating is still high. calibrating falls on the next edge.

   If start is still high, conversions resume with sampling on the next edge. pd abandons a calibration at once, as it does a conversion, without done, and the trim register and data keep their values, so the groups return to the register's selection. A change of range also abandons it, because the LSB's size changes between its measurements, and the request stands, so the calibration starts again. The trim is kept over later changes of range.

Time
   6 + 2 x 2112 decisions of 1.25 us take 5.3 ms, and with the retry of step 4 10.6 ms, within the 20 ms allowed.

Logic
   The sequence is a module beside the conversion logic, imasar_cal, and shares the code register, which drives the trees in both modes. New outputs to the core: calm, top, the six group selects of each side and follow, which is low in O and O' so that the selected units move between the phases. The clock generator takes calm. The sums are 18-bit accumulators and the counters fit in 12 bits. It goes through the same stock flow in the same clock domain. The testbench around the model gains calibrations with known boundary errors of either sign up to +-0.6 LSB, offsets of either sign, small (n0 = 0) and large (+7.3 and -6.8 LSB), with trims at both ends of the range and the retry, cal raised during a conversion with start high and with start low, pd during each step of a calibration, and a range change during one.

Model
   The model gains the trim's units on both sides, with weights from the charge transfer of the extracted array, the top switch and the calibration sampling mode, as the same equation with the sampled state in place of vin. The model bench runs the whole sequence in Icarus with each sample's parameters, offset and noise, prints the chosen code, the flag and the calibrated DNL, and its 20 samples at four corners check the noise figure above.

Row
   The worst boundary step after calibration, mean plus 3 sigma of 30 samples, at every corner on the extracted strings and array, within 0.12 LSB, a row of the project's own from a command bench, trim_search. For each sample it takes the taps and every plate's and group's weight from the boundary bench's runs, the offset from DC runs of that sample's preamp and of the latch's input pair, and the noise from the corner's .noise figure. It then runs the logic's own calibration in Icarus through the model with that sample's parameters, offset and noise, and applies the code that comes out. The uncalibrated boundary row stays as it is. A Monte Carlo of the sequence at review, with the centred search and the retry, gave a median of 0.078 LSB for the row's statistic, and no set of 30 samples above 0.12 LSB with d 15 % light. Its cost must stay near the boundary bench's: about 17 s for 30 samples at ss_cold, plus about 0.5 s a sample for the DC runs and one Icarus run a corner for all 30 samples, about 40 s a corner, so that a fault's rerun of the row takes under 3 minutes on one core.

Runs outside CI
   Two transistor runs check what the row's DC offset cannot show. The O and P nulls with pm sampled on tap 1 and on tap 16 agree within 0.005 LSB, so that the reset pair's injection does not depend on the tap. And vx's charge after a decision does not depend on that decision within 0.01 LSB, so that a conversion, which decides its boundary codes after opposite bit histories, sees the step that the calibration measured.

Fault
   The calibration's sign slip: the logic writes t + u, the two measurements added, which leaves the trim off by twice the offset's fractional part, up to the limit of +-28. A slip of this kind failed the row in every set of 30 samples in the review's Monte Carlo.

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
     - td (clk rising to clk_sar rising) 8.0 ns, 15.2 ns and 6.2 ns with the two-cell chain (8.6 ns, 16.0 ns and 6.6 ns with four cells). At ff_low_hot 7.2 ns and at ss_high_cold 10.6 ns. The gaps between rst, smp and cnv are at least 1.5 ns at ff_hot.
   * - hold_droop
     - ff_low_hot, ff_hot
     - Vx held at 1.55 V (vin = 0, trial 512) for 2.5 us moves Vx - vxr by at most 0.006 LSB, against 0.1 LSB.
   * - reset_injection, first release
     - tt, ss_cold, ff_hot
     - Offset left by the reset injection, Vx against vxr: 0.70 mV, 0.05 mV and 1.01 mV with the input through 1 kOhm, with 20 fF on Vx and vxr where the core has 5 fF.
   * - convert_reltol
     - tt
     - Convert at 0.7492676 V with reltol 1e-5 gives code 512 and 1.232 mV at Vx at the bit-0 strobe, against code 512 and 1.263 mV at reltol 1e-4.
   * - convert at 0.0754395 V
     - ff_low_hot
     - Code 51, exact, with 1.29 mV at Vx at the bit-0 strobe and Vx up to 1.494 V.
   * - convert at the ends of the range, first release
     - tt
     - vin = 0 converts to code 0 with Vx up to 1.570 V, and vin = 1.5 V to code 1023 with Vx down to 0.215 V.
   * - crossings, first release
     - ff_low_hot, ss_high_cold, ss_cold_rc_low, ff_hot_rc_high
     - Every block bench above, noise and boundary work at each crossing. The preamp tail margin is smallest at ss_cold_rc_low (36 mV) and ss_high_cold (45 mV). Noise is at most 0.156 LSB (ff_low_hot), td at least 7.7 ns, droop at most 0.009 LSB, and the reset offset at most 0.93 mV (ff_low_hot).
   * - crossings (``make crossings``, with the bootstrapped switches)
     - ff_low_hot, ss_high_cold, ss_cold_rc_low, ff_hot_rc_high
     - Every block bench above, noise, boundary, lag and bootstrap_stress work at each crossing. The preamp tail margin is smallest at ss_cold_rc_low (36 mV) and ss_high_cold (45 mV). Noise is at most 0.164 LSB (ff_low_hot), td at least 7.7 ns, droop at most 0.005 LSB, and the reset offset at most 0.57 mV (ss_high_cold, 5 fF loads). The lag is 1.58 to 1.81 ns, its spread at most 0.037 ns and the static error at most 0.0043 LSB. The terminal pairs of bootstrap_stress at the crossings are in its own row below. At tt vin = 0 converts to 0 with Vx up to 1.555 V, and vin = 1.5 V to 1023 with Vx down to 0.230 V. The run took 652 s on 8 cores and 17.0 CPU-minutes.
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
     - 0.983642578 V converts to 671, the ideal code, with done at the 16th clk_sar edge. Over 2.5 us the deck's settings and a 0.2 ns maximum step agree at every clk_sar edge and every latch decision. Repeated with the feeds, the clock gate and the two-cell delay chain (commit 2f0170c): 671 again, with 0.686 mV of bit-0 margin, and the two runs agree at each of the 9 clk_sar edges and every latch decision of the first 2.5 us.
   * - lag on the first release (commit 832f74e)
     - tt, ss_cold
     - Held charge behind vin: 1.60 to 2.88 ns at tt and 13.8 to 46.6 ns at ss_cold, where pm alone lagged by 1.2 to 34.8 ns (see Sampling).
   * - bootstrap_stress (``make bootstrap``)
     - ff_hot, ss_cold
     - Every terminal pair of the drivers' transistors and capacitors and of the three switches, on the design of commit f3a3a02. The largest at vin = 0, 0.98 and 1.5 V is 2.021, 2.007 and 2.441 V at ff_hot and 1.871, 1.921 and 2.366 V at ss_cold, against 1.95 V (failing, see the note on terminal voltages). From 0.98 V up it is the input driver's xnoff as the switch opens, and at 0 V at ff_hot the reset switch of Vx in the first sampling. The boosted wells reach 2.42 to 3.03 V to the substrate. The boosted gates droop by at most 0.059 mV over the sampling phase at ff_hot and 0.014 mV at ss_cold. Each run took 100 to 110 CPU-s. ``make bootstrap`` as a whole took 807 s on 8 cores and 25.2 CPU-minutes in an earlier run.
   * - bootstrap_stress at the crossings (``make crossings``)
     - ff_low_hot, ss_high_cold, ss_cold_rc_low, ff_hot_rc_high
     - As the row above, on the design of commit f3a3a02. At vin = 1.5 V the input driver's xnoff reaches 2.356, 2.458, 2.307 and 2.500 V, and at 0.98 V 1.921, 2.008, 1.880 and 2.059 V is the largest pair. At the two 1.9 V crossings the drivers' other devices reach up to 2.00 V at every input, and in the first sampling at vin = 0 the reset switch of Vx 1.986 and 2.086 V. At the 1.7 V crossings every pair but xnoff's stays within 1.87 V. The boosted wells reach 2.37 to 3.11 V, and the gates droop by at most 0.058 mV. Each run took 100 to 111 CPU-s.
   * - convert_empty (``make bootstrap``)
     - tt, ss_cold
     - Both boost capacitors at 0 V at the start: 0.0754395 V converts to 51 and 1.4245605 V to 972, the ideal codes, with done at the 16th clk_sar edge. The input switch's gate stands 1.42 to 1.66 V above vin and the reset switches' 1.49 to 1.55 V above vcom at the first fall of sample, so the capacitors charge in the reset and idle before it.
   * - bootstrap_idle and convert_idle (``make bootstrap``)
     - ff_hot
     - The switch cell alone idles for 1 ms at vin = 0 and 1.5 V: both boost capacitors hold 1.8994 V from start to end, their lowest value too. The conversion of 1.4245605 V that starts from the plates' voltages it leaves gives 972, the ideal code, with done at the 16th edge.
   * - convert_pair (``make bootstrap``)
     - ss_cold
     - 1.4245605 V then 0.0754395 V, stepped at 3.9 us, convert to 972 and 51 with done at the 16th and 32nd clk_sar edges, Vx between 0.29 and 1.49 V.
   * - reset_injection (``make bootstrap``)
     - tt, ss_cold, ff_hot
     - With the core's 5 fF loads, Vx keeps 0.44 mV, 0.27 mV and 0.45 mV more than vxr through the 1 kOhm source, so the codes read 0.35, 0.21 and 0.36 LSB low.
   * - preamp_offset, 30 samples
     - tt
     - The preamp alone with both inputs at vcom: 2.05 mV rms at its input (-2.77 to +5.03 mV), gain -3.8 to -4.8, 1.6 LSB of input at the array's weight.
   * - ringing of the other transient decks
     - ss_cold
     - Sign changes of each node's step after each edge, the mark of trapezoidal ringing: none above 0.2 mV on the clocks of clockgen_timing. comp rings by 3.6 mV in comparator_op, where it has no load, comp_neg by 0.28 mV in latch_resolve, and clk and sample by 0.6 and 1.35 mV in sar_smoke, where done still comes at edge 16 with the right codes. rst and smp move by 1 to 11 mV in hold_droop and reset_injection with only 2 or 3 sign changes, which is coupling, not ringing. None of these decks decides a figure of the specification.
   * - feed_devices (``make modes``)
     - ss_cold, ss_hot, tt, ff_hot, ff_low_hot
     - 100 um of each feed device in 10 um fingers at l = 0.18 um, 10 mV across it. Ron x W of the range-0 pfet (vsg = vrefh, body on vdd) 6.24 kOhm um at ss_cold and 5.97 at ss_hot, of the range-1 pfet (vsg = vdd) 4.39 and 4.61 kOhm um, of the nfet footer (vgs = vdd, l = 0.15 um in the cell) 0.71 and 1.29 kOhm um at l = 0.18 um. Off current at ff_hot: 0.014 nA/um for either pfet with vdd - vrefh across it, 0.012 nA/um for the footer with vdd across it. At l = 0.15 um the pfets leak 0.95 nA/um at ff_hot.
   * - feed_switch (``make modes``)
     - tt, ss_cold, ff_hot
     - One feed cell and a string through a change to range 1 and back. Through both feeds from vdd into vrefh: at most 0.082, 0.105 and 0.052 mA and 0.10, 0.20 and 0.09 pC at the change to range 1, and 0.003 to 0.004 mA and at most 0.002 pC back. The range-0 feed's gate couples 3.6, 2.8 and 4.3 pC into vrefh as it rises. The range-1 feed turns on 37, 30 and 43 ns after range rises, and the top settles at vdd and at vrefh within 0.2 mV.
   * - idle (``make modes``)
     - ff_low_hot
     - Power-down at ff, 1.7 V, 85 C with clk running: 1.21 uA in range 0 and 1.38 uA in range 1, nearly all of it from vdd.
   * - junction_pw2dn, junction_ps2dn
     - ff_hot
     - The kit's well junctions in reverse: pw2dn of 100 um2 and 40 um at 0.8 V 2.64 pA and of 48 um2 and 28 um at 1.9 V 2.89 pA, ps2dn of 150 um2 and 40 um at 2.5 V 46.0 pA and of 80 um2 and 36 um at 3.8 V 40.6 pA, alike in an operating point and a transient. See the note on the kit's junctions.
   * - bootstrap_stress at vin = vdd (``make bootstrap``)
     - ff_hot, ss_cold
     - As the row of bootstrap_stress above, on the design of commit f3a3a02: the largest pair is the input driver's xnoff, 2.766 V at ff_hot and 2.540 V at ss_cold, against 1.95 V (failing). The input switch's vin-to-body pair reaches 1.938 V and 1.722 V. The boosted wells reach 3.37 V and 3.10 V to the substrate.
   * - reset_injection, with the vcom decoupling and the hand-over
     - tt, ss_cold, ss_hot, ff_hot
     - Vx keeps 0.041, 0.029, 0.031 and 0.057 mV more than vxr through the 1 kOhm source, 0.033, 0.023, 0.024 and 0.047 LSB.
   * - cost (``make cost``)
     - tt
     - One conversion at 0.6569824 V, side by side with the landed design of the sampling release on an otherwise idle machine: 10244 accepted and 3831 rejected time points against 10287 and 3791, 52067 Newton iterations against 51321, 4861 circuit equations against 4776, and 119.1 s of analysis against 112.7 s. Four runs of each side by side gave 152.6 and 155.9 s against 130.6 and 158.4 s, and four conversions each at ss_hot with eight runs at once 672 CPU-s against 648 (+3.7 %).

Simulation time
---------------

CI has 120 minutes and its machine can have as few as 2 cores, so a clean-clone run is planned within 80 minutes pinned to two cores, 90 at the most, and every fault's row within 3 minutes on one core. The figures below are user plus system time. ngspice's own split comes from ``rusage all`` at the end of the convert deck's ``.control``. The others are the CPU time of one ``signoff sim`` command, measured while other runs shared the machine, which moved them by up to 25%.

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
   * - model, one sample, block runs and the model's three records, first release
     - 32.4 s
     - 32.0 s
     -
     -
   * - model, one sample, with the lag deck and the offset run on the clock generator, nominal devices (36.8 s of wall time with three block runs overlapping)
     - 66.2 s
     -
     -
     -
   * - lag, ten samplings
     - 6.4 s
     -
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

The bootstrapped switches, the lag bench and the fifth fault were first run on earlier commits that are not kept in the history (73036c4, 993662f and de85e41). The clean-clone run of 73036c4 took 35 min 6 s and 137.6 CPU-minutes and failed its faults check (see the note on reading the held charge near vcom). Its spec check took 898 s and its faults 1181 s, most of it the tree fault's rerun of the model, whose 20 samples signoff runs one at a time at about 55 s each. 993662f overlapped each sample's block runs in three threads at every sample: the faults took 838 s, but in the spec check, where signoff already runs eight runs at once, the threads crowded the cores, and it took 1089 s. The whole run took 32 min 35 s and 164.1 CPU-minutes. The model bench now overlaps a sample's block runs only when the machine has more than three cores to spare, as in a fault's rerun, and runs them one after another otherwise, as always on a 2-core machine. The clean-clone run of de85e41 took 30 min 12 s and 160.3 CPU-minutes (157.9 user, 2.4 system; spec check 1082 s, faults 700 s). The clean-clone run of commit 5f2c7f3, which holds the same design, took 29 min 3 s and 149.3 CPU-minutes (146.6 user, 2.7 system; spec check 1027 s, faults 684 s), with SIGNOFF PASS on every configuration and every figure as in the run of de85e41, on 8 cores that other simulations shared for most of its time. On 2 cores that is about 90 minutes, since the tree fault's rerun then runs its samples one at a time on one core. Why the spec check took over 1000 s in the later runs against 898 s for 73036c4 is not known: the decks differ only in the lag bench's steps of msb, and a lag run costs 6.4 s as before. No run has been made to separate the two.

The second input range and power-down (commit 52d945e) add 9 range-1 conversions, 2 wake-up conversions, 4 idle transients and the plate-settling row at four corners, and move the tree fault from the model's 20 samples to that row. Their clean-clone ``.ci/run`` with an empty HOME on an otherwise idle 8-core machine took 28 min 22 s and 201.6 CPU-minutes (198.8 user, 2.8 system), SIGNOFF PASS on all three configurations: the spec rows 1566 s and the seven faults 97 s, side by side, so that no fault's rerun took more than 97 s. The runs' own times, taken from their folders (wall time with eight at once, about their CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Sum
   * - convert, range 0 at four corners, range 1 and wake-up
     - 43
     - 190 to 215 s, 263 to 345 s at tt with the logic's run and the model's agreement runs
     - 149 min
   * - model, five samples at four corners
     - 20
     - 112 s
     - 37 min
   * - idle, two ranges at tt and ff_hot
     - 4
     - 51 s
     - 3.4 min
   * - settling, four corners
     - 4
     - 41 s
     - 2.7 min
   * - flow
     - 1
     - 92 s
     - 1.5 min
   * - lag, boundary (120 samples), noise, logic
     - 126
     - 11 s, 0.6 s, 1 s, 0.4 s
     - 1.9 min

Every run cost about 1.7 times what the review of the sampling release measured for the same deck (a conversion 93 CPU-s with eight side by side then, 162 s for the landed design and 168 s for this one in this session, four conversions each at ss_hot side by side), so the 201.6 CPU-minutes stand against the 113.8 that the review measured for the landed design.


The two-cell delay chain (commit 2f0170c) was run as a clean-clone ``.ci/run`` with an empty HOME and a copy of the lock beside it, pinned to five cores (``taskset -c 2-6``) while a second clean clone ran pinned to two others, so the two shared the machine's memory and caches: SIGNOFF PASS on all three configurations in 42 min 36 s and 193.7 CPU-minutes, the spec rows 2317 s and the faults 188 s, every figure as in the run of 52d945e. Its runs cost 126 to 197 s for a conversion away from tt, 205 to 364 s at tt with the logic's run and the model's agreement runs, about 100 s for a model sample, 60 s for an idle transient, 41 s for a settling corner and 84 s for the flow.

A clean clone of commit d239636, which holds the same design and later documents, ran ``.ci/run`` pinned to two cores (``taskset -c 0,1``) with an empty HOME and a copy of the lock beside it, while a clean clone of the landed design (eab7151) ran pinned to two other cores: SIGNOFF PASS on all three configurations in 79 min 1 s and 154.3 CPU-minutes (151.6 user, 2.7 system, 195 % of a core), within the 80 minutes that the plan allows and the 90 of CI's machine. The spec rows took 4494 s and the seven faults 204 s, every figure as in the run of 2f0170c. The 32 conversions of range 0 took the first 43 minutes, the 20 model samples the next 13, and the 11 conversions of range 1 and wake-up with the four idle transients the 18 minutes before the faults. A run costs less CPU on two cores than beside seven others (154 against 194 to 202 CPU-minutes), because the runs then share the machine's memory and caches with fewer others. The landed design's clean clone beside it took 82 min 38 s and 159.0 CPU-minutes (spec rows 4069 s, faults 855 s, most of it the tree fault's rerun of the model's 20 samples), so on the same machine at the same time the second release's range, power-down and repairs cost 10 % more in the spec rows and less in all, against 65 min 48 s that the review measured for the landed design on two cores of its machine.

The last clean clone, of commit e2e6502 (the same design with these notes), ran ``.ci/run`` with an empty HOME and a copy of the lock beside it on an otherwise idle 8-core machine: SIGNOFF PASS on all three configurations in 23 min 23 s and 159.8 CPU-minutes (156.9 user, 2.9 system), the spec rows 1244 s and the seven faults 122 s side by side, with all 27 figures as in the two-core run.

``make`` in a fresh clone of commit 9f95e06, with an empty HOME and PYTHON set to a new virtual environment that held none of the project's packages, installed numpy, pytest and klayout into it and converted the eight inputs to their ideal codes at tt in 5 min 24 s (39.8 CPU-minutes). The python3 that runs signoff's post scripts already had the packages from the clean-clone runs, so its install was not exercised there.

A clean clone of commit 40ccbab, which holds the same circuits with the terminal-voltage script that reads the drivers' transistors, ran ``.ci/run`` with an empty HOME and a copy of the lock beside it on an otherwise idle 8-core machine: SIGNOFF PASS on all three configurations in 48 min 9 s and 337.3 CPU-minutes (333.6 user, 3.6 system), the spec rows 2592 s and the seven faults 216 s side by side, with every figure as in the two-core run above. This machine is slower than the one of the runs above. ``make cost`` on it gave 228.2 s of analysis at tt for 40469 Newton iterations, against 119.1 s for 52067 in the cost row, about 2.4 times the time per iteration. Each fault's rerun, with one job, took from its patch to its last file 215 s (tree_gate_width), 156 s (feed_length_short), 120 s (pl_strap_beside_vx), 69 s (boost_bottom_phase) and 2 to 4 s (the two logic faults and preamp_pair_length). On this machine the tree fault's row is over 3 minutes, and 337 CPU-minutes would not fit 90 minutes on two cores. No two-core run was made on it. ``make`` in a fresh clone of 40ccbab, with an empty HOME and PYTHON set to a new virtual environment without the project's packages, installed numpy, pytest and klayout and converted the eight inputs to their ideal codes at tt in 10 min 25 s (79.2 CPU-minutes).

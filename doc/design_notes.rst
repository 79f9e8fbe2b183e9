Design notes
============

Each note records a failure met while the converter was designed, its cause and the fix. The figures are from the schematic unless a note says otherwise.

Comparator
----------

The comparator leaned toward its last decision
   The first set-reset latch was a NAND pair hung directly on the StrongARM's output nodes. Its gate load on those nodes depends on the state it holds, so the decisions were not monotonic in the input and the comparator favoured its previous result by a few mV. Inverters now buffer both nodes into a NOR latch, which gives the two nodes the same load in either state. The residual effect is under 0.02 mV.

Untrimmed offset too large
   With a 4 um by 0.5 um input pair and a 1 um by 0.2 um latch, the untrimmed offset had a sigma of about 5.5 mV. The share of each device was found by a series source on its gate, and the pair (8 um by 0.5 um) and the NMOS latch (2 um by 0.5 um) were enlarged. Sigma is now 2.2 to 2.6 mV over the three corners.

Offset drift between the trim point and fast_hot
   The offset moved by up to 1.5 mV between 27 C, 1.2 V and fast_hot, and one part stayed at -2.6 mV after trim. The latch's share of the offset grows with the input pair's overdrive. A weak tail (0.5 um by 1 um) keeps the pair in weak inversion, which cut that part's drift to -0.5 mV.

Temperature changes inside one ngspice process
   ngspice reported a new temperature after ``set temp`` and a reset, but the results at -20 C and 85 C were identical. The trim search therefore runs in its own ngspice process with ``.temp 27`` and ``vdd = 1.2`` after the corner header, and the bench checks both from ngspice's output.

Trim bench too slow
   A 0.1 ns maximum step made each decision cost about 16 s. The bench now uses a 50 ns maximum step, keeps one ngspice process per temperature and feeds it through a pipe, so a decision costs about 0.6 s.

Latch state at fast_hot in the speed deck
   ``.nodeset`` did not hold the latch's initial state at fast_hot, and the decision-time measure found no edge. ``.ic`` sets it instead.

Trim driver node above its well
   A converter run at slow_cold showed the node between the two PMOS of each xn-side trim driver 0.235 V above its n-well on vref, because both devices were off and the rising kick lifted it through the gate overlap. Swapping the two devices alone still left the node floating, and gate leakage held it 95 mV above vref. Each trim bit now has a select inverter on vref, shared by both sides, followed by the kick device next to the plate. Every driver node stays within 32 mV of the rails at every corner and crossing (``signoff sim benches/crossings.toml trim_driver_levels``).

Trim range on the final xp capacitance
   The 8.7 fF trim unit was sized for 5.3 pF on each comparator input and gave 1.50 mV. With the compensation capacitors, the bank routes and the trim bank, xp carries about 5.8 pF, so the step is 1.353 to 1.369 mV and the range 20.3 mV, against twice the worst untrimmed offset (16.9 mV). The comparator benches now load xp and xn with that capacitance.

Threshold search after a large miss
   With the planted trim fault the offset after trim lay about 40 mV from its prediction, and the search bisected every 3.2 mV stride on its way out, which took 78 decisions and about 1 CPU-minute a run. The search now tries each new end first and doubles the stride, which takes 13 decisions and leaves the clean figures unchanged to the last digit.

Timestep failure in the trim bench with the whole trim bank on
   Under the planted trim fault, one of the 90 runs at fast_hot (22 mV at the input, all 15 units kicked) stopped at the comparator's clock edge with "timestep too small" on vref, and a fault whose run stops is not counted as caught. The same deck passed with a 10 ns largest step and failed with 2 ns and 50 ns, so the step size was not the cause. The bench's reference had only junctions behind its 50 Ohm, and now carries the 100 fF route that it has in the converter, which alone did not cure it. A tighter charge tolerance (chgtol 1e-16 in place of 1e-14) did, as did a tighter abstol, and the first cost 60 % on every trim run (0.24 CPU-minutes in place of 0.15). The entries below find the cause and replace it.

Timestep failure with the whole trim bank on, reproduced
   Under the planted trim fault (xn trim bank on xp) and with the bench's chgtol removed, ``signoff sim signoff/limpid_sar.toml comparator_trim --corner fast_hot --samples 30 -j 2`` on a patched copy stopped at fast_hot sample 27 (seed 27, code 15, all 15 units kicked): "Timestep too small; time = 3.81566e-07, timestep = 6.25e-20: trouble with node vref", at the decision with -22.0673 mV at the input, 1.6 ns after the comparator's clock edge, while the latch regenerated from near its threshold. The other 29 runs finished (401 CPU-seconds for the 30 runs, shared machine). The decision alone, on its own deck, stops at the same instant in 2 CPU-seconds, and tests/cases/trim_timestep_stop.toml holds it for tests/test_trim.py.

Timestep failure: the node named is not the cause
   At the stop vref sat at 0.900000 V, and the same transient with chgtol 1e-16 put every probed node (vref, the select nodes, both trim plates, kick lines, xp, xn, tail, dip, din, lp, ln) within 1 uV of vref's value and within the interpolation error of a fast edge elsewhere, and it decided xp < xn. Inputs 3 uV either side, 80 inputs spread over +/-0.08 mV around the threshold, a deck with the reference's lines moved to its end, the reference at 1 mOhm, 500 Ohm, 1 pF or 10 pF, and the route removed all finished. ngspice's convergence test names the first node, in the order that the deck creates them, that fails, and vref is the first node of this deck that no source holds. The stop is a Newton failure at one timepoint of the regeneration, not an event on the reference, so no change to the circuit or to the bench's reference was made.

Tolerance that mends it
   Timepoints of one decision at typical (code 2, -3 mV): 191 with the defaults, 315 with chgtol 1e-15, 397 with 3e-16, 468 with 1e-16, and 191 with abstol 1e-13 (736 Newton iterations against 726). With abstol 1e-13 in place of chgtol 1e-16, the patched copy ran all 30 runs at fast_hot without a stop (``signoff sim ... --corner fast_hot --samples 30 -j 2``, 540 CPU-seconds on a shared machine), sample 27 reading -22.017 mV. tests/test_trim.py runs the stopped decision twice: on the bench's deck it decides, and without the abstol line it stops.

Rerunning a stopped transient was rejected
   A bench that ran a stopped transient once more with chgtol 1e-16 finished sample 27 (-22.017 mV), but signoff voids a run whose command prints an ngspice timestep failure, so that run gave no value. Hiding the message would hide a failure from the sign-off, so the attempt was dropped.

Cost of a trim run
   ``signoff sim signoff/limpid_sar.toml comparator_trim --corner X --samples 2 -j 1`` under /usr/bin/time (signoff refuses ``--samples 1``), on a machine shared with other work (load about 5 on 8 cores). Before, with chgtol 1e-16: 27.95 s user+system for two runs at typical, 14.0 s a run (0.23 CPU-minutes). After, with abstol 1e-13 and the check of the offset after trim stepping out by 0.4 mV in place of 3.2 mV: 15.46 s at typical, 17.22 s at slow_cold and 14.83 s at fast_hot for two runs, 0.129, 0.143 and 0.124 CPU-minutes a run. The bench's own CPU line for sample 1 reads 8.5, 9.3 and 6.8 s, so sample 1 at slow_cold alone, with signoff's share, comes to about 0.16 CPU-minutes. Over the 90 runs of the base run the bench's line read 4.8 to 10.8 s.

Figures after the change
   ``signoff sim signoff/limpid_sar.toml comparator_trim -j 2`` (every row's corners and samples, schematic): offset_after_trim met, -1.933 to +1.634 mV over 90 runs (fast_hot sample 1 moved from -1.833 by one 0.1 mV resolution step), offset_before_trim -8.459 to +4.835 mV, offset_after_trim_first_parts -1.933 to +1.634 mV over 12 runs; 607.9 CPU-seconds, 305 s wall. The run made 90 run folders, and every sample k reads ``.option seed=k`` at every corner, so the new row's four samples are the first four runs of offset_after_trim and add no run.

Trim fault on the first parts
   The patched copy, ``signoff sim signoff/limpid_sar.toml comparator_trim --samples 4 -j 2``: offset_after_trim_first_parts missed, 8 of 12 outside +/-3 mV, worst -28.517 mV at fast_hot sample 4, no run stopped; 200.4 CPU-seconds.

Sequencer and co-simulation
---------------------------

Array parameters in Icarus
   Icarus 13 refuses packed and unpacked array parameters. The tap tables are flat 64-bit constants read through a function.

Wide d_cosim ports hang ngspice
   The Icarus shim of d_cosim handles at most 32 bits a port, and ngspice hung on a 33-bit output. The wrapper has one input vector and three output vectors of 32 bits or fewer.

Path case in d_cosim
   ngspice lowers the case of the ``sim_args`` path, so a path with capitals cannot be opened and the run hangs. The decks name the compiled sequencer through ``$ROOT``, which signoff links into the run folder under a lower-case name.

Reset at time zero
   With rst_n high from t = 0 the sequencer's outputs stayed unknown, because Icarus sees no reset edge. Every deck holds rst_n low for the first 400 ns.

Samplers and array
------------------

Transmission-gate sampler
   At ss, -20 C and 1.08 V a transmission gate of 1 um devices has 110 kOhm at vcm, and at ff, 85 C and 1.08 V an off device leaks about 240 pA/um against about 25 pA per side for the droop budget. No width meets both. Each side of a bank is a bootstrapped NMOS T-switch instead (design review, finding 8).

Negative off-gate level
   A negative gate level for the off switch, made by a kicked capacitor, did not hold. Devices at zero Vgs leaked about 1 nA into it, and the gate discharge pushed it positive. A driven mid node replaced it.

Floating mid node of a stacked switch
   With two switches in series and the node between them floating, the gate edge kicked that node to about 0 V, so high samples leaked through the inner device. The node is now driven to a low level while the bank holds.

Mid-node level
   A mid node pulled to vdda less a threshold crept up to 0.95 V at ff and 85 C. A divider of five diode-connected devices sets it instead. A long-channel divider drew 12 nA a bank at typical, because a longer L lowers the threshold in this kit, so its devices have minimum length (0.24 nA).

Minimum-width switches leak more
   Devices of 0.15 um leak more than 0.2 um ones at the hot crossing, so the share and eq switches are 0.2 um wide.

Tap-delay spread from the bottom-plate drivers
   Tracking banks draw current through the bottom-plate drivers, which moved held top plates by up to 110 mV for a moment and spread the tap delays to 6.03 ns at typical. The drivers were made four times wider, which brought the spread to 4.74 ns.

Share bootstrap leakage
   The share bootstrap put about 2.8 nA onto the shared array at ff, 85 C, 1.08 V, a droop of 0.85 LSB. Every off path in it is now a stack of three 0.2 um devices, and the first charge device of each side is gated from the other side, which gave 0.218 LSB.

Measure lines in the sampler bench
   ngspice prints every ``meas`` result as ``name = value``, which signoff would read as a figure, and in control lines ``<`` and ``>`` are redirections. The bench sends each measure to /dev/null, checks it against a sentinel, and compares with ``lt`` and ``gt``.

Whole converter
---------------

Operating point of the whole converter
   Dynamic gmin stepping, true gmin stepping and source stepping all failed on the assembled converter, although every block converged on its own bench. The converter benches give every node 1 TOhm to ground (``.option rshunt=1e12``). On a held bank of 320 fF at 1 V this moves the held value by under 0.01 LSB over the longest hold. Once the converter decks started without an operating point (Operating point before reset), a 4-tap convert run at typical without ``rshunt`` stopped at 11.4 us with a timestep too small, so it stays; it moves the converter's pedestal by 0.03 mV at +/-0.9 V (model bench, typical, with and without it).

Run time of a conversion
   The first converter run had not finished eight 4-tap conversions after 10 minutes. ngspice limits the largest step to the print step, which was 0.5 ns, and it lowers trtol to 1 whenever XSPICE devices are present. The decks now print at 10 ns and set ``xtrtol=7``, which halved the run time. A looser reltol (1e-3) halved it again but moved a code by one, so reltol stays at 1e-4.

Timestep failure on the reference node
   Filter A at typical and the 1 MHz tone at slow_cold both stopped with "timestep too small, trouble with node vref" at the edge where the tracking banks switch. The reference node had no capacitance but junctions, behind the bench's 50 Ohm. The top level now carries the estimated wire load of the reference route (100 fF), after which filter A at typical passed with unchanged codes.

Timestep failures at slow_cold
   The 100 fF did not cure the 1 MHz tone at slow_cold, which still stopped at 24.2 us. Runs of the same deck with 300 fF and 1 pF on vref, with gmin of 1e-11, with trapezoidal integration, with looser abstol and vntol, with a 1 ns largest step, and with 0.1 fF from every node to ground all stopped too, at 4 to 21 us, each a few ns after a clock edge. A run that saved every node showed vref steady to a few nV when it stopped, while 16 track buffers switched together and the bootstrap nodes of the samplers and the share switch sat up to 0.67 V below vss, with their junctions forward-biased (design review, finding 10). Only a capacitance of 1 fF from every node to ground (``cshunt``) let the run finish: 40.8 dB at slow_cold. The converter benches now set it. It also lands on the inner node of each MIM unit, which the DAC does not switch, so the gain of the converter benches rose by about 5 % (codes 10 to 507 in place of 22 to 495 for the same eight inputs at typical) and their line fit from 0.056 to 0.41 to 0.49 LSB. The tone run at slow_cold, started before this change, stopped at 91.6 us of its 208.6 us. The cause in the circuit was the bootstrap nodes that left the rails (design review, finding 10). With the transmission-gate samplers no bench sets ``cshunt``, and the converter benches finish at every corner on the extracted core.

Operating point before reset
   The converter benches reached their operating point only through ngspice's transient fallback at typical and fast_hot. Three attempts changed nothing: nodesets of vcm on xp, xn and all 32 top plates (7,234 in place of 7,862 iterations, still falling back), ``.ic`` and ``.nodeset`` on the comparator's set-reset latch, and the bridges' undefined level at 0, vdd/2 and vdd, which gave the same 7,862 iterations, so the sequencer's outputs read low at the operating point whatever that level. The operating point alone costs about 65 CPU-seconds of a run. The agreement bench's trim decks drive the same converter from sources that start with every bank tracking and eq closed, and they converge at once, so the cause is the hold state before the first clock edge (every bank, xp and xn on off switches). In CI on commit 48f05df the agreement bench's conversions at fast_hot, sample 1, failed even the transient fallback ("Too many iterations without convergence") and gave no figure. Mended by skipping the operating point: the converter decks now start every node at 0 V (``.tran ... uic``) with the supplies on and reset low, which is a power-up. The fast_hot sample 1 conversions then ran (agreement 1 LSB), and eight 4-tap conversions at typical gave the same codes and figures as before in 810 in place of 1,069 CPU-seconds (``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=1`` and ``agreement --corner fast_hot --samples 2``, outside CI). In CI on commit 26b3005 two codes of filter A (167 for 168 at -0.31 V, 362 for 361 at +0.37 V) and one of filter B (362 for 361 at +0.37 V) moved by one, against the codes that an earlier run gave for all three 12-tap and 4-tap modes alike, and their line fits read 0.748 and 0.676 LSB in place of 0.401.

Where a conversion's time goes
   Eight 4-tap conversions on the extracted core take 1,069 CPU-seconds at typical (``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=1``). Of the 22,974 timepoints, 86 % lie within 30 ns of a clock edge, about 70 at each falling edge (share, the comparator's evaluation) and 90 at each rising edge (the bottom plates and the track lines). A two-conversion run spent 229 of 282 s of its transient in device evaluation, 28,640 Newton iterations for 811 PSP devices (526 of them in the extracted core, whose wide devices extract finger by finger), about 10 us a device evaluation. A quarter of the timepoints are rejected by the truncation-error test: ``itl4=30`` and ``bypass=1`` each gave the identical 28,640 iterations and 7,686 timepoints. The sampler strip was later redrawn with the schematic's finger counts (Drawn core, Sampler fingers as in the schematic), which took the extracted core from 526 to 366 MOS and the converter from 811 to 651 PSP devices. On a deck of two 4-tap conversions at typical (started without an operating point, all three runs on a loaded machine at once), the KLU solver took 226 CPU-seconds against 260 with Sparse, with the same codes and 5,884 against 5,887 timepoints, and trapezoidal integration took 235 s with 4,792 timepoints and the same codes. The converter decks now set ``.option klu``; the rest of the benches keep Sparse, because ngspice's noise analysis does not run with KLU ("Noise simulation is not (yet) supported") and a sampler bench with KLU had not finished after 9 CPU-minutes, against 0.3 with Sparse. Trapezoidal integration was not taken: it changes how every edge is integrated, and only two conversions were compared.

Where a run's time goes after the redraw
   Every figure below comes from the extracted core (cdac_core as drawn, 366 MOS) at typical, on a shared machine (8 cores, other sessions running). CPU times are user plus system from ``/usr/bin/time -v``. Two-conversion runs are copies of a signoff run folder (run.sp, cells.spice, the co-simulation link and signoff's .spiceinit) with ``.tran`` cut to two conversions, ``rusage all`` after ``run`` and a few more nodes saved. They were made from ``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=0,1 -j 1 --out /tmp/runs/conv/base/convert01`` and run as ``ngspice -b run.sp`` in their own folder.

   Two 4-tap conversions at typical on the redrawn core took 134.4 CPU-seconds (exp/base2): 28,685 Newton iterations over 7,706 timepoints, of which 1,786 (23 %) were rejected. Matrix load took 113.0 s, factor 9.6 s, solve 1.9 s and truncation 3.3 s. The iteration and timepoint counts are those of the old strip within 0.2 % (28,646 and 7,672), so the redraw cut the time a Newton iteration takes and nothing else. The load falls with the device count, about 6.0 us for each PSP device at each iteration.

   .. list-table:: PSP devices of a converter run
      :header-rows: 1

      * - Block
        - Devices
      * - extracted core (cdac_core)
        - 366
      * - comparator (its trim decode, levels, drivers and share gating 50 of them)
        - 73
      * - bottom-plate drivers, 30
        - 60
      * - sg13g2_inv_1 before the drivers, 30
        - 60
      * - sg13g2_buf_1: 16 track lines, eq, cmp, cmp's dummy, reset pad
        - 80
      * - sg13g2_buf_2: clock pad, share, cmp_clk
        - 12
      * - total
        - 651

   Of the 5,920 accepted timepoints, 5,625 fall after the first 625 ns, 175.8 in each 250 ns clock cycle. Counted by phase after the rising clock edge (start of the source's 1 ns ramp):

   .. list-table:: Accepted timepoints in a clock cycle, two 4-tap conversions, gear
      :header-rows: 1

      * - Phase after the rising edge
        - Timepoints a cycle
        - Cause
      * - 0 to 1.5 ns
        - 25.2
        - clock pad (sg13g2_buf_2, unloaded but for the input bridge), then the restart after the ramp's end
      * - 2.5 to 4.5 ns
        - 41.8
        - sequencer outputs: track lines, bottom plates, cmp_clk falling, xp and xn stepping
      * - 4.5 to 30 ns
        - 20.0
        - bottom plates, xp and the reference settling
      * - 125 to 126.5 ns
        - 24.2
        - clock pad, falling edge
      * - 127.5 to 135 ns
        - 38.1
        - cmp_clk rising, the comparator's regeneration and latch
      * - 30 to 125 and 135 to 250 ns
        - 23.5
        - quiet, one point a print step (10 ns)

   A half cycle in which only the clock pad switches (the falling edges while the banks track) costs 40 timepoints; one in which the sequencer's outputs change costs 92 to 121. The clock pad's two edges alone are 28 % of every cycle's timepoints. Of the 175.8 points, 22.7 are exact step doublings after a breakpoint, in which ngspice restarts at a tenth of the step before and order 1: 10.2 after the ends of the clock source's ramps, 4.2 after their starts and 7.9 after the output bridges' ramps. Iterations average 3.7 a timepoint, so the rejected points cost about a fifth of the run. ``itl4=30`` was measured earlier without change, so the rejections come from the truncation-error test, not from failed Newton solves.

   Each was made alone on the two-conversion copy (``ngspice -b run.sp``), against exp/base2 (28,685 iterations, 7,706 timepoints, 134.4 CPU-seconds, codes 31 and 99). Iterations are the figure to compare, because CPU time on the shared machine moved by about 5 % between identical decks.

Higher gear order (not kept)
   ``.option maxord=3`` gave exactly 28,685 iterations and 7,706 timepoints (138.6 s). ngspice raises the order only from 1 to 2, so maxord above 2 does nothing.

Trapezoidal integration (kept, see below)
   ``.option method=trap`` after the corner header's ``method=gear``: 24,646 iterations (14 % fewer), 6,202 timepoints (20 % fewer), 1,403 rejected, 126.8 CPU-seconds, codes 31 and 99. Accepted points fell from 175.8 to 142.1 a cycle, in every burst alike (clock pad edges 20 in place of 25, sequencer outputs 29 in place of 42, comparator 24 in place of 30). A test deck showed that a later ``.option method=trap`` does override the header's gear.

Largest step of 50 ns (not kept)
   ``.tran 10n ... 0 50n uic``: 27,662 iterations (3.6 % fewer), 7,248 timepoints, 138.2 s, codes 31 and 99. The quiet points fell from 23.5 to 7.1 a cycle, but they take few iterations. The fir_notch bench reads the tone's amplitude as the largest sampled input, which a coarser step would lower (by 1.2 % at 50 ns on a 1 MHz tone), so it could only go into convert. Left for a later change, because it was not verified over whole runs.

Output bridge ramps of 100 ps (not kept)
   ``t_rise=100p t_fall=100p`` on the output dac_bridge in place of 1 ns: 28,160 iterations (1.8 % fewer), 7,590 timepoints, codes 31 and 99. The stdcell buffers' own edges set the steps, not the bridge's ramp.

Clock edge without breakpoints (not kept)
   The clock source as a B-source whose edges are raised-cosine ramps of 1.36 ns (0.8 ns from 10 to 90 %, as the 1 ns linear ramp) registers no breakpoints, so no restart follows the ramp's end. It cost more: 31,314 iterations (9 % more), 2,013 rejected, 159.5 s, because without a breakpoint at the start of each edge the step runs into the edge and is rejected.

rshunt on the redrawn core
   The harness's ``.option rshunt=1e12`` was removed from a copy of the whole 4-tap convert deck at typical (eight conversions, exp/norshunt, from the run folder of ``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=0,1 -j 1 --out /tmp/runs/conv/base/convert01``). On the old strip that deck stopped at 11.4 us with a timestep too small. On the redrawn core it ran to the end: 113,517 iterations over 30,310 timepoints (7,184 rejected), 621 CPU-seconds, codes 31, 99, 167, 233, 293, 362, 427 and 487, line fit 0.5274 LSB, gain error +0.2853 %, zero code 256, all exactly as the same deck with rshunt (534 s of wall time for that run, which had no rusage). Only typical was run, so rshunt stays.

Trapezoidal integration over whole runs (kept in convert and fir_notch)
   The convert deck now sets ``.option method=trap`` after ``.option klu``, which overrides the corner header's ``method=gear`` (reltol stays 1e-4 and no other tolerance moved). ``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=0,1,2,3 -j 1`` gave exactly the same eight codes, line fit, gain error and zero code in every mode as the same command before the change (runs /tmp/runs/conv/base/convert01, /tmp/runs/conv/base/convert23 and /tmp/runs/conv/after/convert):

   .. list-table:: convert at typical, eight conversions, gear against trap
      :header-rows: 1

      * - Mode
        - Codes (both)
        - Line fit, gain error, zero code (both)
        - CPU-seconds, gear
        - CPU-seconds, trap
      * - 0
        - 31 99 168 233 293 362 427 487
        - 0.4262 LSB, +0.232 %, 256.1
        - 451
        - 357
      * - 1
        - 31 99 167 233 293 362 427 487
        - 0.5274 LSB, +0.2853 %, 256
        - 534
        - 475
      * - 2
        - 31 99 167 233 293 362 427 487
        - 0.5274 LSB, +0.2853 %, 256
        - 814
        - 600
      * - 3
        - 31 99 167 233 293 362 427 487
        - 0.5274 LSB, +0.2853 %, 256
        - 683
        - 580

   The four runs took 2,491.6 CPU-seconds with gear (user plus system of the two signoff commands, 989.7 and 1,501.9) and 2,016.7 with trap, 19 % less, on the shared machine. The times of single runs are wall-clock times between their run folders' files, with the single-threaded run at 99 % of a core, and each includes signoff's own setup (the extraction of the core and the deck), so they spread more than the totals.

   The fir_notch deck sets the same option. ``signoff sim signoff/limpid_sar.toml fir_notch --corner typical,slow_cold,fast_hot`` before (``-j 1``, /tmp/runs/conv/base/fir) and after (``-j 2``, /tmp/runs/conv/after/fir) gave the same six codes and figures at each corner:

   .. list-table:: fir_notch, six conversions, gear against trap
      :header-rows: 1

      * - Corner
        - Codes (both)
        - Rejection, gain error, zero code (both)
        - CPU-seconds, gear
        - CPU-seconds, trap
      * - typical
        - 384 127 258 256 254 256
        - 42.18 dB, +0.3906 %, 255.5
        - 407
        - 309
      * - slow_cold
        - 383 128 258 256 254 256
        - 42.11 dB, -0.3906 %, 255.5
        - 373
        - 302
      * - fast_hot
        - 385 127 258 256 255 256
        - 44.71 dB, +0.7812 %, 256
        - 395
        - 342

   The three runs took 1,179.8 CPU-seconds with gear and 957.4 with trap (19 % less), user plus system of each signoff command on the shared machine. The agreement bench builds its transistor conversions from the convert deck's body, so they now integrate by the trapezoidal rule too. Those runs (slow_cold and fast_hot with mismatch and a trim code) were not repeated here. The model bench's trim and pedestal cycles take the harness, not the convert deck, and keep gear.

   On the two-conversion copy without rshunt (exp/norshunt2): 28,767 iterations and 7,716 timepoints against 28,685 and 7,706 with it, 131.2 CPU-seconds, codes 31 and 99. rshunt costs nothing measurable, so removing it would buy no time. The full deck's 621 against 534 seconds above is the shared machine's spread, not rshunt.

Trapezoidal integration in the power deck (not kept)
   ``signoff sim signoff/limpid_sar.toml power --corner typical -j 1`` gave 2.752 uW in 382.1 CPU-seconds with gear (/tmp/runs/conv/base/power) and 2.770 uW in 383.9 CPU-seconds with ``.option method=trap`` (/tmp/runs/conv/after/power). The figure moved by 0.65 % and the run took no less time, so the power deck keeps gear. Its input is a 62.5 kHz sine, which keeps every tracking bank's charge moving, and the figure integrates the supply currents, which the trapezoidal rule computes differently at each edge.

Trapezoidal integration with a 50 ns largest step (measured, not verified)
   Both together on the two-conversion copy (exp/trap_tmax50): 23,450 iterations and 5,700 timepoints against 24,646 and 6,202 for trap alone, 114.3 CPU-seconds, codes 31 and 99. The step limit adds about 5 % to the trapezoidal rule's 14 %. It belongs in convert only (fir_notch reads its tone's amplitude from the sampled input), and it was not run over whole decks in every mode, so it is not in the deck.

   The trapezoidal power run accepted 14,123 timepoints against 17,454 with gear (the rows of power.txt), so the option did take effect, yet the CPU time did not fall.

What a converter run still misses
   A 4-tap convert run at typical now takes about 475 CPU-seconds (7.9 CPU-minutes) on the shared machine, against the 4 CPU-minute ceiling of one converter run (limpid-sar architecture, Budgets), and the 12-tap modes about 580 to 600. The ceiling needs about half of what is left, which none of the harness's levers gives:

   - The clock pad's two edges cost 20 of the 142 points of a cycle with the trapezoidal rule. They are the bench's real clock (1 ns edges through 50 Ohm into a sg13g2_buf_2), and every shape tried that keeps them (a slower edge with wire load, edges without breakpoints, bursts overlapped by shorter bridge delays) cost as much or more.
   - Device evaluation is 85 % of the time, and the extracted core holds 366 of the 651 PSP devices. Outside the core there are 285, and each is a stdcell buffer or driver that a sequencer output needs, or the comparator. The comparator's trim decode, select levels, trim drivers and share gating are 50 devices (7.7 % of every iteration) that hold still in every converter run but switch with share. Fewer of them would be a comparator change, with comparator_trim rerun at the three corners, which was not started here.
   - A 50 ns largest step in convert would add about 5 % (measured on two conversions only).

Core bench solver
   A core_notch run took about 135 CPU-seconds at typical with the Sparse solver (270 s for two mismatch samples, ``signoff sim signoff/cdac_core.toml core_notch --corner typical --samples 2 -j 2``, machine shared with other simulations), against the ceiling of 90. With ``.option klu`` the same two runs took 165 s, with rejection, excess and spread unchanged in every printed digit and the frame voltages within 1 uV. Starting every node from 0 V as well (``uic``) took 215 s, because the start-up from 0 V costs more than the operating point, which converges at once with rshunt. The deck sets KLU and keeps its operating point.

Sequencer delays against the edge bursts
   A clock edge costs the converter about 25 timepoints in the 1.5 ns of the clock's own edge and its pad buffer, and about 40 more when the sequencer's outputs switch 2.5 ns later (the input bridge, d_cosim and the output bridge each add 1 ns by default). Two 4-tap conversions at typical with the bridge delays at 1 ps and the d_cosim delay at 0.3 ns, so that the two bursts overlap, took 7,531 timepoints and 28,358 Newton iterations against 7,672 and 28,646 (145 against 160 CPU-seconds on a shared machine). The bursts do not merge, because each event has its own fast nodes, and the default delays were kept.

A clock-net load on the pad buffer
   The clock pad buffer drives only the sequencer's input bridge, so its output edge is a few tens of ps. With 20 fF of estimated wire load on clk, two 4-tap conversions at typical took 8,712 timepoints and 30,796 Newton iterations against 7,672 and 28,646 (187 against 160 CPU-seconds), because a slower edge keeps the step small for longer. The load was not added.

Transmission-gate samplers
--------------------------

The bootstrapped samplers and share switches above were withdrawn: they put up to 2.2 V across thin oxide and drove nodes below vss. Every bank sampler is now a transmission-gate T-switch with inverter drivers on vdda, and the share and eq switches are transmission gates. The notes below come from that design.

Injection of the inner gate
   With the inner and outer gates opening together, the pedestal of a held bank was 2.4 to 3.4 % of the input plus about 0.6 LSB of curvature. The outer gates now open about 2 ns after the inner ones, through 20 kOhm of rhigh, so the middle node stays tied to the input while the inner gate opens: 1.3 % plus 0.22 LSB at typical. Dummy switches were rejected, because their channel charge returns when the top plate moves back to vcm during the conversion.

Nodes beyond the rails with all banks at one edge
   When all 16 banks opened at once, vinp went to 1.42 V and the middle nodes to -0.28 V at typical, because no tracking bank was left to absorb the outer gates' charge. The delayed outer gates fixed it. The worst excursion is now 0.04 to 0.07 V.

Overlap tunnelling at fast_hot
   The droop estimate took channel leakage alone and came out about three times low. Gate-to-drain overlap tunnelling, 5.2 pA/um for the NMOS and 10.5 pA/um for the PMOS with 1.1 V across it at fast_hot, does not fall with length. The inner gate's lengths were chosen again for the least width at its on-resistance (NMOS 0.3 um, PMOS 0.2 um). The droop still misses at fast_hot and is listed.

Share switches leak after share
   While share is closed, gate tunnelling of each share switch's NMOS (about 239 pA at fast_hot with its channel near vcm) flows into the shared array. With the bench holding xp and xn at full scale this is about three quarters of the 1.12 LSB droop at fast_hot. The share switches now take 0.15 um (NMOS) and 0.3 um (PMOS) against the hold leakage at ff, 85 C, 1.08 V, which cuts this tunnelling too, and the charge sharing still settles before the first decision. The droop still misses at fast_hot and is listed.

Sampler bench artefacts
   Input steps of 0.9 V in 5 ns coupled through the 20 kOhm into the outer gates, so the bench's level changes take 40 ns. Separate operating points for each level took 7,500 of 12,400 Newton iterations, and a DC sweep halved the run. ``eq`` is an operator in ngspice expressions, so the bench names its net ``equalize``, and ``dc`` is a keyword of a source line, so no parameter may take that name.

Hold-state operating point of the core
   With every bank holding, the top plates hang on off switches alone, and dynamic gmin stepping, true gmin stepping and source stepping all failed, so every analysis fell back to a transient operating point. The core bench starts with every bank tracking, which converges at once, and measures each top plate's capacitance in the transient with a known charge, against sixteen reference units.

Hold leakage at the fast, hot, low-supply crossing
   At ff, 85 C and 1.08 V a full-scale held level sits 0.09 V from the off gate of the inner T-switch device and of the share switch of the same type, and their channels leak steeply as the level nears the rail. The banks of the 12-tap modes hold for six cycles on average before share, so both ends of the shared sample are compressed. The model had taken its droop before share as one rate at full scale, scaled in proportion to the held difference, which acts as a gain, so its INL row could not see the bend. The model bench now sweeps every bank's held difference on the extracted core with all banks holding and gives the model the leakage rate at each level, and the row nominal_inl_low_supply holds the nominal part at that crossing. It read 1.561 LSB in filters A and B against 1.0 (``signoff sim signoff/limpid_sar.toml model --corner fast_hot_low_supply --samples 0``). On the schematic bank at full scale the n side took about 1 nA, 700 pA of it in the inner NMOS and 220 pA in the share NMOS.

   Three changes were measured. A longer, wider inner PMOS (3.9 to 4.4 um at 0.25 um) with a narrower inner NMOS (1.3 to 1.4 um) cut the droop before share at the crossing from 3.70 to 2.5 to 2.9 LSB, but the injection at typical rose to 0.29 to 0.31 LSB against its 0.25 LSB row. A middle node left floating while the bank holds cut the DC leakage at full scale from 3754 to 1061 V/s, but the outer gates kicked it to 1.275 V at typical, past vdda, and the droop there with a moving input rose to 0.55 LSB. The share switches at 0.15 um (NMOS) and 0.3 um (PMOS) with the inner NMOS at 1.5 um were kept. They take the droop before share at the crossing to 2.85 LSB, the sampler to 9.28 kOhm at slow_cold and the injection at typical to 0.201 LSB, and the row to 1.229 LSB (sampler bench on the schematic and the model on the extracted core, runs outside CI). The model reaches 1.0 LSB when the leakage is scaled to about 0.6 of its value before these changes, and the kept changes leave 0.81 of it (3167 against 3918 V/s at full scale). Within the transmission-gate T-switch, the width, the length and the on-resistance trade against each other at a nearly fixed product, so the row stays in signoff/pending.

Gain at slow_cold in no-filter mode
   With the compensation capacitors at 5 % of each large bit, the converter on the extracted core read -0.39 % of gain at typical but -0.96 % in 4-tap mode and -1.23 % in no-filter mode at slow_cold, where every bank opens at one edge and their injection adds gain of its own. The compensation is now 4.5 %, which centres the corners: -0.77 to +0.74 % over every mode at every locked corner.

Drawn core
----------

Compensation capacitor off the grid
   At 4.5 % the largest compensation capacitor came out 6.145 um wide, so the script placed its centre on a 2.5 nm step and the kit's deck flagged the pin shapes there as off the 5 nm grid. The generator now rounds capacitor sides to 10 nm, and the layout takes the sizes from the generator, so the two cannot disagree.

Bit 7b heavier than 7a
   With bit 7a on the cluster corners and 7b inside, each bank's top-plate straps coupled 1.12 fF to bp7a but 1.94 fF to bp7b, about 1 % between the two halves. The straps now run along every row and column, and each half of bits 7 and 6 takes corners, edges and inner units in the cluster's proportions, so bits 7, 6 and 5 all see 0.47 fF a unit.

Top plate beside the middle node and xp
   Adjacent strip tracks coupled 2.85 fF to the T-switch's middle node and 2.7 fF to xp in each bank, and the middle node swings from the input to vcm after the hold, about -0.9 % of gain. The top plate now takes the track with only vss beside it: 1.38 fF to the middle node and 1.17 fF to xp.

Shields between clusters
   vss shields between clusters held bank-to-bank coupling to 0.007 fF but added about 2 fF to every top plate. Without them and with clusters 4.9 um apart, coupling is 0.51 fF (0.16 % of a bank, against 0.2 %), and the wiring part of p fell from 4.1 % to 3.3 %.

Input coupled into the comparator node
   Long vin and xp tracks one track apart gave 8.9 fF from vinp to xp, about 0.2 LSB as the input moves during a conversion. A second vss track between them brought it to 1.39 fF.

Driver jumper shorted a top plate
   A driver's Metal4 jumper sat under a top-plate landing and shorted a top plate to track_p, which LVS caught. Drivers now lead their device group, and the script refuses any jumper within 0.8 um of a landing.

Sampler fingers as in the schematic
   The drawn samplers had more fingers than the schematic (outer PMOS as five 4 um fingers, outer NMOS as three, inner PMOS as two), and Magic extracts one MOS a finger, so the extracted core held 526 MOS (199 NMOS, 327 PMOS) against 366 fingers in the schematic. Every device is now drawn with exactly the schematic's ng (outer PMOS 2 x 10 um, outer NMOS 2 x 6 um, inner PMOS 1 x 4 um), and no W or L changed. The schematic's junction areas already described those fingers, so bank_sampler.spice is unchanged. The layout script now refuses a size table whose fingers differ from the netlists. The extracted core holds 366 MOS (167 NMOS, 199 PMOS), counted in build/extracted/cdac_core.spice after ``signoff extract signoff/cdac_core.toml cdac_core``. The 6 um NMOS fingers fit the old row. The 10 um PMOS fingers need the row's gate edge 1.3 um further from the strip's edge, so each strip grows from 23.7 to 26.3 um and the core from 234.42 x 160.44 um (0.0376 mm2) to 234.42 x 165.64 um (0.0388 mm2, ``make layout``), inside the 0.04 mm2 budget. DRC and LVS are clean (``signoff run signoff/cdac_core.toml --only drc,lvs``), and the planted unit-pitch slip is still caught by drc (``--only drc,lvs,faults``).

Gate-delay resistor on a side track
   With only the row edge raised, the far end of each 7 um rhigh moved 1.3 um with it, onto the vdda track. DRC found 30 Metal3 spacing errors (M3.b), and LVS found the outer gate nets shorted to vdda. The landing and the side tracks now move with the row edge, so the resistor keeps its old place relative to them, and only the long PMOS fingers reach into the new 1.3 um band at the strip's edge.

Longer stubs coupled x and the input into the top plate
   In a first cut with the side tracks left in place, every short device's stub to its side track was 1.3 um longer, and the single inner PMOS finger put its drain stripe next to a 10 um input stripe of the outer PMOS. In the extracted netlist each top plate gained 0.44 fF to x and 0.36 to 0.39 fF to the input, and core_notch at typical read 7.695 % of top-plate excess in place of 7.262 % (``signoff sim signoff/cdac_core.toml core_notch --corner typical --samples 0``). With the tracks moved along with the row edge, the coupling to x fell back to within 0.06 fF of the old layout. The inner PMOS now turns its middle-node stripe toward the outer PMOS, which brought the input coupling back to 0.12 to 0.13 fF (0.07 to 0.09 fF before the redraw). The outer PMOS also steps clear of the top-plate landing where the two would meet (the banks of strip 2), so that no landing stands over its input and middle stripes.

Sampled parasitic after the redraw
   On the extracted core at typical, each bank's top plate reads 0.09 to 0.38 fF more than before the redraw (342.53 to 343.89 fF, 6.95 to 7.38 % over its units). The wiring on each top plate fell by 0.21 to 0.44 fF, but the single inner PMOS finger puts an end diffusion of 1.36 um2 on the top plate where the two fingers had a shared one of 0.76 um2. The banks of strip 2 gain about 0.37 fF and those of strip 1 about 0.14 fF, so the bank-weight spread grew from 0.18 to 0.25 % (budget 0.5 %). Two fingers of the inner PMOS would take 32 more MOS (398). An n-well drawn only as deep as each PMOS moved 0.2 to 0.3 fF of each top plate's capacitance from vdda to vss and left the total unchanged, so it was not kept.

Runs before and after the redraw
   The figures come from one nominal run each (no mismatch), before the redraw on commit 74d991d and after it, on a machine shared with other simulations (load average about 5 on 8 cores), so the CPU times read high.

   ======================================================  ====================  ====================
   Run                                                     Before                After
   ======================================================  ====================  ====================
   extracted MOS (signoff extract)                         526 (199 N, 327 P)    366 (167 N, 199 P)
   core area (make layout)                                 0.0376 mm2            0.0388 mm2
   core_notch typical: rejection_db                        42.61                 42.41
   core_notch typical: top_plate_excess_max_pct            7.262                 7.38
   core_notch typical: bank_weight_spread_pct              0.1826                0.2486
   core_notch typical: CPU (user + system)                 150.3 s               91.2 s
   convert typical, mode 1: line fit, gain error, zero     0.401 LSB, +0.05 %,   0.527 LSB, +0.29 %,
                                                           255.8                 256.0
   convert typical, mode 1: CPU (user + system)            640.7 s               508.2 s
   core_notch slow_cold: rejection, excess, spread         42.45, 6.654, 0.1832  42.21, 6.778, 0.2441
   core_notch fast_hot: rejection, excess, spread          43.36, 7.997, 0.1909  43.11, 8.112, 0.2635
   core_notch slow_cold and fast_hot: CPU of both runs     232.1 s               176.7 s
   sampler bench, three corners (schematic)                unchanged             unchanged
   ======================================================  ====================  ====================

   The converter's codes for the eight inputs moved by one at three of them (168 to 167 at -0.31 V, 361 to 362 at +0.37 V, 486 to 487 at +0.81 V). Commands: ``signoff sim signoff/cdac_core.toml core_notch --corner typical --samples 0 -j 1`` (and ``--corner slow_cold,fast_hot``) and ``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=1 -j 1``, each with its own ``--out``.

Model
-----

Model state after a reset before share
   The sequencer bench found the real-number model stopping with "more than 16 taps in one conversion" after a reset in the sampling cycles of filter A: the model cleared its list of taps only when share closed, so a conversion cut short by reset left its taps to the next one. An earlier version held exactly twice the input in that case. The model now starts each conversion afresh when the banks begin to track from all holding.

Small bits without compensation
   The compensation capacitors serve bits 7 to 3 only (bits 2 to 0 would need capacitors under 2 fF), so bits 2 to 0 are about 4.5 % light against the rest. The model shows it as a DNL of up to 0.46 LSB at the transitions of bit 3 and 4 and an INL of up to 0.58 LSB near the ends of the range (64 hits a code, ``make linearity``), inside the limits of 0.7 and 1.0 LSB.

DNL from a short ramp
   With 8 hits a code in the model bench's ramp, the worst DNL read 0.64 to 0.76 LSB at typical, where 64 hits give 0.455 LSB, because a code's count moves by one or two hits with the comparator noise. The ramp then took 24 hits a code.

DNL from a noisy ramp
   After the node totals came from the DAC's step, the worst DNL of the model at slow_cold, sample 4, read 0.701 LSB against 0.570 before, for a change of 0.4 % in the node's total, and the worst DNL of the 24 runs spread from 0.54 to 0.70 LSB. A code's width at 24 hits moves by one or two hits with the comparator's noise (0.7 mV rms at slow_cold, 0.2 LSB), about 0.1 LSB of random error in each of 2,040 widths, and the worst of them read the noise. The same parameters without the noise gave 0.369 LSB, the same in all four modes. DNL and INL are static figures: a transition lies where the codes above and below it are equally likely, which noise of zero mean does not move, so more hits would approach the noise-free figure. The ramps of the DNL and INL rows and of ``make linearity`` now run without the comparator's noise; the rejection and SNDR records keep it. Over the 24 parameter files of a model run at every corner (``signoff sim signoff/limpid_sar.toml model --corner typical,slow_cold,fast_hot --samples 8``, outside CI, the figures recomputed with ``python3 -m limpid.model figures``) the DNL reads 0.326 to 0.385 LSB and the INL 0.573 to 0.623 LSB.

Comparator noise estimate
   The first estimate divided the preamplifier's output noise, integrated over its whole band up to 10 GHz, by its gain, and read 6.1 mV. That band is far wider than the integration window of a StrongARM. The bench now takes the input-referred density where it is white (10 MHz to 1 GHz, about 20 nV per root hertz at typical) with the clock at half the supply, so that the pair runs between its precharge loads, over the noise bandwidth 1/(2T) of a 1 ns window: 0.46 mV at typical. It is labelled as a .noise estimate.

Dummy unit in the parameter file
   The model refused a dummy unit of zero capacitance. A dummy's bottom plate sits on vss like the parasitic, so the bench takes it as the mean of its bank's other units and leaves the rest of the fixed capacitance as the bank's parasitic.

Model gain short of the transistors
   With its parameters from the capacitance matrix of the core at hold, the model read 0.5 % less gain than the transistor converter at typical and 1 % less at fast_hot, 2 codes near full scale. A converter run that saved xp and xn showed the sampled xp - xn after share (0.9072 V/V and 1.3 mV) and the DAC steps within 0.2 % of what the cycle decks measured, and the comparator's decisions bounded its offset to +1.09 to +1.25 mV, against +1.165 mV measured. The missing capacitance was the channel of the 32 closed share switches, which the hold-state matrix cannot see and which the DAC's steps divide into, about 0.6 % of the node. The bench now drives xp and xn once more with share closed and takes the node's total from that run. Agreement then reads 0 to 1 LSB at typical and fast_hot on the same runs, and 1 to 2 LSB at slow_cold.

Model gain at slow_cold
   With the node's total from an AC run with share closed, the model still read 2 codes under the transistors at +0.81 V at slow_cold (CI on commit 48f05df). A deck of the whole converter that let bit 7a of each side leave vref after share showed why: xp fell by 205.4 mV on transistors against 206.2 mV from the AC total at slow_cold (0.4 %), and by 203.86 against 203.80 mV at typical. The channels of the closed share switches and the node's junctions change over a step of 0.2 V, most at slow_cold, where the share gates have the least overdrive. The model bench now takes each side's total from that step, read in the same run as the zero-input pedestal, and the agreement runs read 1 and 1 LSB at slow_cold and at typical (``signoff sim signoff/limpid_sar.toml agreement --corner slow_cold,typical --samples 2``, outside CI, with the step in a run of its own).

Pedestal counted twice
   The agreement bench first gave the model the converter's threshold as found at its input, which holds the sampler's pedestal at zero input (about 2 mV at typical) as well as the comparator's offset, while the model added the pedestal as well. The bench now reads xp - xn at the threshold input, without the trim code's kick because the model has no trim capacitors, and gives the model that.

Planted sampler slip not counted as caught
   In CI on commit 48f05df the slipped sampler (inner NMOS at 18 um) drooped so much that in 13 of the 24 model runs the ramp never reached code 0 or 511, and the model refused to give DNL and INL, so signoff did not count the slip as caught. A ramp that misses codes now counts them as missing codes (DNL -1), so such a converter fails its rows with a figure. In CI on commits 26b3005 and c0f1dd5 the slip was caught by inl: 0.58 to 46.9 LSB over its 24 model runs, 2.81 LSB at typical, sample 1. The slip is now aimed at nominal_inl, three runs in place of 24 (Sampler slip against the nominal INL).

Where a model run's time went
   A model run of the nominal part at typical took 121.4 s of simulator CPU, 124.9 s of user and system time in all (``/usr/bin/time -v signoff sim signoff/limpid_sar.toml model --corner typical --samples 0 -j 1 --out /tmp/runs/model/base_typical``, commit 74d991d, with one other run of mine and other simulations on the machine, load about 5 on 8 cores): capacitance matrix 6.6 s, converter cycles 54.2 s, trim 8.5 s, noise 0.3 s, sampler 10.5 s, the model in Icarus 41.3 s. At slow_cold the same run took 121.5 s (core 7.2, converter 53.3, trim 8.8, sampler 10.2, model 41.6), and at fast_hot 163.1 s with the machine busier (core 24.1, converter 58.3, trim 9.4, sampler 11.0, model 59.8). Mismatch sample 1 at typical (``--samples 2``, out /tmp/runs/model/base_typical_s2) took 155.2 s (core 10.0, converter 56.1, trim 20.4, sampler 13.9, model 54.5). ``signoff sim`` refuses ``--samples 1`` ("--samples 0, or 2 or more"), so the single runs here are of the nominal part (``--samples 0``), which the header shows as mos_tt in place of mos_tt_mismatch.

The model in Verilator
   The model, its testbench and the sequencer are now compiled once by Verilator 5.046 (``make model-image``, part of ``make build``, 38.8 s of user CPU, 612 kB kept in build/model), with a SHA-256 digest of the three sources beside the binary, and limpid.model refuses an image whose digest does not match. On the parameter files of the base runs at typical and slow_cold (``python3 -m limpid.model figures .../model_parameters.txt --out ...``) the compiled model gave the same codes, byte for byte, for the figures record (with the comparator's noise, so ``$dist_normal`` draws alike) and for the 50,136 ramp conversions, in 1.2 to 1.3 CPU-seconds against 41.3 to 41.6 with Icarus. Three things had to change for Verilator: its ``$sscanf`` returns -1 when a trailing ``%s`` finds nothing, where Icarus returns the count, so the testbench counts a stimulus line's words apart from the scan; it folds ``value != value`` to false, so the parameter reader finds a NaN from its bits (the test of "vref_v 0.9x" caught this); and a comment that begins with "Verilator" is read as a pragma. A test compiles the model with Icarus and checks that both give the same codes and held values on a record with noise, offset and tap delay.

Dead clock pad in the cycle decks
   The cycle decks remove the sequencer but kept the harness's 4 MHz clock and its reset edge, whose pad buffers drive nothing there. One 4-tap cycle at -0.9 V (the model bench's pedestal deck at typical, alone in ngspice, machine loaded) took 21.6 CPU-seconds with 682 accepted and 189 rejected timepoints, 17.4 s with the clock and reset held still (426 and 116), 19.7 s with KLU alone, and 16.0 s with both (432 and 117). xp and xn at the read moved by 3.6 and 1 uV, 0.001 LSB. The cycle decks now hold both pads still and set ``.option klu``.

Largest step of the cycle decks
   With both of the above, a largest step of 50 ns in place of 10 ns took the same cycle from 16.0 to 11.8 CPU-seconds (374 and 120 timepoints), and xp moved by 2 uV. In the model bench at typical the pedestals read -3.324, +1.484 and +6.302 mV and the totals 6044.0 and 6032.8 fF, as before to the last digit (``signoff sim ... model --corner typical --samples 0 -j 1 --out /tmp/runs/model/v2_typical``); converter 26.8 s, the run 56.8 s of simulator CPU.

Capacitance matrix in half the AC runs
   The matrix took 34 AC runs, one for each driven top plate and for xp and xn, each with its own operating point (about 0.27 s each and 1.3 s to load). Each run now drives a bank's p-side top plate in phase and its n-side top plate in quadrature (``acphase = 90``), so that the n side's currents come out in the real part: 17 runs. Only off switches conduct between the two sides, so the error is their conductance over omega, and it lands only on entries between the sides and on xp's and xn's own capacitance, which the model does not read (xp's own capacitance moved by 0.024 fF of 577 fF through the eq switch). Every parameter written from the matrix moved by at most 0.0012 fF (typical, against the 34-run matrix of the base run). The capacitance deck took 4.7 s against 9.0 s.

Sampler run of the model
   The model takes the sampler's on-resistance, tap delays and droop, and its injection from the converter, so the bench's five levels, a third of its timepoints, were spent for nothing in every model run. The sampler bench now runs the levels after the hold (after share opens and eq closes again, in the sequencer's order), and the model's copy stops at the end of the hold: 614 timepoints against 1,080. On the sampler bench itself (``signoff sim signoff/limpid_sar.toml sampler --corner typical,fast_hot --samples 0``) every figure stayed within its last printed digit but injection_lsb (0.2194 to 0.2195 at typical, 0.503 to 0.5032 at fast_hot), injection_all_banks_lsb (3.967 to 3.972 at fast_hot) and rail_excursion_v (0.04761 to 0.04784 at fast_hot); mos_voltage_max_v read 1.247 and 1.368 V as before. The whole bench grew from 1,080 to 1,185 timepoints.


Rows on the nominal part
   nominal_dnl and nominal_inl read model.dnl_lsb and model.inl_lsb at the three locked corners with no ``samples`` key, at most 0.7 and 1.0 LSB. signoff runs a bench for such a row on the part without mismatch: a run with ``--samples 0`` writes its folder as ``typical`` (not ``typical_sample_N``), its header takes ``mos_tt`` and ``cap_typ`` in place of ``mos_tt_mismatch`` and ``cap_typ_mismatch``, and the comparator's trim search finds code 0 with an offset of -0.030 mV at typical, as a symmetric part must. With ``--samples 2`` signoff ran the three nominal runs beside the six sample runs and judged the new rows on them alone ("row nominal_inl, met on the schematic: 0.6152 LSB (at most 1) at typical; 3 values from 0.5778 to 0.6152", run final_s2 below). On the nominal part the model reads DNL 0.334, 0.368 and 0.343 LSB and INL 0.615, 0.611 and 0.578 LSB at typical, slow_cold and fast_hot (``signoff sim signoff/limpid_sar.toml model --corner typical --samples 0 -j 1``, and the same at slow_cold and fast_hot, runs v4_typical, v3_slow_cold and v3_fast_hot; the same figures as on commit 74d991d).

Sampler slip against the nominal INL
   The sampler slip (tests/faults/sampler_inner_width.patch) now fails nominal_inl, 3 model runs in place of the 24 of inl. In a copy of the tree with the patch applied (``signoff sim signoff/limpid_sar.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 2 --out /tmp/runs/model/fault_nominal``) the nominal part read INL 0.575, 0.615 and 37.02 LSB and DNL 0.367, 0.368 and 1.000 LSB at typical, slow_cold and fast_hot: caught at fast_hot, where the slipped inner NMOS droops 98,000 V/s before share against 8,700 V/s in the clean part and the ramps miss the end codes. At typical and slow_cold the slip leaves INL within 0.04 LSB of the clean part, so the catch rests on fast_hot alone; it moves the 4-tap rejection from 45.2 to 41.1 dB at typical and filter B's from 54.2 to 19.6 dB at fast_hot as well. The patch's description now names the nominal_inl row and fast_hot.

Sampler bench's operating point at ff, 85 C, 1.08 V
   The model bench stopped on the sampler bench's log at that corner: the transient's operating point fell from dynamic gmin stepping to true gmin stepping, which met a singular matrix and failed, and source stepping then converged. The batch runner had taken the singular-matrix warning as an error although it already accepted the failed stepping method itself. It now treats a singular matrix inside a stepping method as part of that fallback, and still fails on one outside it (tests/test_ngspice_pipe.py).

Sampler slip after the leakage table
   Once the droop before share came from the extracted core's leakage sweep, which the schematic patch does not reach, the slip (the inner NMOS at 15 um in place of 1.5 um) moved the nominal part only through the schematic sampler bench's droop after share, 8.8 LSB at full scale against about 0.6 at fast_hot. In a copy of the tree with the patch applied (``signoff sim signoff/limpid_sar.toml model --corner fast_hot --samples 0``) the nominal part read INL 1.136 LSB near mid-scale and DNL 0.750 LSB, and CI caught it there with the same figure. The margin over 1.0 LSB is smaller than before, and the catch still rests on fast_hot alone.

Operating point of the cycle decks
   Every cycle starts from an operating point with every bank tracking, which ngspice reached only after its first Newton attempt failed and dynamic gmin stepping took over: 179 iterations (0.73 s of analysis) for the pedestal deck at typical. With ``.option noopiter`` it starts with gmin stepping: 78 iterations (0.37 s), and a whole cycle at -0.9 V gave the same xp and xn to the printed digit (0.1954097 and 1.010543 V) and the same 374 accepted timepoints, with 1,856 in place of 1,957 iterations (9.8 against 11.8 CPU-seconds, machine loaded). The model bench runs three such operating points and the agreement bench about fifteen.


The agreement bench's own part
   Everything but the eight conversions (the production trim and offset searches on the whole converter, the capacitance matrix, the pedestal cycle, the noise and sampler runs and the model) took 211.5 CPU-seconds on commit 74d991d and 111.7 s now, both run side by side on the same part (typical, sample 1, header and netlist of the run below) by a script that calls the bench's own functions in turn: search 61.2 and 36.2 s, offset 50.4 and 30.1 s, core 10.9 and 6.4 s, pedestal 73.2 and 30.9 s, noise and sampler 15.4 and 8.2 s, model 0.3 and 0.0 s. Both found code 0, an offset of +1.165 mV on xp - xn from four decisions, and pedestals of -3.331, +1.457 and +6.227 mV. The searches gain from the cycle decks' still pads, KLU, 50 ns step and noopiter, as the pedestal does.

Agreement at typical
   ``signoff sim signoff/limpid_sar.toml agreement --corner typical --samples 2 -j 2 --out /tmp/runs/model/agreement_v1`` (before noopiter, two runs of mine and other simulations on the machine): model_agreement 1 LSB in both samples, trim codes 0 and 4, converter offsets +1.165 and +0.980 mV on xp - xn, the same pedestals as the model bench on commit 74d991d for the same samples to 1 uV. The bench printed 751.4 and 788.2 s of simulator CPU: search 33.9 and 35.2, offset 30.1 and 32.1, core 5.3 and 6.6, pedestal 29.3 and 31.9, conversions 644.7 and 672.4, noise and sampler 8.1 and 10.0, model 0.0 s. Its own part was 106.7 and 115.8 s of that; the conversions are the other 86 %.

Model run at every corner
   ``/usr/bin/time signoff sim signoff/limpid_sar.toml model --corner typical,slow_cold,fast_hot --samples 2 -j 2 --out /tmp/runs/model/final_s2`` on commit 19fc2af ran nine runs, the nominal part too, because nominal_dnl and nominal_inl carry no samples key: 607.5 CPU-seconds in all (601.8 user, 5.7 system, 333 s wall, two runs of mine at a time and other simulations on the machine, load 3.5 to 4.5 on 8 cores). Simulator CPU of each run, from the bench's own line (core, converter, trim, noise, sampler, model):

   ==================  =====  ====  =========  ====  =====  =======  =====
   run                 total  core  converter  trim  noise  sampler  model
   ==================  =====  ====  =========  ====  =====  =======  =====
   typical             56.5   5.8   30.2       10.3  0.4    8.7      1.1
   typical sample 1    71.7   7.0   35.2       17.7  0.6    9.3      1.8
   typical sample 2    61.9   8.0   33.8       10.0  0.4    8.0      1.9
   slow_cold           62.8   5.0   37.9       11.3  0.3    7.2      1.2
   slow_cold sample 1  77.7   7.8   36.9       22.9  0.5    8.4      1.3
   slow_cold sample 2  72.8   7.8   40.9       13.0  0.5    8.7      1.8
   fast_hot            61.8   12.2  28.5       11.0  0.4    8.4      1.4
   fast_hot sample 1   69.7   15.3  26.0       18.3  0.6    8.2      1.3
   fast_hot sample 2   63.9   7.0   29.5       13.6  0.4    11.9     1.5
   ==================  =====  ====  =========  ====  =====  =======  =====

   On commit 74d991d typical sample 1 took 155.2 s in the same way (core 10.0, converter 56.1, trim 20.4, noise 0.4, sampler 13.9, model 54.5); sample 2 of that run started after the model and the cycle decks had changed, so it is no baseline. Between the two sample-1 runs the parameter file moved by at most 0.0001 fF in a parasitic, 0.0012 fF in a node total, 0.3 uV in a pedestal and 0.2 % in the droop before share (21.60 to 21.64 V/s, the sampler schedule), and every model figure is the same to the printed digit (rejection_4tap_db 41.63, rejection_b_db and rejection_a_db 54.19, sndr_db 51.9, dnl_lsb 0.376, inl_lsb 0.6152), as are the nominal figures at all three corners. The same capacitance deck read 5.0 to 15.3 s and the same cycle at -0.9 V 9.8 to 13.7 s on this shared machine, so a CPU time here carries about +-40 % of load; the counts (timepoints, iterations, AC runs) above are the firmer measure. The ceiling of 1 CPU-minute is met by the nominal part at typical only. The converter cycles (26 to 41 s) are now 3 transients of about 1,850 Newton iterations each, 90 % of them within 25 ns of the five edges of a 4-tap cycle, and 87 % of their time is device evaluation; the comparator's trim (10 to 23 s with mismatch) is the comparator trim bench's own search, which the model bench calls unchanged.

Settings that did nothing
   A print step of 10 ns in place of 1 ns in the cycle decks (``tran 10n`` with the same 50 ns largest step) gave the identical 1,856 iterations and 374 timepoints.

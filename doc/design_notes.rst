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
   Under the planted trim fault, one of the 90 runs at fast_hot (22 mV at the input, all 15 units kicked) stopped at the comparator's clock edge with "timestep too small" on vref, and a fault whose run stops is not counted as caught. The same deck passed with a 10 ns largest step and failed with 2 ns and 50 ns, so the step size was not the cause. The bench's reference had only junctions behind its 50 Ohm, and now carries the 100 fF route that it has in the converter, which alone did not cure it. A tighter charge tolerance (chgtol 1e-16 in place of 1e-14) did, as did a tighter abstol. A trim run now costs about 0.24 CPU-minutes in place of 0.15.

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
   Eight 4-tap conversions on the extracted core take 1,069 CPU-seconds at typical (``signoff sim signoff/limpid_sar.toml convert --corner typical --at mode=1``). Of the 22,974 timepoints, 86 % lie within 30 ns of a clock edge, about 70 at each falling edge (share, the comparator's evaluation) and 90 at each rising edge (the bottom plates and the track lines). A two-conversion run spent 229 of 282 s of its transient in device evaluation, 28,640 Newton iterations for 811 PSP devices (526 of them in the extracted core, whose wide devices extract finger by finger), about 10 us a device evaluation. A quarter of the timepoints are rejected by the truncation-error test: ``itl4=30`` and ``bypass=1`` each gave the identical 28,640 iterations and 7,686 timepoints. Drawing the outer and inner switches as single fingers would remove 224 devices (28 % of the converter's), but the sampler rows are drawn for fingers of at most 4 um, so that needs a new sampler strip, which has not been tried. On a deck of two 4-tap conversions at typical (started without an operating point, all three runs on a loaded machine at once), the KLU solver took 226 CPU-seconds against 260 with Sparse, with the same codes and 5,884 against 5,887 timepoints, and trapezoidal integration took 235 s with 4,792 timepoints and the same codes. The converter decks now set ``.option klu``; the rest of the benches keep Sparse, because ngspice's noise analysis does not run with KLU ("Noise simulation is not (yet) supported") and a sampler bench with KLU had not finished after 9 CPU-minutes, against 0.3 with Sparse. Trapezoidal integration was not taken: it changes how every edge is integrated, and only two conversions were compared.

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
   While share is closed, gate tunnelling of each share switch's NMOS (about 239 pA at fast_hot with its channel near vcm) flows into the shared array. With the bench holding xp and xn at full scale this is about three quarters of the 1.12 LSB droop at fast_hot. Shorter or narrower share switches cut it but slow the charge sharing between banks, which must settle before the first decision. Open and listed.

Sampler bench artefacts
   Input steps of 0.9 V in 5 ns coupled through the 20 kOhm into the outer gates, so the bench's level changes take 40 ns. Separate operating points for each level took 7,500 of 12,400 Newton iterations, and a DC sweep halved the run. ``eq`` is an operator in ngspice expressions, so the bench names its net ``equalize``, and ``dc`` is a keyword of a source line, so no parameter may take that name.

Hold-state operating point of the core
   With every bank holding, the top plates hang on off switches alone, and dynamic gmin stepping, true gmin stepping and source stepping all failed, so every analysis fell back to a transient operating point. The core bench starts with every bank tracking, which converges at once, and measures each top plate's capacitance in the transient with a known charge, against sixteen reference units.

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
   In CI on commit 48f05df the slipped sampler (inner NMOS at 18 um) drooped so much that in 13 of the 24 model runs the ramp never reached code 0 or 511, and the model refused to give DNL and INL, so signoff did not count the slip as caught. A ramp that misses codes now counts them as missing codes (DNL -1), so such a converter fails its rows with a figure. In CI on commits 26b3005 and c0f1dd5 the slip was caught by inl: 0.58 to 46.9 LSB over its 24 model runs, 2.81 LSB at typical, sample 1.

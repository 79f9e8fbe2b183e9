Design review
=============

The architecture was reviewed before any circuit was drawn, from the specification and the plan alone. The reviews worked concrete cases by hand from the kit's process data and model files, and no circuit was simulated for them. Findings 1 to 7 changed the plan before design work began. Finding 8 came from the first sampler benches and led to bootstrapped samplers, which findings 9 to 13 then faulted. A second review of the plan (findings 14 to 19) brought the transmission-gate samplers back, added gain compensation and gave the drawn core its own row. Findings 20 to 22 come from a later reading of the plan and its rows, findings 23 to 27 from building the model and its agreement bench, and findings 28 to 32 from a third review of the plan once every row was built. The last column names the bench or run that covers each finding. Figures marked as hand estimates are to be replaced by simulated ones as the benches land.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that unbalances the StrongARM's integration nodes acts through I/gm of the input pair, which moves by 0.6 to 1.5 times between 27 C, 1.2 V and the corners. A part with 10 mV of offset trimmed at typical keeps 4.6 mV at slow_cold and 7.8 mV at fast_hot (hand estimate).
     - serious
     - The trim is binary MIM capacitors on xp or xn, selected by trim[4], whose bottom plates rise from vss to vref as share closes. The step is vref times a capacitor ratio, about 1.5 mV at every corner.
     - offset_after_trim at every corner with 30 mismatch samples (comparator_trim bench)
   * - 2
     - At ff, 85 C and 1.08 V the off sampler gates have about 0.09 V of margin and leak about 17 times more than at fast_hot. A unit sized for fast_hot droops 2 to 5 LSB at full scale in the 12-tap modes (hand estimate).
     - serious
     - Droop is budgeted at fast_hot and at that crossing, both sides counted, for a moving full-scale input. Leakage is cut by the sampler's topology (stacked minimum-length devices) and the unit stays near 20 fF.
     - sampler bench at fast_hot and at ff, 85 C, 1.08 V
   * - 3
     - At ss and -20 C both sampler devices are below threshold at mid range, so the on-resistance varies about tenfold over the input range. A 20 kOhm switch gives about -56 dBc of third harmonic at 154 kHz (hand estimate).
     - serious
     - The budget is the tracking distortion itself, at most -60 dBc at slow_cold, which needs R(vcm) at most 10 kOhm. The model takes the sampler's time constant at five or more input levels.
     - sampler bench (on-resistance at five levels); one -1 dBFS tone near F_S/2 in no-filter mode on transistors at slow_cold, run outside CI
   * - 4
     - A bank's sampled top-plate parasitic is charged to the input but does not switch with the DAC, so full scale shrinks to 0.8965 V/(1 + p) per side. A bank spread over the array has p near 13 %, past the 11.8 % at which the -1 dBFS tone clips.
     - serious
     - Each bank is a compact cluster with p at most 5 %, and the clusters share a common centroid. The extracted p goes to the model.
     - convert bench (DC points at 90 % of full scale); the drawn core's own row once the layout exists
   * - 5
     - The per-run CPU ceilings at the locked sample counts summed to about 340 CPU-minutes with the circuit faults, which is past the CI time on two cores.
     - serious
     - Ceilings of 4 CPU-minutes for a converter run, 1 for a model run and 0.3 for a trim run, which sum to 184 CPU-minutes with the faults.
     - CPU time of every bench, measured and listed in the README
   * - 6
     - All banks track through one 1 kOhm source, which sees fewer banks as taps open, so each tap's effective sampling instant moves by a different amount (4.2 ns spread in 4-tap mode at wcs, hand estimate).
     - minor
     - A budget of 6 ns for the spread, and each tap's delay goes to the model.
     - sampler bench (tap delays)
   * - 7
     - Nothing set xp and xn between conversions, so after power-up or a long idle their difference adds up to about 4 LSB to the first code.
     - minor
     - The eq switch shorts xp to xn whenever share is open, and opens half a cycle before share closes.
     - convert bench, whose first conversion follows reset
   * - 8
     - At ss, -20 C and 1.08 V a transmission gate of 1 um devices has 110 kOhm at vcm, and at ff, 85 C and 1.08 V an off device leaks about 240 pA/um, so no single gate meets both sampler budgets. Found on the first sampler benches (single-device DC runs), after the plan was fixed.
     - serious
     - Bootstrapped NMOS T-switches were used first, and withdrawn after findings 9 to 14. The samplers are transmission-gate T-switches again, with the gate on the held node at the length of least leakage for its on-resistance, and the ff, 85 C, 1.08 V crossing is recorded and listed rather than designed for.
     - sampler bench at every locked corner and at the crossings (Results below)
   * - 9
     - Sixteen bootstrapped samplers of 39 MOS each cost about 11 CPU-minutes for eight conversions at typical, past the 4 CPU-minutes of a converter run.
     - serious
     - The transmission-gate sampler has 14 MOS. A converter run of eight 4-tap conversions fell from 23.8 to about 6.5 CPU-minutes (schematic), still past the ceiling, and listed.
     - CPU time of every bench in the README
   * - 10
     - The bootstrap nodes put 1.9 to 2.2 V across thin oxide at fast_hot and went 0.67 V below vss at slow_cold.
     - serious
     - Closed with the bootstrapped circuits. The sampler bench prints the largest voltage across any two terminals of any MOS and the largest excursion beyond the rails. Excursion is 0.04 to 0.07 V everywhere; the largest MOS voltage is 1.368 V at fast_hot, 48 mV over vdda, from Miller overshoot at the sampler's inverters, and is listed.
     - sampler bench (sampler_mos_voltage, sampler_rail_excursion)
   * - 11
     - An uncharged bootstrap capacitor at power-up cannot turn its switch on.
     - serious
     - Closed with the bootstrapped circuits: a transmission gate needs no stored charge.
     - convert bench, whose first conversion follows reset
   * - 12
     - When all 16 banks open at one edge, the input pins dip as the switches' charge returns through the source.
     - minor
     - The outer gates of the T-switch open about 2 ns after the inner ones, through 20 kOhm of rhigh, so the middle node stays tied to the input while the inner gate opens. With all banks at one edge no node leaves the rails by more than 0.07 V. The pedestal of all banks at full scale is 2.45 LSB at typical and up to 4.6 LSB at fast_hot, 0.9 to 1.5 % of the input, which acts as gain.
     - sampler bench (all banks at one edge)
   * - 13
     - The droop margin at ff, 85 C, 1.08 V lay inside the spread that mismatch gives.
     - minor
     - The sampler bench runs with 4 mismatch samples at every locked corner. The crossing is recorded and listed.
     - sampler bench, sampler_droop row

Second review and later cases
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A single transmission gate at L = 0.3 um needs 2.5 um devices for 10 kOhm, which leak about 30 pA each at fast_hot into the held node, 0.41 LSB of droop in the 12-tap modes against 0.25.
     - serious
     - A T-switch: a wide outer gate leaks only into the middle node, which a clamp holds at vcm, and the inner gate takes the length of least leakage for its on-resistance. Overlap tunnelling at fast_hot (5 pA/um NMOS, 10 pA/um PMOS) does not fall with length, so the inner gate is NMOS 1.5 um at 0.3 um and PMOS 4 um at 0.2 um. The droop still misses at fast_hot, mostly after share from the share switches' gate tunnelling while the bench holds xp and xn at full scale, and is listed.
     - sampler bench with 4 mismatch samples at every locked corner (sampler_droop)
   * - 15
     - A model that applies 1 + p, or assumes perfect compensation, differs from transistors by 3 to 11 codes near full scale.
     - serious
     - The model takes every unit, the sampled parasitic of every bank, the node capacitance and the compensation capacitors from a capacitance matrix of the extracted core, and the pedestal of the converter itself with the banks opening tap by tap, read from xp - xn after share.
     - model_agreement (agreement bench, 2 samples at every corner)
   * - 16
     - The CPU tally left out the drawn core's row and its extraction.
     - serious
     - The tally counts core_notch and the extraction. The whole CI run must stay at or under about 200 CPU-minutes, which holds only with converter runs at their 4 CPU-minute ceiling.
     - CPU times in the README
   * - 17
     - With +1.5 % gain and the zero code 3 codes high, inputs from 0.873 to 0.88 V clip.
     - serious
     - The design target is +/-1 % and +/-2 codes. The convert bench's post-processing refuses codes that do not rise, a slope off by more than 2 % and a zero code more than 3 codes from mid-scale.
     - convert bench; converter_gain and converter_zero_code rows at every corner (fir_notch); +/-0.88 V converted outside CI
   * - 18
     - Compensation capacitors and the trim bank bring xp to about 5.8 pF, so a 9 fF trim unit gives 1.40 mV and only +/-21 mV of range.
     - minor
     - The trim unit is sized on the final xp capacitance, with a range of at least twice the worst untrimmed offset of 30 samples.
     - offset_after_trim at every corner, 30 samples
   * - 19
     - Tap delays fall linearly with tap index, so a 6 ns spread costs 3 dB more than the plan stated (41 dB at 1 MHz), and 60 fF units would spread them to 12 ns (35 dB).
     - minor
     - Units stay at 20 fF (at most 30 fF) with the 1 kOhm source, and the margin is stated as 41 dB.
     - fir_rejection_transistors, core_rejection_4tap, sampler_tap_spread
   * - 20
     - converts_every_mode fits a line through its own eight codes, so a converter stuck at 255, one with a reversed slope, or one with a gain of 0.75 (a 4-bank tap not sampled in filter B) passes at 0 LSB. Modes 0, 2 and 3 have no other row on transistors.
     - serious
     - The convert bench's post-processing refuses codes that do not rise with the input, a slope more than 2 % off one code per 3.516 mV, and a code at zero input more than 3 codes from mid-scale (255.5). It prints the gain error and the zero code as figures.
     - pytest cases of the stuck, reversed and 0.75-gain converter, each refused; convert bench in every mode
   * - 21
     - The sampled top-plate parasitic raises the gain by 1 + p, so inputs inside the 1.8 Vpp full scale clip (p = 5 % puts the end of the range at 0.854 V), and no row measured gain.
     - serious
     - Compensation capacitors of a share of each large bit's capacitance on xp and xn, driven with that bit. Rows converter_gain (+/-1 %) and converter_zero_code (+/-2 codes) at every corner, from fir_notch's two DC inputs.
     - converter_gain, converter_zero_code; core_notch prints p of each bank
   * - 22
     - At 250 kS/s a 1 MHz tone has the same phase in every conversion, so the model's record is one constant code. A spectrum that drops DC reports unlimited rejection, and one phase at a zero crossing hides a tap that weighs 20 % too little.
     - serious
     - The model's rejection rows take the figure of fir_notch: the exact tone at four phases 90 degrees apart, each referred to tap 0 of its own conversion, the zero-input code removed, the fitted amplitude against the passband gain from two DC inputs.
     - rejection_4tap_1mhz, rejection_filter_b and rejection_filter_a on the model (model bench); pytest cases of tap delays of 6, 4, 2 and 0 ns (41.6 dB) against equal delays
   * - 23
     - The kit draws mismatch for each device instance in the order of the deck, so a comparator trimmed on its own bench is a different part from the one inside the converter, and its offset tells nothing about the converter's codes.
     - serious
     - The agreement bench trims the converter's own comparator with the production procedure, in decks that hold the whole converter with sources in place of the sequencer (which holds no device with mismatch), so every deck of a run draws the same parts. The code goes on the converter's trim pins for the conversions.
     - model_agreement
   * - 24
     - A threshold found at the converter's input holds the sampler's pedestal (about 2 mV at zero input at typical) as well as the comparator's offset, and a model that also adds the pedestal counts it twice, about 0.6 LSB.
     - serious
     - The agreement bench reads xp - xn at the input where the decision flips and gives the model that, the offset on the comparator's own input.
     - model_agreement
   * - 25
     - The pedestal depends on how many banks open at one edge and how many still load the input: with every bank at one edge the converter's pedestal falls by 0.2 % of the input per volt, tap by tap in 4-tap mode it rises by 0.04 %, and the schematic sampler bench (one bank) gives +1.3 %. A model fed from the sampler bench reads 2 to 3 codes from the transistors near full scale.
     - serious
     - The model takes the pedestal of the whole converter at the corner with the banks opening tap by tap as in 4-tap mode, read from xp - xn after share at three levels. Mode 0, where every bank opens at one edge, then has about 0.2 % of gain that the model leaves out.
     - model_agreement; the no-filter rows on the model
   * - 26
     - The capacitance matrix of the core at hold leaves out the channels of the closed share switches, about 0.6 % of the node that the DAC steps divide into, so a model built from it has 0.5 to 1 % less gain than the transistors.
     - serious
     - The model bench drove xp and xn again with share closed and took the node's total from that AC run, and referred the measured pedestal to the input through the same total. Finding 27 replaced that run.
     - model_agreement
   * - 27
     - The channels of the closed share switches and the junctions on xp and xn change with the node's level, so a small-signal total at vcm is not what a DAC step of 0.2 V divides into: at slow_cold bit 7a moves xp by 205.5 mV on transistors against 206.2 mV from the AC total, 0.4 % of gain, and the model read 2 codes low near full scale.
     - serious
     - The model bench lets bit 7a of each side leave vref after share on the whole converter, at zero input in the same run that reads the zero-input pedestal, and takes each side's total as the capacitance that the bit switches over the fraction of vref that reaches the node. The pedestal is referred to the input through that total.
     - model_agreement

Third review
------------

Once every row of the specification was built, the plan was reviewed again for the cost of a converter run, the droop after share, the linearity of the small bits and the SNDR stretch at slow_cold. The fixes of findings 28 and 29 are built. Those of findings 30 to 32 are in the plan, and their circuits and rows are still open (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The levers that the plan named (the finger redraw, the sampler slip on a nominal-part row, the trim bench at 0.15 CPU-minutes, core_notch at about 2) bring CI from about 302 to 211 to 224 CPU-minutes. CI packs its runs onto about 63 % of 8 cores, so that is 42 to 45 minutes, and 106 to 112 minutes on 2 cores against the 120 that CI has.
     - serious
     - The goal is at most 160 CPU-minutes, 150 the aim, which needs every bench at its ceiling. Both circuit faults are aimed at rows of few runs, the model bench's own runs are cut, and each bench's CPU time is measured against its ceiling.
     - The README's CPU table from CI in a fresh clone; ci_cpu_budget in signoff/pending while CI is over 160
   * - 29
     - The outer PMOS of the sampler is 20 um at two fingers, so 10 um fingers, and a device in the sampler strip hangs 9.1 um from its row's gate edge, so such a finger ends outside the 23.7 um strip. Growing the four device rows keeps the tracks but takes the core to 0.0432 mm2, over its 0.04 mm2.
     - serious
     - Every device is drawn with the schematic's finger count (outer PMOS two 10 um fingers, outer NMOS two 6 um, inner PMOS one 4 um), with no W or L changed. Only the 10 um fingers need more room, so each strip grows by 1.3 um on the side of its PMOS row, to 26.3 um, and the core to 234.42 by 165.64 um (0.0388 mm2). The extracted core holds 366 MOS in place of 526.
     - drc, lvs and the area goal on cdac_core.area_um2 (at most 40,000 um2); core_rejection_4tap with the sampled parasitic and bank spread; the sampler bench
   * - 30
     - The compensation serves bits 7 to 3, so bits 2 to 0 are about 4.5 % light, which gives the nominal part about 0.46 LSB of DNL. Capacitors of their own would be 1.8, 0.9 and 0.9 fF against the smallest cap_cmim of 2.13 fF, and larger units of those bits alone move the banks that hold two of them by 0.53 %, over the 0.5 % bank-weight budget.
     - serious
     - The nominal part's DNL and INL become rows of the project's own on the model, without noise or mismatch, at every locked corner. They stand at the specification's 0.7 and 1.0 LSB, and go to 0.2 LSB with the small slots of every bank enlarged alike, which is still open.
     - nominal_dnl and nominal_inl at 0.7 and 1.0 LSB; the 0.2 LSB rows stand in signoff/pending
   * - 31
     - At slow_cold sample 5 the model reads 50.37 dB, 1.72 mV rms of error. With the comparator's noise at its 0.4 mV budget and the small bits at weight, about 1.58 mV (51.1 dB) would remain, so a term is missing from the SNDR budget. The worst of 24 records of 256 conversions also spreads by about 1 dB at typical alone.
     - serious
     - The model is to be run term by term at slow_cold before any circuit change, with a record long enough that the worst of 24 reads the design. Not done yet.
     - sndr_stretch (stretch, printed); listed in signoff/pending
   * - 32
     - Taken along the search's residue, the droop at fast_hot in a 12-tap mode is still about 0.48 LSB: 0.27 LSB before share and about 0.21 after it.
     - serious
     - The sampler bench takes the droop after share along the residue, and the share switches' gate tunnelling and the inner gate's leakage before share must fall. Not done yet.
     - sampler_droop at every corner with mismatch samples; listed in signoff/pending
   * - 33
     - At ff, 85 C, 1.08 V, bank leakage near the rails bends 12-tap INL; the model's full-scale droop rate hid it.
     - serious
     - Droop taken against held level; share switches and inner NMOS resized. Still missed.
     - nominal_inl_low_supply (pending)

Results of the covering runs
----------------------------

Sampler
^^^^^^^

Every figure below is from the schematic sampler bench: 16 bank samplers and the array as transistors, with their track inputs from sg13g2_buf_1 cells and the input through 1 kOhm per side. The locked corners were run as ``signoff sim signoff/limpid_sar.toml sampler --corner CORNER``, fast_hot with ``--samples 4``. The crossings were run with ``--corner slow_cold --at temp=85`` (ss, 85 C, 1.08 V), ``--corner fast_hot --at temp=-20`` (ff, -20 C, 1.32 V) and ``--corner fast_hot --at vdd=1.08 --at vcm=0.54`` (ff, 85 C, 1.08 V), and the passives against the transistors as ``signoff sim benches/crossings.toml sampler --corner slow_bcs,fast_wcs``. Injection is the peak-to-peak departure of one bank's differential pedestal from its straight line over five levels. The all-bank pedestal is that of all 16 banks opening at one edge at full scale.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest R (kOhm)
     - Tap spread (ns)
     - Injection (LSB)
     - All banks (LSB)
     - Droop (LSB)
     - Largest MOS voltage (V)
     - Beyond the rails (V)
   * - Budget
     - 10 at slow_cold
     - 6
     - 0.25
     -
     - 0.25
     - 1.32
     - 0.1
   * - typical
     - 2.43
     - 5.32
     - 0.215
     - 2.45
     - 0.104
     - 1.242
     - 0.042
   * - slow_cold
     - 8.72 (8.30 to 8.97 over 4 samples)
     - 5.36
     - 0.229
     - 1.41
     - 0.013
     - 1.13
     - 0.055
   * - fast_hot, 4 samples
     - 1.39
     - 5.06
     - 0.49 to 0.56
     - 3.8 to 4.6
     - 1.03 to 1.06
     - 1.363
     - 0.043
   * - ss, 85 C, 1.08 V
     - 5.05
     - 5.51
     - 0.026
     - 1.80
     - 0.251
     - 1.124
     - 0.044
   * - ff, -20 C, 1.32 V
     - 1.34
     - 5.08
     - 0.524
     - 3.36
     - 0.381
     - 1.367
     - 0.047
   * - ff, 85 C, 1.08 V
     - 2.23
     - 4.97
     - 0.389
     - 3.26
     - 4.88
     - 1.142
     - 0.062
   * - ss with bcs passives
     - 8.72
     - 4.59
     - 0.280
     - 1.54
     - 0.016
     - 1.152
     - 0.072
   * - ff with wcs passives
     - 1.39
     - 5.83
     - 0.403
     - 3.20
     - 0.853
     - 1.361
     - 0.041

These runs were made while the compensation capacitors were still 5 % of each large bit. CI's run of the locked corners on the final array gives a droop of 0.111, 0.014 and 1.114 to 1.122 LSB, an injection of 0.219, 0.246 and 0.503 LSB, and a largest MOS voltage of 1.247, 1.139 and 1.368 V at typical, slow_cold and fast_hot (README, Results). The droop holds a bank at full scale before share and keeps xp and xn at full scale after it, where a conversion would bring them to vcm within a few decisions, so the figure after share is pessimistic. At fast_hot 0.27 LSB comes before share and 0.76 LSB after it, mostly from gate tunnelling of the closed share switches. The droop at ff, 85 C, 1.08 V (4.88 LSB in these runs) bends the nominal part's INL there, which the row nominal_inl_low_supply now holds (finding 33). The misses at the locked corners stand in signoff/pending: sampler_droop, sampler_injection and sampler_mos_voltage. The all-bank pedestal is 0.9 to 1.5 % of the input, so it acts mostly as gain, which the compensation capacitors and the converter_gain row take up.

Comparator
^^^^^^^^^^

From the schematic comparator with xp and xn loaded by 5.8 pF (the units, the compensation capacitors and the routes). The locked corners ran ``signoff sim signoff/limpid_sar.toml comparator_trim --corner CORNER --samples 30``; the crossings ran comparator_speed and comparator_trim with 4 samples, with the same ``--at`` options as the sampler and ``benches/crossings.toml`` for the passives.

.. list-table::
   :header-rows: 1

   * - Run
     - Decision, 0.1 LSB (ns)
     - Offset before trim (mV)
     - Offset after trim (mV)
     - Trim step (mV)
   * - Budget
     - 60 at slow_cold
     -
     - within +/-3
     - 1.5
   * - typical, 30 samples
     - 1.744
     - -7.93 to +4.42
     - -1.23 to +1.23
     - 1.357 to 1.363
   * - slow_cold, 30 samples
     - 2.630
     - -7.60 to +4.20
     - -1.23 to +1.03
     - 1.353 to 1.358
   * - fast_hot, 30 samples
     - 1.496
     - -8.46 to +4.84
     - -1.93 to +1.63
     - 1.363 to 1.369
   * - ss, 85 C, 1.08 V
     - 2.935
     - -7.90 to +1.23
     - -1.23 to +1.23
     - 1.355 to 1.357
   * - ff, -20 C, 1.32 V
     - 1.127
     - -7.96 to +1.33
     - -1.23 to +1.33
     - 1.365 to 1.367
   * - ff, 85 C, 1.08 V
     - 1.905
     - -8.36 to +1.43
     - -1.83 to +1.43
     - 1.365 to 1.367
   * - ss with bcs passives
     - 2.568
     - -7.66 to +1.03
     - -0.83 to +1.03
     - 1.365 to 1.367
   * - ff with wcs passives
     - 1.540
     - -8.40 to +1.53
     - -1.83 to +1.53
     - 1.355 to 1.357

The range of 15 steps is at least 20.3 mV, against twice the worst untrimmed offset (16.9 mV). No budget is missed at any crossing.

Drawn core
^^^^^^^^^^

From the extracted core (``signoff run signoff/cdac_core.toml``, and ``signoff sim signoff/cdac_core.toml core_notch`` with the crossing options above and no mismatch; the passives against the transistors as ``signoff sim benches/crossings.toml core_notch --corner slow_bcs,fast_wcs``). The rejection is that of a full-scale 1 MHz tone at four phases in 4-tap mode, read as the differential top-plate voltage after share. The excess is each top plate's capacitance beyond its 16 units, against 16 reference units at the same corner. It counts the route's coupling to the bank's own bottom plates (about 7 fF, which switches with the DAC), so the sampled parasitic that does not switch is about 2 points lower: 4.6 to 4.9 % at typical, from a separate extraction of the same layout (``signoff extract``, then a ramp on each top plate with its own bottom-plate coupling taken out).

.. list-table::
   :header-rows: 1

   * - Run
     - Rejection (dB)
     - Largest excess over 16 units (%)
     - Spread of bank capacitance (%)
   * - Budget
     - 30
     - 5 for the part that does not switch
     - 0.5
   * - typical, 4 samples
     - 42.56 to 42.68
     - 7.24 to 7.47
     - 0.29 to 0.48
   * - slow_cold, 4 samples
     - 42.37 to 42.60
     - 6.64 to 6.86
     - 0.28 to 0.48
   * - fast_hot, 4 samples
     - 43.30 to 43.42
     - 7.97 to 8.21
     - 0.30 to 0.49
   * - ss, 85 C, 1.08 V
     - 41.85
     - 6.68
     - 0.19
   * - ff, -20 C, 1.32 V
     - 43.48
     - 7.98
     - 0.19
   * - ff, 85 C, 1.08 V
     - 43.24
     - 8.04
     - 0.19
   * - ss with bcs passives
     - 44.12
     - 8.09
     - 0.21
   * - ff with wcs passives
     - 41.77
     - 6.58
     - 0.16

The drawn core measured 234.42 by 160.44 um (0.0376 mm2, against 0.04 mm2) in these runs, with zero DRC errors in the kit's deck and an LVS match. Redrawn with the schematic's finger counts, it measures 234.42 by 165.64 um (0.0388 mm2), and its figures at the locked corners come from CI (README, Results). The worst bank-to-bank top-plate coupling is 0.51 fF, 0.16 % of a bank (against 0.2 %).

Converter
^^^^^^^^^

From the converter with the sequencer through d_cosim and the drawn core as extracted, run outside CI once each: every mode at slow_cold and fast_hot as ``signoff sim signoff/limpid_sar.toml convert --corner slow_cold,fast_hot --at mode=0,1,2,3``, and the first and last of the eight levels moved to -0.88 and +0.88 V in 4-tap mode as ``signoff sim signoff/limpid_sar.toml convert --corner typical,slow_cold,fast_hot --at mode=1 --at level1=-0.88 --at level8=0.88``. The figures at typical in every mode come from CI's own run (README, Results). The eight DC inputs give the same codes in modes 1, 2 and 3, as they should, because a DC input is the same at every tap.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes of the eight inputs
     - Line fit (LSB)
     - Gain error (%)
     - Code at zero input
   * - slow_cold, mode 0
     - 33 101 169 234 293 361 425 485
     - 0.620
     - -0.77
     - 256.3
   * - slow_cold, modes 1, 2 and 3
     - 32 100 168 233 293 361 426 485
     - 0.376
     - -0.39
     - 255.9
   * - fast_hot, mode 0
     - 31 99 168 233 293 362 428 488
     - 0.466
     - +0.45
     - 256.3
   * - fast_hot, modes 1, 2 and 3
     - 30 98 167 233 293 362 428 488
     - 0.413
     - +0.73
     - 255.9
   * - typical, +/-0.88 V
     - 6 99 168 233 293 361 427 506
     - 0.528
     - -0.02
     - 255.9
   * - slow_cold, +/-0.88 V
     - 7 100 168 233 293 361 426 505
     - 0.305
     - -0.44
     - 256.0
   * - fast_hot, +/-0.88 V
     - 4 98 167 233 293 362 428 508
     - 0.290
     - +0.74
     - 255.9

The eight inputs are -0.79, -0.55, -0.31, -0.08, +0.13, +0.37, +0.60 and +0.81 V (or -0.88 and +0.88 V at the ends). No code at +/-0.88 V reaches 0 or 511, and the gain stays within +/-1 % in every mode at every corner with the compensation at 4.5 % of each large bit. The runs at slow_cold found their operating point directly; those at typical and fast_hot needed ngspice's transient fallback. The converter decks have since started from 0 V without an operating point (design notes, Operating point before reset), and these runs have not been repeated.

The tone of finding 3
^^^^^^^^^^^^^^^^^^^^^

A -1 dBFS tone near F_S/2 in no-filter mode was converted on transistors at slow_cold, outside CI, with the drawn core as extracted and no ``cshunt``: 64 conversions holding 31 cycles (149.0 kHz at 307.7 kS/s), run as ``signoff sim signoff/limpid_sar.toml tone --corner slow_cold`` (115.7 CPU-minutes). The deck writes its record length and cycle count into the run folder, and its post-processing reads them from there. SNDR is 53.9 dB and the third harmonic -61.75 dBc, against the budget of -60 dBc of finding 3. The codes span 30 to 482, so nothing clipped, and the operating point converged without the transient fallback.

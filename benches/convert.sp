limpid-sar convert: eight DC inputs in one mode
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_sequencer_cosim.spice
.include $ROOT/benches/converter_harness.spice

* conversion timing of the mode
.param period = 250n
.param ntap = {mode == 0 ? 1 : (mode == 1 ? 4 : 12)}
.param conversion = {(ntap + 12) * period}
.param first = 625n
.param hop = {first + (ntap + 2) * period}

* eight differential inputs within 90% of full scale, the first right after reset
.param level1 = -0.79
.param level2 = -0.55
.param level3 = -0.31
.param level4 = -0.08
.param level5 = 0.13
.param level6 = 0.37
.param level7 = 0.60
.param level8 = 0.81

* levels change after each share, so every conversion sees one of them
Vdiff diff 0 pwl(0 {level1}
+ {hop} {level1} {hop + 1n} {level2}
+ {hop + conversion} {level2} {hop + conversion + 1n} {level3}
+ {hop + 2 * conversion} {level3} {hop + 2 * conversion + 1n} {level4}
+ {hop + 3 * conversion} {level4} {hop + 3 * conversion + 1n} {level5}
+ {hop + 4 * conversion} {level5} {hop + 4 * conversion + 1n} {level6}
+ {hop + 5 * conversion} {level6} {hop + 5 * conversion + 1n} {level7}
+ {hop + 6 * conversion} {level7} {hop + 6 * conversion + 1n} {level8})
Bsp sp 0 V = {vcm} + v(diff) / 2
Bsn sn 0 V = {vcm} - v(diff) / 2

* KLU solves the converter's matrix in about 13 % less CPU time than Sparse, with
* the same timepoints and codes (design notes, Where a conversion's time goes)
.option klu

* Integrate by the trapezoidal rule in place of the corner header's gear. At the
* same tolerances it takes larger steps, and over eight conversions in each mode
* it gave the same codes in about 19 % less CPU time (design notes,
* Trapezoidal integration over whole runs).
.option method=trap

* start from every node at 0 V, without an operating point (see the harness)
.tran 10n {first + 8 * conversion} uic

.control
set num_threads=1

* Keep trtol at its analog default, because ngspice lowers it to 1 when
* XSPICE devices are present, which doubles the run time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)

* run eight conversions
run
wrdata convert.txt v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)
.endc
.end

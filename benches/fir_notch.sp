limpid-sar fir_notch: a 1 MHz tone in 4-tap mode
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_sequencer_cosim.spice
.include $ROOT/benches/converter_harness.spice

* 4-tap mode timing
.param mode = 1
.param period = 250n
.param conversion = {16 * period}
.param first = 625n
.param hop = {first + 6 * period}

* two DC points, then the tone at phases of 0, 90, 180 and 270 degrees
.param dc = 0.45
.param amplitude = 0.9
.param tone = 1e6
Bdiff diff 0 V = time < {hop} ? {dc} : (time < {hop + conversion} ? {-dc} :
+ {amplitude} * sin(2 * pi * {tone} * time + (pi / 2) * floor((time - {hop + conversion}) / {conversion})))
Bsp sp 0 V = {vcm} + v(diff) / 2
Bsn sn 0 V = {vcm} - v(diff) / 2

* KLU solves the converter's matrix in about 13 % less CPU time than Sparse, with
* the same timepoints and codes (design notes, Where a conversion's time goes)
.option klu

* Integrate by the trapezoidal rule, which takes larger steps than the gear
* method of the corner header at the same tolerances. It gave the same codes at
* every corner (design notes, Trapezoidal integration over whole runs).
.option method=trap

* start from every node at 0 V, without an operating point (see the harness)
.tran 10n {first + 6 * conversion} uic

.control
set num_threads=1

* Keep trtol at its analog default, because ngspice lowers it to 1 when
* XSPICE devices are present, which doubles the run time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)

* run six conversions
run
wrdata fir_notch.txt v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)
.endc
.end

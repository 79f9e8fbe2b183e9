limpid-sar tone: a -1 dBFS tone near F_S/2 in no-filter mode
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_sequencer_cosim.spice
.include $ROOT/benches/converter_harness.spice

* no-filter mode at 307.7 kS/s
.param mode = 0
.param period = 250n
.param conversion = {13 * period}
.param first = 625n

* 31 periods over 64 conversions, coherent with the clock
.param records = 64
.param cycles = 31
.param amplitude = {0.9 * pow(10, -1 / 20)}
.param tone = {cycles / (records * conversion)}
.csparam records = records
.csparam cycles = cycles
Bdiff diff 0 V = {amplitude} * sin(2 * pi * {tone} * (time - {first}) + 0.3)
Bsp sp 0 V = {vcm} + v(diff) / 2
Bsn sn 0 V = {vcm} - v(diff) / 2

* KLU solves the converter's matrix in about 13 % less CPU time than Sparse, with
* the same timepoints and codes (design notes, Where a conversion's time goes)
.option klu

* start from every node at 0 V, without an operating point (see the harness)
.tran 10n {first + records * conversion} uic

.control
set num_threads=1

* Keep trtol at its analog default, because ngspice lowers it to 1 when
* XSPICE devices are present, which doubles the run time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)

* run the whole record
echo $&records $&cycles > tone_record.txt
run
wrdata tone.txt v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(diff)
.endc
.end

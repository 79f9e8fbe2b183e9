limpid-sar power: analog supply and reference in 4-tap mode
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_sequencer_cosim.spice
.include $ROOT/benches/converter_harness.spice

* 4-tap mode at 250 kS/s
.param mode = 1
.param period = 250n
.param conversion = {16 * period}
.param first = 625n

* a tone at F_S/4, so four conversions see low, middle and high codes
Bdiff diff 0 V = 0.8 * sin(2 * pi * 62.5e3 * (time - {first}) + pi / 4)
Bsp sp 0 V = {vcm} + v(diff) / 2
Bsn sn 0 V = {vcm} - v(diff) / 2

* KLU solves the converter's matrix in about 13 % less CPU time than Sparse, with
* the same timepoints and codes (design notes, Where a conversion's time goes)
.option klu

* start from every node at 0 V, without an operating point (see the harness)
.tran 10n {first + 6 * conversion} uic

.control
set num_threads=1

* Keep trtol at its analog default, because ngspice lowers it to 1 when
* XSPICE devices are present, which doubles the run time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(track0) v(vdda) v(vref_source) i(vdda) i(vref_source)

* run six conversions
run
wrdata power.txt v(track0) v(vdda) v(vref_source) i(vdda) i(vref_source)
.endc
.end

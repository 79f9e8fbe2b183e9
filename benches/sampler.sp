limpid-sar sampler: on-resistance, tap delays, injection, droop and stress of the bank samplers
.include $ROOT/spice/bank_sampler.spice
.include $ROOT/spice/cdac_array.spice

* schedule from t0, the start of cycle 0
.param t0 = 100n
.param ramp = 0.1
.param full = 0.45
.func tap(bank) {t0 + 250n * (1 + floor(bank / 4))}
.func level(bank) {t0 + 2900n + 150n * min(bank, 4)}
.func held(bank) {bank < 5 ? 0 : vdd}

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 50

* vcm through 1 kOhm with on-chip decoupling
Vcm_source vcm_source 0 {vcm}
Rcm vcm_source vcm 1k
XCvcm vcm 0 cap_cmim w=25u l=25u

* input, half the differential signal a side, through 1 kOhm a side
* A triangle crosses zero at each 4-tap edge, so that every tap samples the
* same level. Then all banks open together at +full and hold it while a
* full-scale triangle runs, through share. Five levels follow at the end with
* one bank opening on each, so that a run for the hold alone can stop before
* them. Levels change in 40 ns or more, because faster steps couple into the
* outer gates through their 20 kOhm. Vlevel sets the DC points of the
* on-resistance.
Vwave wave_ac 0 pwl(0 0 {t0} 0 {t0 + 125n} {-ramp} {t0 + 375n} {ramp} {t0 + 625n} {-ramp}
+ {t0 + 875n} {ramp} {t0 + 1125n} {-ramp} {t0 + 1250n} {full}
+ {t0 + 1400n} {full} {t0 + 1650n} {-full} {t0 + 1900n} {full} {t0 + 2150n} {-full}
+ {t0 + 2400n} {full} {t0 + 2650n} {-full} {t0 + 2910n} {-full} {t0 + 2950n} {-full / 2}
+ {t0 + 3060n} {-full / 2} {t0 + 3100n} 0 {t0 + 3210n} 0 {t0 + 3250n} {full / 2}
+ {t0 + 3360n} {full / 2} {t0 + 3400n} {full})
Vlevel wave wave_ac dc 0
Vinput_cm input_cm 0 {vcm}
Esource_p source_p input_cm wave 0 1
Esource_n source_n input_cm wave 0 -1
Rsource_p source_p vinp 1k
Rsource_n source_n vinn 1k

* track of each bank through a buffer on vddd, 1 ns edges
* Banks open by tap in 4-tap mode, then all banks together at +full, and
* after share banks 0 to 4 each on its own level.
Vtrack0 timing0 0 pwl(0 {vdd} {tap(0) - 0.5n} {vdd} {tap(0) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(0) - 0.5n} {vdd} {level(0) + 0.5n} {held(0)})
Rtrack0 timing0 track_in0 50
Xtrack0 track0 track_in0 vddd 0 sg13g2_buf_1
Vtrack1 timing1 0 pwl(0 {vdd} {tap(1) - 0.5n} {vdd} {tap(1) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(1) - 0.5n} {vdd} {level(1) + 0.5n} {held(1)})
Rtrack1 timing1 track_in1 50
Xtrack1 track1 track_in1 vddd 0 sg13g2_buf_1
Vtrack2 timing2 0 pwl(0 {vdd} {tap(2) - 0.5n} {vdd} {tap(2) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(2) - 0.5n} {vdd} {level(2) + 0.5n} {held(2)})
Rtrack2 timing2 track_in2 50
Xtrack2 track2 track_in2 vddd 0 sg13g2_buf_1
Vtrack3 timing3 0 pwl(0 {vdd} {tap(3) - 0.5n} {vdd} {tap(3) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(3) - 0.5n} {vdd} {level(3) + 0.5n} {held(3)})
Rtrack3 timing3 track_in3 50
Xtrack3 track3 track_in3 vddd 0 sg13g2_buf_1
Vtrack4 timing4 0 pwl(0 {vdd} {tap(4) - 0.5n} {vdd} {tap(4) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(4) - 0.5n} {vdd} {level(4) + 0.5n} {held(4)})
Rtrack4 timing4 track_in4 50
Xtrack4 track4 track_in4 vddd 0 sg13g2_buf_1
Vtrack5 timing5 0 pwl(0 {vdd} {tap(5) - 0.5n} {vdd} {tap(5) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(5) - 0.5n} {vdd} {level(5) + 0.5n} {held(5)})
Rtrack5 timing5 track_in5 50
Xtrack5 track5 track_in5 vddd 0 sg13g2_buf_1
Vtrack6 timing6 0 pwl(0 {vdd} {tap(6) - 0.5n} {vdd} {tap(6) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(6) - 0.5n} {vdd} {level(6) + 0.5n} {held(6)})
Rtrack6 timing6 track_in6 50
Xtrack6 track6 track_in6 vddd 0 sg13g2_buf_1
Vtrack7 timing7 0 pwl(0 {vdd} {tap(7) - 0.5n} {vdd} {tap(7) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(7) - 0.5n} {vdd} {level(7) + 0.5n} {held(7)})
Rtrack7 timing7 track_in7 50
Xtrack7 track7 track_in7 vddd 0 sg13g2_buf_1
Vtrack8 timing8 0 pwl(0 {vdd} {tap(8) - 0.5n} {vdd} {tap(8) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(8) - 0.5n} {vdd} {level(8) + 0.5n} {held(8)})
Rtrack8 timing8 track_in8 50
Xtrack8 track8 track_in8 vddd 0 sg13g2_buf_1
Vtrack9 timing9 0 pwl(0 {vdd} {tap(9) - 0.5n} {vdd} {tap(9) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(9) - 0.5n} {vdd} {level(9) + 0.5n} {held(9)})
Rtrack9 timing9 track_in9 50
Xtrack9 track9 track_in9 vddd 0 sg13g2_buf_1
Vtrack10 timing10 0 pwl(0 {vdd} {tap(10) - 0.5n} {vdd} {tap(10) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(10) - 0.5n} {vdd} {level(10) + 0.5n} {held(10)})
Rtrack10 timing10 track_in10 50
Xtrack10 track10 track_in10 vddd 0 sg13g2_buf_1
Vtrack11 timing11 0 pwl(0 {vdd} {tap(11) - 0.5n} {vdd} {tap(11) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(11) - 0.5n} {vdd} {level(11) + 0.5n} {held(11)})
Rtrack11 timing11 track_in11 50
Xtrack11 track11 track_in11 vddd 0 sg13g2_buf_1
Vtrack12 timing12 0 pwl(0 {vdd} {tap(12) - 0.5n} {vdd} {tap(12) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(12) - 0.5n} {vdd} {level(12) + 0.5n} {held(12)})
Rtrack12 timing12 track_in12 50
Xtrack12 track12 track_in12 vddd 0 sg13g2_buf_1
Vtrack13 timing13 0 pwl(0 {vdd} {tap(13) - 0.5n} {vdd} {tap(13) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(13) - 0.5n} {vdd} {level(13) + 0.5n} {held(13)})
Rtrack13 timing13 track_in13 50
Xtrack13 track13 track_in13 vddd 0 sg13g2_buf_1
Vtrack14 timing14 0 pwl(0 {vdd} {tap(14) - 0.5n} {vdd} {tap(14) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(14) - 0.5n} {vdd} {level(14) + 0.5n} {held(14)})
Rtrack14 timing14 track_in14 50
Xtrack14 track14 track_in14 vddd 0 sg13g2_buf_1
Vtrack15 timing15 0 pwl(0 {vdd} {tap(15) - 0.5n} {vdd} {tap(15) + 0.5n} 0
+ {t0 + 1099.5n} 0 {t0 + 1100.5n} {vdd} {t0 + 1349.5n} {vdd} {t0 + 1350.5n} 0
+ {t0 + 2699.5n} 0 {t0 + 2700.5n} {vdd} {level(15) - 0.5n} {vdd} {level(15) + 0.5n} {held(15)})
Rtrack15 timing15 track_in15 50
Xtrack15 track15 track_in15 vddd 0 sg13g2_buf_1

* eq opens and share closes after the first half of the hold, and as in the
* sequencer, share opens a cycle before eq closes again
Veq eq_timing 0 pwl(0 {vdd} {t0 + 1919.5n} {vdd} {t0 + 1920.5n} 0 {t0 + 2599.5n} 0 {t0 + 2600.5n} {vdd})
Req eq_timing eq_in 50
Xeq equalize eq_in vddd 0 sg13g2_buf_1
Vshare share_timing 0 pwl(0 0 {t0 + 1939.5n} 0 {t0 + 1940.5n} {vdd} {t0 + 2549.5n} {vdd} {t0 + 2550.5n} 0)
Rshare share_timing share_in 50
Xshare share share_in vddd 0 sg13g2_buf_1

* test current into bank 0 for the on-resistance
Iprobe_p 0 t0p dc 0
Iprobe_n 0 t0n dc 0

* array
* The bottom plates stay at their reset levels through the whole run, so the
* reference feeds them directly in place of their drivers.
Xarray t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t15p
+ t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n t15n xp xn
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0 share equalize vcm vdda 0 cdac_array

* bank samplers
Xsampler0 vinp vinn t0p t0n track0 vdda 0 vcm bank_sampler
Xsampler1 vinp vinn t1p t1n track1 vdda 0 vcm bank_sampler
Xsampler2 vinp vinn t2p t2n track2 vdda 0 vcm bank_sampler
Xsampler3 vinp vinn t3p t3n track3 vdda 0 vcm bank_sampler
Xsampler4 vinp vinn t4p t4n track4 vdda 0 vcm bank_sampler
Xsampler5 vinp vinn t5p t5n track5 vdda 0 vcm bank_sampler
Xsampler6 vinp vinn t6p t6n track6 vdda 0 vcm bank_sampler
Xsampler7 vinp vinn t7p t7n track7 vdda 0 vcm bank_sampler
Xsampler8 vinp vinn t8p t8n track8 vdda 0 vcm bank_sampler
Xsampler9 vinp vinn t9p t9n track9 vdda 0 vcm bank_sampler
Xsampler10 vinp vinn t10p t10n track10 vdda 0 vcm bank_sampler
Xsampler11 vinp vinn t11p t11n track11 vdda 0 vcm bank_sampler
Xsampler12 vinp vinn t12p t12n track12 vdda 0 vcm bank_sampler
Xsampler13 vinp vinn t13p t13n track13 vdda 0 vcm bank_sampler
Xsampler14 vinp vinn t14p t14n track14 vdda 0 vcm bank_sampler
Xsampler15 vinp vinn t15p t15n track15 vdda 0 vcm bank_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on-resistance of bank 0, every bank tracking
* A DC test current of 0.1 uA through the switch reads R with 1 mV or less of
* offset. Each point gives the p side at vcm + level and the n side at
* vcm - level. A sweep starts each point from the last, which takes a tenth of
* the iterations of separate operating points.
alter iprobe_p dc = 0.1u
alter iprobe_n dc = 0.1u
dc vlevel 0 0.45 0.05625
let resistance_p = (v(t0p) - v(vinp)) / 0.1u
let resistance_n = (v(t0n) - v(vinn)) / 0.1u
wrdata sampler_on.txt resistance_p resistance_n
alter iprobe_p dc = 0
alter iprobe_n dc = 0

* every timed phase in one transient
* Held values are read where the nodes are static, so a 25 ns step limit
* keeps them exact and halves the run time.
save v(vinp) v(vinn) v(xp) v(xn) v(vcm) v(vdda) v(share) v(equalize)
+ v(xarray.share_n) v(xarray.share_d) v(xarray.eq_n) v(xarray.eq_d) v(t0p) v(t0n) v(t1p) v(t1n)
+ v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(t5p) v(t5n)
+ v(t6p) v(t6n) v(t7p) v(t7n) v(t8p) v(t8n) v(t9p) v(t9n)
+ v(t10p) v(t10n) v(t11p) v(t11n) v(t12p) v(t12n) v(t13p) v(t13n)
+ v(t14p) v(t14n) v(t15p) v(t15n) v(track0) v(track1) v(track2) v(track3)
+ v(track4) v(track5) v(track6) v(track7) v(track8) v(track9) v(track10) v(track11)
+ v(track12) v(track13) v(track14) v(track15) v(xsampler0.track_n) v(xsampler0.track_p) v(xsampler0.outer_n) v(xsampler0.outer_p)
+ v(xsampler0.mid_p) v(xsampler0.mid_n) v(xsampler1.track_n) v(xsampler1.track_p) v(xsampler1.outer_n) v(xsampler1.outer_p) v(xsampler1.mid_p) v(xsampler1.mid_n)
+ v(xsampler2.track_n) v(xsampler2.track_p) v(xsampler2.outer_n) v(xsampler2.outer_p) v(xsampler2.mid_p) v(xsampler2.mid_n) v(xsampler3.track_n) v(xsampler3.track_p)
+ v(xsampler3.outer_n) v(xsampler3.outer_p) v(xsampler3.mid_p) v(xsampler3.mid_n) v(xsampler4.track_n) v(xsampler4.track_p) v(xsampler4.outer_n) v(xsampler4.outer_p)
+ v(xsampler4.mid_p) v(xsampler4.mid_n) v(xsampler5.track_n) v(xsampler5.track_p) v(xsampler5.outer_n) v(xsampler5.outer_p) v(xsampler5.mid_p) v(xsampler5.mid_n)
+ v(xsampler6.track_n) v(xsampler6.track_p) v(xsampler6.outer_n) v(xsampler6.outer_p) v(xsampler6.mid_p) v(xsampler6.mid_n) v(xsampler7.track_n) v(xsampler7.track_p)
+ v(xsampler7.outer_n) v(xsampler7.outer_p) v(xsampler7.mid_p) v(xsampler7.mid_n) v(xsampler8.track_n) v(xsampler8.track_p) v(xsampler8.outer_n) v(xsampler8.outer_p)
+ v(xsampler8.mid_p) v(xsampler8.mid_n) v(xsampler9.track_n) v(xsampler9.track_p) v(xsampler9.outer_n) v(xsampler9.outer_p) v(xsampler9.mid_p) v(xsampler9.mid_n)
+ v(xsampler10.track_n) v(xsampler10.track_p) v(xsampler10.outer_n) v(xsampler10.outer_p) v(xsampler10.mid_p) v(xsampler10.mid_n) v(xsampler11.track_n) v(xsampler11.track_p)
+ v(xsampler11.outer_n) v(xsampler11.outer_p) v(xsampler11.mid_p) v(xsampler11.mid_n) v(xsampler12.track_n) v(xsampler12.track_p) v(xsampler12.outer_n) v(xsampler12.outer_p)
+ v(xsampler12.mid_p) v(xsampler12.mid_n) v(xsampler13.track_n) v(xsampler13.track_p) v(xsampler13.outer_n) v(xsampler13.outer_p) v(xsampler13.mid_p) v(xsampler13.mid_n)
+ v(xsampler14.track_n) v(xsampler14.track_p) v(xsampler14.outer_n) v(xsampler14.outer_p) v(xsampler14.mid_p) v(xsampler14.mid_n) v(xsampler15.track_n) v(xsampler15.track_p)
+ v(xsampler15.outer_n) v(xsampler15.outer_p) v(xsampler15.mid_p) v(xsampler15.mid_n)
tran 25n 3660n
wrdata sampler.txt v(vinp) v(vinn) v(xp) v(xn) v(vcm) v(vdda) v(share) v(equalize)
+ v(xarray.share_n) v(xarray.share_d) v(xarray.eq_n) v(xarray.eq_d) v(t0p) v(t0n) v(t1p) v(t1n)
+ v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(t5p) v(t5n)
+ v(t6p) v(t6n) v(t7p) v(t7n) v(t8p) v(t8n) v(t9p) v(t9n)
+ v(t10p) v(t10n) v(t11p) v(t11n) v(t12p) v(t12n) v(t13p) v(t13n)
+ v(t14p) v(t14n) v(t15p) v(t15n) v(track0) v(track1) v(track2) v(track3)
+ v(track4) v(track5) v(track6) v(track7) v(track8) v(track9) v(track10) v(track11)
+ v(track12) v(track13) v(track14) v(track15) v(xsampler0.track_n) v(xsampler0.track_p) v(xsampler0.outer_n) v(xsampler0.outer_p)
+ v(xsampler0.mid_p) v(xsampler0.mid_n) v(xsampler1.track_n) v(xsampler1.track_p) v(xsampler1.outer_n) v(xsampler1.outer_p) v(xsampler1.mid_p) v(xsampler1.mid_n)
+ v(xsampler2.track_n) v(xsampler2.track_p) v(xsampler2.outer_n) v(xsampler2.outer_p) v(xsampler2.mid_p) v(xsampler2.mid_n) v(xsampler3.track_n) v(xsampler3.track_p)
+ v(xsampler3.outer_n) v(xsampler3.outer_p) v(xsampler3.mid_p) v(xsampler3.mid_n) v(xsampler4.track_n) v(xsampler4.track_p) v(xsampler4.outer_n) v(xsampler4.outer_p)
+ v(xsampler4.mid_p) v(xsampler4.mid_n) v(xsampler5.track_n) v(xsampler5.track_p) v(xsampler5.outer_n) v(xsampler5.outer_p) v(xsampler5.mid_p) v(xsampler5.mid_n)
+ v(xsampler6.track_n) v(xsampler6.track_p) v(xsampler6.outer_n) v(xsampler6.outer_p) v(xsampler6.mid_p) v(xsampler6.mid_n) v(xsampler7.track_n) v(xsampler7.track_p)
+ v(xsampler7.outer_n) v(xsampler7.outer_p) v(xsampler7.mid_p) v(xsampler7.mid_n) v(xsampler8.track_n) v(xsampler8.track_p) v(xsampler8.outer_n) v(xsampler8.outer_p)
+ v(xsampler8.mid_p) v(xsampler8.mid_n) v(xsampler9.track_n) v(xsampler9.track_p) v(xsampler9.outer_n) v(xsampler9.outer_p) v(xsampler9.mid_p) v(xsampler9.mid_n)
+ v(xsampler10.track_n) v(xsampler10.track_p) v(xsampler10.outer_n) v(xsampler10.outer_p) v(xsampler10.mid_p) v(xsampler10.mid_n) v(xsampler11.track_n) v(xsampler11.track_p)
+ v(xsampler11.outer_n) v(xsampler11.outer_p) v(xsampler11.mid_p) v(xsampler11.mid_n) v(xsampler12.track_n) v(xsampler12.track_p) v(xsampler12.outer_n) v(xsampler12.outer_p)
+ v(xsampler12.mid_p) v(xsampler12.mid_n) v(xsampler13.track_n) v(xsampler13.track_p) v(xsampler13.outer_n) v(xsampler13.outer_p) v(xsampler13.mid_p) v(xsampler13.mid_n)
+ v(xsampler14.track_n) v(xsampler14.track_p) v(xsampler14.outer_n) v(xsampler14.outer_p) v(xsampler14.mid_p) v(xsampler14.mid_n) v(xsampler15.track_n) v(xsampler15.track_p)
+ v(xsampler15.outer_n) v(xsampler15.outer_p) v(xsampler15.mid_p) v(xsampler15.mid_n)
.endc
.end

limpid-sar core_notch: the CDAC core alone in 4-tap mode
.include $ROOT/spice/bp_driver.spice

* Give every node 1 TOhm to ground, because the held top plates hang on off
* switches alone and the operating point does not converge without it.
.option rshunt=1e12

* Every bank tracks from the start and holds from 100 ns, while 20 fC goes
* into each top plate in turn, 25 ns apart. The frames
* follow: four taps, eq opens, share closes, share opens, eq closes.
.param period = 250n
.param frame = {8 * period}
.param probe_start = 150n
.param probe_spacing = 25n
.param first = 1000n

* supplies, reference and common mode
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 50
Vcm_source vcm_source 0 {vcm}
Rcm vcm_source vcm 1k
XCvcm vcm 0 cap_cmim w=25u l=25u

* two DC inputs, then a full-scale 1 MHz tone at phases of 0, 90, 180 and 270 degrees
.param level = 0.45
.param amplitude = 0.9
.param tone = 1e6
Bdiff diff 0 V = time < {first + frame} ? {level} : (time < {first + 2 * frame} ? {-level} :
+ {amplitude} * sin(2 * pi * {tone} * time + (pi / 2) * floor((time - {first + 2 * frame}) / {frame})))
Bsp sp 0 V = {vcm} + v(diff) / 2
Bsn sn 0 V = {vcm} - v(diff) / 2
Rinp sp vinp 1k
Rinn sn vinn 1k

* track of each tap, 1 ns edges through 50 Ohm into one buffer a bank
* The banks of each tap follow the sequencer's 4-tap table.
Vtrack0 track_frames0 0 pulse(0 {vdd} {first} 1n 1n {1 * period - 1n} {frame})
Vtrack_start0 track_source0 track_frames0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rtrack0 track_source0 track_pad0 50
Vtrack1 track_frames1 0 pulse(0 {vdd} {first} 1n 1n {2 * period - 1n} {frame})
Vtrack_start1 track_source1 track_frames1 pwl(0 {vdd} 100n {vdd} 101n 0)
Rtrack1 track_source1 track_pad1 50
Vtrack2 track_frames2 0 pulse(0 {vdd} {first} 1n 1n {3 * period - 1n} {frame})
Vtrack_start2 track_source2 track_frames2 pwl(0 {vdd} 100n {vdd} 101n 0)
Rtrack2 track_source2 track_pad2 50
Vtrack3 track_frames3 0 pulse(0 {vdd} {first} 1n 1n {4 * period - 1n} {frame})
Vtrack_start3 track_source3 track_frames3 pwl(0 {vdd} 100n {vdd} 101n 0)
Rtrack3 track_source3 track_pad3 50
Xbuf_track0 track0 track_pad0 vddd 0 sg13g2_buf_1
Xbuf_track1 track1 track_pad0 vddd 0 sg13g2_buf_1
Xbuf_track2 track2 track_pad1 vddd 0 sg13g2_buf_1
Xbuf_track3 track3 track_pad0 vddd 0 sg13g2_buf_1
Xbuf_track4 track4 track_pad1 vddd 0 sg13g2_buf_1
Xbuf_track5 track5 track_pad1 vddd 0 sg13g2_buf_1
Xbuf_track6 track6 track_pad1 vddd 0 sg13g2_buf_1
Xbuf_track7 track7 track_pad2 vddd 0 sg13g2_buf_1
Xbuf_track8 track8 track_pad3 vddd 0 sg13g2_buf_1
Xbuf_track9 track9 track_pad3 vddd 0 sg13g2_buf_1
Xbuf_track10 track10 track_pad3 vddd 0 sg13g2_buf_1
Xbuf_track11 track11 track_pad0 vddd 0 sg13g2_buf_1
Xbuf_track12 track12 track_pad2 vddd 0 sg13g2_buf_1
Xbuf_track13 track13 track_pad2 vddd 0 sg13g2_buf_1
Xbuf_track14 track14 track_pad3 vddd 0 sg13g2_buf_1
Xbuf_track15 track15 track_pad2 vddd 0 sg13g2_buf_1

* share and eq
Vshare share_source 0 pulse(0 {vdd} {first + 4.5 * period} 1n 1n {1.5 * period - 1n} {frame})
Rshare share_source share_pad 50
Xbuf_share share share_pad vddd 0 sg13g2_buf_2
Veq eq_source 0 pulse({vdd} 0 {first + 4 * period} 1n 1n {3 * period - 1n} {frame})
Req eq_source eq_pad 50
Xbuf_eq eq eq_pad vddd 0 sg13g2_buf_1

* bottom plates at their reset levels, halves a at vref and the rest at vss
Rhigh vddd high 1k
Rlow low 0 1k
Xinv_bp7ap bp7ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp7ap bp7ap_in bp7ap vref 0 bp_driver units=64
Xinv_bp7bp bp7bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp7bp bp7bp_in bp7bp vref 0 bp_driver units=64
Xinv_bp6ap bp6ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp6ap bp6ap_in bp6ap vref 0 bp_driver units=32
Xinv_bp6bp bp6bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp6bp bp6bp_in bp6bp vref 0 bp_driver units=32
Xinv_bp5ap bp5ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp5ap bp5ap_in bp5ap vref 0 bp_driver units=16
Xinv_bp5bp bp5bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp5bp bp5bp_in bp5bp vref 0 bp_driver units=16
Xinv_bp4ap bp4ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp4ap bp4ap_in bp4ap vref 0 bp_driver units=8
Xinv_bp4bp bp4bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp4bp bp4bp_in bp4bp vref 0 bp_driver units=8
Xinv_bp3ap bp3ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp3ap bp3ap_in bp3ap vref 0 bp_driver units=4
Xinv_bp3bp bp3bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp3bp bp3bp_in bp3bp vref 0 bp_driver units=4
Xinv_bp2ap bp2ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp2ap bp2ap_in bp2ap vref 0 bp_driver units=2
Xinv_bp2bp bp2bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp2bp bp2bp_in bp2bp vref 0 bp_driver units=2
Xinv_bp1ap bp1ap_in high vddd 0 sg13g2_inv_1
Xdriver_bp1ap bp1ap_in bp1ap vref 0 bp_driver units=1
Xinv_bp1bp bp1bp_in low vddd 0 sg13g2_inv_1
Xdriver_bp1bp bp1bp_in bp1bp vref 0 bp_driver units=1
Xinv_bp0p bp0p_in low vddd 0 sg13g2_inv_1
Xdriver_bp0p bp0p_in bp0p vref 0 bp_driver units=1
Xinv_bp7an bp7an_in high vddd 0 sg13g2_inv_1
Xdriver_bp7an bp7an_in bp7an vref 0 bp_driver units=64
Xinv_bp7bn bp7bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp7bn bp7bn_in bp7bn vref 0 bp_driver units=64
Xinv_bp6an bp6an_in high vddd 0 sg13g2_inv_1
Xdriver_bp6an bp6an_in bp6an vref 0 bp_driver units=32
Xinv_bp6bn bp6bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp6bn bp6bn_in bp6bn vref 0 bp_driver units=32
Xinv_bp5an bp5an_in high vddd 0 sg13g2_inv_1
Xdriver_bp5an bp5an_in bp5an vref 0 bp_driver units=16
Xinv_bp5bn bp5bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp5bn bp5bn_in bp5bn vref 0 bp_driver units=16
Xinv_bp4an bp4an_in high vddd 0 sg13g2_inv_1
Xdriver_bp4an bp4an_in bp4an vref 0 bp_driver units=8
Xinv_bp4bn bp4bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp4bn bp4bn_in bp4bn vref 0 bp_driver units=8
Xinv_bp3an bp3an_in high vddd 0 sg13g2_inv_1
Xdriver_bp3an bp3an_in bp3an vref 0 bp_driver units=4
Xinv_bp3bn bp3bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp3bn bp3bn_in bp3bn vref 0 bp_driver units=4
Xinv_bp2an bp2an_in high vddd 0 sg13g2_inv_1
Xdriver_bp2an bp2an_in bp2an vref 0 bp_driver units=2
Xinv_bp2bn bp2bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp2bn bp2bn_in bp2bn vref 0 bp_driver units=2
Xinv_bp1an bp1an_in high vddd 0 sg13g2_inv_1
Xdriver_bp1an bp1an_in bp1an vref 0 bp_driver units=1
Xinv_bp1bn bp1bn_in low vddd 0 sg13g2_inv_1
Xdriver_bp1bn bp1bn_in bp1bn vref 0 bp_driver units=1
Xinv_bp0n bp0n_in low vddd 0 sg13g2_inv_1
Xdriver_bp0n bp0n_in bp0n vref 0 bp_driver units=1

* core
Xdut vinp vinn track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11
+ track12 track13 track14 track15 xp xn bp7ap bp7bp bp6ap bp6bp bp5ap bp5bp bp4ap bp4bp bp3ap bp3bp
+ bp2ap bp2bp bp1ap bp1bp bp0p bp7an bp7bn bp6an bp6bn bp5an bp5bn bp4an bp4bn bp3an bp3bn bp2an
+ bp2bn bp1an bp1bn bp0n share eq vcm vdda 0 cdac_core

* charge probes: 1 uA for 20 ns into each held top plate, and into sixteen units for reference
Iprobe_t0p 0 xdut.t0p pulse(0 1u {probe_start + 0 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t1p 0 xdut.t1p pulse(0 1u {probe_start + 1 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t2p 0 xdut.t2p pulse(0 1u {probe_start + 2 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t3p 0 xdut.t3p pulse(0 1u {probe_start + 3 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t4p 0 xdut.t4p pulse(0 1u {probe_start + 4 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t5p 0 xdut.t5p pulse(0 1u {probe_start + 5 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t6p 0 xdut.t6p pulse(0 1u {probe_start + 6 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t7p 0 xdut.t7p pulse(0 1u {probe_start + 7 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t8p 0 xdut.t8p pulse(0 1u {probe_start + 8 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t9p 0 xdut.t9p pulse(0 1u {probe_start + 9 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t10p 0 xdut.t10p pulse(0 1u {probe_start + 10 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t11p 0 xdut.t11p pulse(0 1u {probe_start + 11 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t12p 0 xdut.t12p pulse(0 1u {probe_start + 12 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t13p 0 xdut.t13p pulse(0 1u {probe_start + 13 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t14p 0 xdut.t14p pulse(0 1u {probe_start + 14 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t15p 0 xdut.t15p pulse(0 1u {probe_start + 15 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t0n 0 xdut.t0n pulse(0 1u {probe_start + 16 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t1n 0 xdut.t1n pulse(0 1u {probe_start + 17 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t2n 0 xdut.t2n pulse(0 1u {probe_start + 18 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t3n 0 xdut.t3n pulse(0 1u {probe_start + 19 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t4n 0 xdut.t4n pulse(0 1u {probe_start + 20 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t5n 0 xdut.t5n pulse(0 1u {probe_start + 21 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t6n 0 xdut.t6n pulse(0 1u {probe_start + 22 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t7n 0 xdut.t7n pulse(0 1u {probe_start + 23 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t8n 0 xdut.t8n pulse(0 1u {probe_start + 24 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t9n 0 xdut.t9n pulse(0 1u {probe_start + 25 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t10n 0 xdut.t10n pulse(0 1u {probe_start + 26 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t11n 0 xdut.t11n pulse(0 1u {probe_start + 27 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t12n 0 xdut.t12n pulse(0 1u {probe_start + 28 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t13n 0 xdut.t13n pulse(0 1u {probe_start + 29 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t14n 0 xdut.t14n pulse(0 1u {probe_start + 30 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_t15n 0 xdut.t15n pulse(0 1u {probe_start + 31 * probe_spacing} 0.1n 0.1n 19.8n 1)
Iprobe_reference 0 reference pulse(0 1u {probe_start + 32 * probe_spacing} 0.1n 0.1n 19.8n 1)
XCreference0 reference 0 cap_cmim w=3.6u l=3.6u
XCreference1 reference 0 cap_cmim w=3.6u l=3.6u
XCreference2 reference 0 cap_cmim w=3.6u l=3.6u
XCreference3 reference 0 cap_cmim w=3.6u l=3.6u
XCreference4 reference 0 cap_cmim w=3.6u l=3.6u
XCreference5 reference 0 cap_cmim w=3.6u l=3.6u
XCreference6 reference 0 cap_cmim w=3.6u l=3.6u
XCreference7 reference 0 cap_cmim w=3.6u l=3.6u
XCreference8 reference 0 cap_cmim w=3.6u l=3.6u
XCreference9 reference 0 cap_cmim w=3.6u l=3.6u
XCreference10 reference 0 cap_cmim w=3.6u l=3.6u
XCreference11 reference 0 cap_cmim w=3.6u l=3.6u
XCreference12 reference 0 cap_cmim w=3.6u l=3.6u
XCreference13 reference 0 cap_cmim w=3.6u l=3.6u
XCreference14 reference 0 cap_cmim w=3.6u l=3.6u
XCreference15 reference 0 cap_cmim w=3.6u l=3.6u

* KLU solves the core in about 40 % less CPU time than Sparse, with the same figures
.option klu
.tran 10n {first + 6 * frame}

.control
set num_threads=1

* Keep trtol at its analog default, because ngspice lowers it to 1 when
* XSPICE devices are present.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* probe the top plates, then run six frames
save v(xp) v(xn) v(diff) v(share) v(reference) v(xdut.t0p) v(xdut.t1p) v(xdut.t2p) v(xdut.t3p) v(xdut.t4p) v(xdut.t5p) v(xdut.t6p) v(xdut.t7p) v(xdut.t8p) v(xdut.t9p) v(xdut.t10p) v(xdut.t11p) v(xdut.t12p) v(xdut.t13p) v(xdut.t14p) v(xdut.t15p) v(xdut.t0n) v(xdut.t1n) v(xdut.t2n) v(xdut.t3n) v(xdut.t4n) v(xdut.t5n) v(xdut.t6n) v(xdut.t7n) v(xdut.t8n) v(xdut.t9n) v(xdut.t10n) v(xdut.t11n) v(xdut.t12n) v(xdut.t13n) v(xdut.t14n) v(xdut.t15n)
run
wrdata core_notch.txt v(xp) v(xn) v(diff) v(share) v(reference) v(xdut.t0p) v(xdut.t1p) v(xdut.t2p) v(xdut.t3p) v(xdut.t4p) v(xdut.t5p) v(xdut.t6p) v(xdut.t7p) v(xdut.t8p) v(xdut.t9p) v(xdut.t10p) v(xdut.t11p) v(xdut.t12p) v(xdut.t13p) v(xdut.t14p) v(xdut.t15p) v(xdut.t0n) v(xdut.t1n) v(xdut.t2n) v(xdut.t3n) v(xdut.t4n) v(xdut.t5n) v(xdut.t6n) v(xdut.t7n) v(xdut.t8n) v(xdut.t9n) v(xdut.t10n) v(xdut.t11n) v(xdut.t12n) v(xdut.t13n) v(xdut.t14n) v(xdut.t15n)
.endc
.end

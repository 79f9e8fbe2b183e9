* comparator decision time and energy
.include ../spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vd=0.35m

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

* input of 0.1 LSB through 1 kOhm
Vinp inp_source 0 {vcm+vd/2}
Vinn inn_source 0 {vcm-vd/2}
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* timing from buffers
Vtrack track_source 0 PWL(0 {vdd} 5n {vdd} 6n 0)
Vshare share_source 0 PWL(0 0 130n 0 131n {vdd})
Vclock clock_source 0 PWL(0 0 380n 0 381n {vdd} 505n {vdd} 506n 0)
Rtrack track_source track_in 50
Rshare share_source share_in 50
Rclock clock_source clock_in 50
Xtrack track track_in vddd 0 sg13g2_buf_1
Xtrackb trackb track vddd 0 sg13g2_inv_1
Xshare share share_in vddd 0 sg13g2_buf_1
Xclock cmp_clk clock_in vddd 0 sg13g2_buf_1

* bank samplers
XSPn inp track xp 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSPp inp trackb xp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSNn inn track xn 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSNp inn trackb xn vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* shared array as the comparator sees it after share, about 5.8 pF a side with
* the trim bank and input pair: 256 units of 20 fF, the gain-compensation
* capacitors (6 % of the units) and the routes of the 16 bank top plates
XCp xp 0 cap_cmim w=58.4u l=58.4u
XCn xn 0 cap_cmim w=58.4u l=58.4u
XCcompp xp 0 cap_cmim w=14.25u l=14.25u
XCcompn xn 0 cap_cmim w=14.25u l=14.25u
XWp xp 0 cparasitic c=192f
XWn xn 0 cparasitic c=192f

* trim off
Vtrim trim 0 0

XDUT xp xn cmp_clk share trim trim trim trim trim outp outn vdda vref 0 comparator

* next stage
Xloadp qp outp vddd 0 sg13g2_buf_1
Xloadn qn outn vddd 0 sg13g2_buf_1

* start the latch at the other decision
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(cmp_clk) v(outp) v(outn) v(vdda) i(vdda)
tran 1n 630n 0 5n
let supply = v(vdda)[0]
let half = supply / 2
set half = $&half

* decision time
meas tran decision_s trig v(cmp_clk) val=$half rise=1 targ v(outp) val=$half rise=1
let decision_ns = decision_s * 1e9
print decision_ns

* energy of one evaluation and reset
meas tran vdda_charge_c integ i(vdda) from=375n to=625n
let energy_fj = -vdda_charge_c * supply * 1e15
print energy_fj
.endc
.end

* comparator trim driver levels
.include ../spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t4=0 t3=0 t2=0 t1=0 t0=0

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

* input at vcm through 1 kOhm
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Rinp inp xp 1k
Rinn inn xn 1k

* shared array, about 5.8 pF a side with the trim bank (as in comparator_trim)
XCp xp 0 cap_cmim w=58.4u l=58.4u
XCn xn 0 cap_cmim w=58.4u l=58.4u
XCcompp xp 0 cap_cmim w=14.25u l=14.25u
XCcompn xn 0 cap_cmim w=14.25u l=14.25u
XWp xp 0 cparasitic c=192f
XWn xn 0 cparasitic c=192f

* two conversions of share from a buffer
Vshare share_source 0 PWL(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0 1100n 0 1101n {vdd} 1600n {vdd} 1601n 0)
Rshare share_source share_in 50
Xshare share share_in vddd 0 sg13g2_buf_1

* comparator held in reset
Vclock clock_source 0 0
Rclock clock_source clock_in 50
Xclock cmp_clk clock_in vddd 0 sg13g2_buf_1

* trim pins
Vtrim4 trim4 0 {vdd*t4}
Vtrim3 trim3 0 {vdd*t3}
Vtrim2 trim2 0 {vdd*t2}
Vtrim1 trim1 0 {vdd*t1}
Vtrim0 trim0 0 {vdd*t0}

XDUT xp xn cmp_clk share trim4 trim3 trim2 trim1 trim0 outp outn vdda vref 0 comparator

* next stage
Xloadp qp outp vddd 0 sg13g2_buf_1
Xloadn qn outn vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vref) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.bp0) v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bn0) v(xdut.bn1) v(xdut.bn2) v(xdut.bn3)
set above = -10
set below = 10

* both sides, every bit on and off
foreach code 0 15 16 21 31 10
  let pin4 = floor($code / 16)
  let pin3 = floor($code / 8) - 2 * floor($code / 16)
  let pin2 = floor($code / 4) - 2 * floor($code / 8)
  let pin1 = floor($code / 2) - 2 * floor($code / 4)
  let pin0 = $code - 2 * floor($code / 2)
  alterparam t4 = $&pin4
  alterparam t3 = $&pin3
  alterparam t2 = $&pin2
  alterparam t1 = $&pin1
  alterparam t0 = $&pin0
  reset
  tran 1n 2000n 0 5n

  * highest node over vref, lowest under vss
  foreach node sel0 sel1 sel2 sel3 bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3
    let high = vecmax(v(xdut.$node) - v(vref))
    let low = vecmin(v(xdut.$node))
    if high gt $above
      set above = $&high
    end
    if low lt $below
      set below = $&low
    end
  end
  destroy all
end

let trim_node_above_vref_mv = $above * 1e3
let trim_node_below_vss_mv = -$below * 1e3
print trim_node_above_vref_mv
print trim_node_below_vss_mv
.endc
.end

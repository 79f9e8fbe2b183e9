* StrongARM comparator with capacitive trim
.subckt comparator xp xn cmp_clk share trim4 trim3 trim2 trim1 trim0 outp outn vdda vref vss

* tail
XM0 tail cmp_clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ starves the pair into weak inversion, which shrinks the latch's share of offset

* input pair
XM1 dip xp tail vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 2.8 mV sigma offset
XM2 din xn tail vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches XM1

* cross-coupled latch
XM3 lp ln dip vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.7 mV sigma at the input
XM4 ln lp din vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XM3
XM5 lp ln vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 mV sigma at the input
XM6 ln lp vdda vdda sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XM5

* precharge
XM7 lp cmp_clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ resets lp within 2 ns
XM8 ln cmp_clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XM7
XM9 dip cmp_clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears dip, so no decision carries over
XM10 din cmp_clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XM9

* The inverters give lp and ln the same load whatever the latch holds. With the
* latch gates hung directly on lp and ln, the comparator leaned toward its last
* decision by a few mV.
XM11 setp lp vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ low threshold, trips after regeneration
XM12 setp lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ low threshold, trips after regeneration
XM13 setn ln vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XM11
XM14 setn ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XM12

* set-reset latch
XM15 outp setn hp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one buffer input
XM16 hp outn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one buffer input
XM17 outp setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one buffer input
XM18 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one buffer input
XM19 outn setp hn vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XM15
XM20 hn outp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XM16
XM21 outn setp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XM17
XM22 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XM18

* trim decode
XM23 trimn trim4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum
XM24 trimn trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM25 bitn0 trim0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum
XM26 bitn0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM27 bitn1 trim1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum
XM28 bitn1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM29 bitn2 trim2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum
XM30 bitn2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM31 bitn3 trim3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum
XM32 bitn3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum

* share gating
XM33 kickp share vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eight driver gates
XM34 kickp trim4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eight driver gates
XM35 kickp share kickps vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two in series
XM36 kickps trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two in series
XM37 kickn share vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eight driver gates
XM38 kickn trimn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eight driver gates
XM39 kickn share kickns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two in series
XM40 kickns trimn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two in series

* trim select levels on vref
* Each select node is driven to vref or vss, and the kick device sits next to the
* plate. With the kick device at vref, the node between the two PMOS of an
* unselected bit floated, and the rising kick lifted it 0.235 V above its n-well.
XM41 sel0 bitn0 vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit to vref well within the half cycle
XM42 sel0 bitn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM43 sel1 bitn1 vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2 units to vref well within the half cycle
XM44 sel1 bitn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM45 sel2 bitn2 vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 4 units to vref well within the half cycle
XM46 sel2 bitn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XM47 sel3 bitn3 vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 8 units to vref well within the half cycle
XM48 sel3 bitn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum

* trim drivers, xp side
XM49 bp0 kickp sel0 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit to vref well within the half cycle
XM50 bp0 kickp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM51 bp0 bitn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM52 bp1 kickp sel1 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2 units to vref well within the half cycle
XM53 bp1 kickp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM54 bp1 bitn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM55 bp2 kickp sel2 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 4 units to vref well within the half cycle
XM56 bp2 kickp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM57 bp2 bitn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM58 bp3 kickp sel3 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 8 units to vref well within the half cycle
XM59 bp3 kickp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss
XM60 bp3 bitn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the plate at vss

* trim drivers, xn side
XM61 bn0 kickn sel0 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as bp0
XM62 bn0 kickn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp0
XM63 bn0 bitn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp0
XM64 bn1 kickn sel1 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as bp1
XM65 bn1 kickn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp1
XM66 bn1 bitn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp1
XM67 bn2 kickn sel2 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as bp2
XM68 bn2 kickn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp2
XM69 bn2 bitn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp2
XM70 bn3 kickn sel3 vref sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as bp3
XM71 bn3 kickn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp3
XM72 bn3 bitn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as bp3

* trim capacitors, xp side
XCP0 xp bp0 cap_cmim w=2.36u l=2.36u $ 8.7 fF unit, 1.36 mV step and 20.4 mV range on the 5.8 pF of xp
XCP1 xp bp1 cap_cmim w=2.36u l=2.36u $ trim unit
XCP2 xp bp1 cap_cmim w=2.36u l=2.36u $ trim unit
XCP3 xp bp2 cap_cmim w=2.36u l=2.36u $ trim unit
XCP4 xp bp2 cap_cmim w=2.36u l=2.36u $ trim unit
XCP5 xp bp2 cap_cmim w=2.36u l=2.36u $ trim unit
XCP6 xp bp2 cap_cmim w=2.36u l=2.36u $ trim unit
XCP7 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP8 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP9 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP10 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP11 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP12 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP13 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit
XCP14 xp bp3 cap_cmim w=2.36u l=2.36u $ trim unit

* trim capacitors, xn side
XCN0 xn bn0 cap_cmim w=2.36u l=2.36u $ trim unit
XCN1 xn bn1 cap_cmim w=2.36u l=2.36u $ trim unit
XCN2 xn bn1 cap_cmim w=2.36u l=2.36u $ trim unit
XCN3 xn bn2 cap_cmim w=2.36u l=2.36u $ trim unit
XCN4 xn bn2 cap_cmim w=2.36u l=2.36u $ trim unit
XCN5 xn bn2 cap_cmim w=2.36u l=2.36u $ trim unit
XCN6 xn bn2 cap_cmim w=2.36u l=2.36u $ trim unit
XCN7 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN8 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN9 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN10 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN11 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN12 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN13 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit
XCN14 xn bn3 cap_cmim w=2.36u l=2.36u $ trim unit

* estimated wire loads
XW1 xp vss cparasitic c=5f
XW2 xn vss cparasitic c=5f
XW3 tail vss cparasitic c=1f
XW4 dip vss cparasitic c=1.5f
XW5 din vss cparasitic c=1.5f
XW6 lp vss cparasitic c=1.5f
XW7 ln vss cparasitic c=1.5f
XW8 setp vss cparasitic c=0.5f
XW9 setn vss cparasitic c=0.5f
XW10 outp vss cparasitic c=2f
XW11 outn vss cparasitic c=2f
XW12 kickp vss cparasitic c=2f
XW13 kickn vss cparasitic c=2f
XW14 bp0 vss cparasitic c=0.5f
XW15 bp1 vss cparasitic c=1f
XW16 bp2 vss cparasitic c=2f
XW17 bp3 vss cparasitic c=4f
XW18 bn0 vss cparasitic c=0.5f
XW19 bn1 vss cparasitic c=1f
XW20 bn2 vss cparasitic c=2f
XW21 bn3 vss cparasitic c=4f
XW22 sel0 vss cparasitic c=1f
XW23 sel1 vss cparasitic c=1f
XW24 sel2 vss cparasitic c=1f
XW25 sel3 vss cparasitic c=1f
.ends comparator

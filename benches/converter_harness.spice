* converter testbench harness

* The converter decks start from every node at 0 V (.tran ... uic), with the
* supplies and pins on from time zero and reset held low until 400 ns. Before
* the sequencer's first edge every bank, xp and xn hang on off switches, and
* ngspice reached that operating point only through its transient fallback,
* which failed outright at fast_hot with mismatch. The trim and pedestal decks
* of the model and agreement benches drive this harness from sources that start
* with every bank tracking and eq closed, and keep their operating point.

* Give every node 1 TOhm to ground. Without it a 4-tap conversion deck on the
* first drawn core stopped at 11.4 us with a timestep too small. On the redrawn
* core the same deck at typical ran to the end with the same codes, and the
* other corners were not tried without it, so it stays. Through it a top
* plate held at 1.05 V loses 1.05 pA, which moves a 336 fF bank by 9 uV over
* the longest hold before share (2.9 us) and xp - xn by under 0.003 LSB.
.option rshunt=1e12

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 50
Vcm_source vcm_source 0 {vcm}
Rcm vcm_source vcm 1k

* clock through 50 Ohm into a pad buffer
Vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
Rclk clk_source clk_pad 50
Xpad_clk clk clk_pad vddd 0 sg13g2_buf_2

* reset, enable and mode pins
Vrst rst_source 0 pwl(0 0 400n 0 401n {vdd})
Xpad_rst rst_n rst_source vddd 0 sg13g2_buf_1
Ven en 0 {vdd}
Vmode1 mode1 0 {vdd * floor(mode / 2)}
Vmode0 mode0 0 {vdd * (mode - 2 * floor(mode / 2))}

* trim pins, code 0 unless the bench sets trim_code
.param trim_code = 0
Vtrim4 trim4_source 0 {vdd * floor(trim_code / 16)}
Vtrim3 trim3_source 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2 trim2_source 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1 trim1_source 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0_source 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* input through 1 kOhm per side
Rinp sp vinp 1k
Rinn sn vinn 1k

* sequencer and converter
Xsequencer clk rst_n en mode1 mode0 cmp
+ track15 track14 track13 track12 track11 track10 track9 track8 track7 track6 track5 track4 track3 track2 track1 track0 share eq cmp_clk
+ dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3 dac_pa2 dac_pa1 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_nb7 dac_nb6 dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_p0 dac_n0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vddd 0 sar_sequencer_cosim
Xadc vinp vinn track15 track14 track13 track12 track11 track10 track9 track8 track7 track6 track5 track4 track3 track2 track1 track0 share eq cmp_clk
+ dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3 dac_pa2 dac_pa1 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_nb7 dac_nb6 dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_p0 dac_n0
+ trim4 trim3 trim2 trim1 trim0 cmp vdda vddd vref vcm 0 sar_adc

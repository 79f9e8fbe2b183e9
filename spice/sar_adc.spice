* limpid-sar analog top level
.subckt sar_adc vinp vinn track15 track14 track13 track12 track11 track10 track9 track8 track7 track6 track5 track4 track3 track2 track1 track0 share eq cmp_clk
+ dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3 dac_pa2 dac_pa1 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_nb7 dac_nb6 dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_p0 dac_n0
+ trim4 trim3 trim2 trim1 trim0 cmp vdda vddd vref vcm vss

* sampler controls
Xbuf_track0 track0_b track0 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track1 track1_b track1 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track2 track2_b track2 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track3 track3_b track3 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track4 track4_b track4 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track5 track5_b track5 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track6 track6_b track6 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track7 track7_b track7 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track8 track8_b track8 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track9 track9_b track9 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track10 track10_b track10 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track11 track11_b track11 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track12 track12_b track12 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track13 track13_b track13 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track14 track14_b track14 vddd vss sg13g2_buf_1 $ one sampler driver input
Xbuf_track15 track15_b track15 vddd vss sg13g2_buf_1 $ one sampler driver input

* core: bank samplers and array with share and eq switches
Xbuf_share share_b share vddd vss sg13g2_buf_2 $ share drivers, trim gating and 20 fF of route
Xbuf_eq eq_b eq vddd vss sg13g2_buf_1 $ one driver input
Xcore vinp vinn track0_b track1_b track2_b track3_b track4_b track5_b track6_b
+ track7_b track8_b track9_b track10_b track11_b track12_b track13_b track14_b track15_b
+ xp xn bp7ap bp7bp bp6ap bp6bp bp5ap bp5bp bp4ap bp4bp bp3ap bp3bp bp2ap bp2bp bp1ap bp1bp bp0p
+ bp7an bp7bn bp6an bp6bn bp5an bp5bn bp4an bp4bn bp3an bp3bn bp2an bp2bn bp1an bp1bn bp0n
+ share_b eq_b vcm vdda vss cdac_core

* common-mode decoupling
XCvcm vcm vss cap_cmim w=25u l=25u $ 940 fF holds vcm while 34 clamps return their charge

* bottom-plate drivers
Xinv_dac_pa7 dac_pa7_b dac_pa7 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp7ap dac_pa7_b bp7ap vref vss bp_driver units=64 $ 64 units on the net
Xinv_dac_pb7 dac_pb7_b dac_pb7 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp7bp dac_pb7_b bp7bp vref vss bp_driver units=64 $ 64 units on the net
Xinv_dac_pa6 dac_pa6_b dac_pa6 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp6ap dac_pa6_b bp6ap vref vss bp_driver units=32 $ 32 units on the net
Xinv_dac_pb6 dac_pb6_b dac_pb6 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp6bp dac_pb6_b bp6bp vref vss bp_driver units=32 $ 32 units on the net
Xinv_dac_pa5 dac_pa5_b dac_pa5 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp5ap dac_pa5_b bp5ap vref vss bp_driver units=16 $ 16 units on the net
Xinv_dac_pb5 dac_pb5_b dac_pb5 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp5bp dac_pb5_b bp5bp vref vss bp_driver units=16 $ 16 units on the net
Xinv_dac_pa4 dac_pa4_b dac_pa4 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp4ap dac_pa4_b bp4ap vref vss bp_driver units=8 $ 8 units on the net
Xinv_dac_pb4 dac_pb4_b dac_pb4 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp4bp dac_pb4_b bp4bp vref vss bp_driver units=8 $ 8 units on the net
Xinv_dac_pa3 dac_pa3_b dac_pa3 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp3ap dac_pa3_b bp3ap vref vss bp_driver units=4 $ 4 units on the net
Xinv_dac_pb3 dac_pb3_b dac_pb3 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp3bp dac_pb3_b bp3bp vref vss bp_driver units=4 $ 4 units on the net
Xinv_dac_pa2 dac_pa2_b dac_pa2 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp2ap dac_pa2_b bp2ap vref vss bp_driver units=2 $ 2 units on the net
Xinv_dac_pb2 dac_pb2_b dac_pb2 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp2bp dac_pb2_b bp2bp vref vss bp_driver units=2 $ 2 units on the net
Xinv_dac_pa1 dac_pa1_b dac_pa1 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp1ap dac_pa1_b bp1ap vref vss bp_driver units=1 $ 1 unit on the net
Xinv_dac_pb1 dac_pb1_b dac_pb1 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp1bp dac_pb1_b bp1bp vref vss bp_driver units=1 $ 1 unit on the net
Xinv_dac_p0 dac_p0_b dac_p0 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp0p dac_p0_b bp0p vref vss bp_driver units=1 $ 1 unit on the net
Xinv_dac_na7 dac_na7_b dac_na7 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp7an dac_na7_b bp7an vref vss bp_driver units=64 $ 64 units on the net
Xinv_dac_nb7 dac_nb7_b dac_nb7 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp7bn dac_nb7_b bp7bn vref vss bp_driver units=64 $ 64 units on the net
Xinv_dac_na6 dac_na6_b dac_na6 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp6an dac_na6_b bp6an vref vss bp_driver units=32 $ 32 units on the net
Xinv_dac_nb6 dac_nb6_b dac_nb6 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp6bn dac_nb6_b bp6bn vref vss bp_driver units=32 $ 32 units on the net
Xinv_dac_na5 dac_na5_b dac_na5 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp5an dac_na5_b bp5an vref vss bp_driver units=16 $ 16 units on the net
Xinv_dac_nb5 dac_nb5_b dac_nb5 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp5bn dac_nb5_b bp5bn vref vss bp_driver units=16 $ 16 units on the net
Xinv_dac_na4 dac_na4_b dac_na4 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp4an dac_na4_b bp4an vref vss bp_driver units=8 $ 8 units on the net
Xinv_dac_nb4 dac_nb4_b dac_nb4 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp4bn dac_nb4_b bp4bn vref vss bp_driver units=8 $ 8 units on the net
Xinv_dac_na3 dac_na3_b dac_na3 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp3an dac_na3_b bp3an vref vss bp_driver units=4 $ 4 units on the net
Xinv_dac_nb3 dac_nb3_b dac_nb3 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp3bn dac_nb3_b bp3bn vref vss bp_driver units=4 $ 4 units on the net
Xinv_dac_na2 dac_na2_b dac_na2 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp2an dac_na2_b bp2an vref vss bp_driver units=2 $ 2 units on the net
Xinv_dac_nb2 dac_nb2_b dac_nb2 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp2bn dac_nb2_b bp2bn vref vss bp_driver units=2 $ 2 units on the net
Xinv_dac_na1 dac_na1_b dac_na1 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp1an dac_na1_b bp1an vref vss bp_driver units=1 $ 1 unit on the net
Xinv_dac_nb1 dac_nb1_b dac_nb1 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp1bn dac_nb1_b bp1bn vref vss bp_driver units=1 $ 1 unit on the net
Xinv_dac_n0 dac_n0_b dac_n0 vddd vss sg13g2_inv_1 $ one driver input
Xdriver_bp0n dac_n0_b bp0n vref vss bp_driver units=1 $ 1 unit on the net

* comparator
Xbuf_cmp_clk cmp_clk_b cmp_clk vddd vss sg13g2_buf_2 $ sharp clock edge into the latch
Xcomparator xp xn cmp_clk_b share_b trim4 trim3 trim2 trim1 trim0 outp outn vdda vref vss comparator
Xbuf_cmp cmp outp vddd vss sg13g2_buf_1 $ returns the decision to the sequencer
Xbuf_cmp_dummy cmp_dummy outn vddd vss sg13g2_buf_1 $ equal load on outn

* estimated wire loads
Xwire_track0 track0_b vss cparasitic c=5f $ sampler input route
Xwire_track1 track1_b vss cparasitic c=5f $ sampler input route
Xwire_track2 track2_b vss cparasitic c=5f $ sampler input route
Xwire_track3 track3_b vss cparasitic c=5f $ sampler input route
Xwire_track4 track4_b vss cparasitic c=5f $ sampler input route
Xwire_track5 track5_b vss cparasitic c=5f $ sampler input route
Xwire_track6 track6_b vss cparasitic c=5f $ sampler input route
Xwire_track7 track7_b vss cparasitic c=5f $ sampler input route
Xwire_track8 track8_b vss cparasitic c=5f $ sampler input route
Xwire_track9 track9_b vss cparasitic c=5f $ sampler input route
Xwire_track10 track10_b vss cparasitic c=5f $ sampler input route
Xwire_track11 track11_b vss cparasitic c=5f $ sampler input route
Xwire_track12 track12_b vss cparasitic c=5f $ sampler input route
Xwire_track13 track13_b vss cparasitic c=5f $ sampler input route
Xwire_track14 track14_b vss cparasitic c=5f $ sampler input route
Xwire_track15 track15_b vss cparasitic c=5f $ sampler input route
Xwire_share share_b vss cparasitic c=20f $ route along the array
Xwire_eq eq_b vss cparasitic c=5f $ short route
Xwire_cmp_clk cmp_clk_b vss cparasitic c=5f $ short route
Xwire_cmp cmp vss cparasitic c=5f $ route to the sequencer
Xwire_vref vref vss cparasitic c=100f $ reference route along the 30 drivers
.ends sar_adc

* Bank sampler with transmission-gate T-switches
.subckt bank_sampler vinp vinn tkp tkn track vdda vss vcm

* gate drivers
XMdrive_n track_n track vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ closes the bank, not timed
XMdrive_p track_n track vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ inner PMOS off in 0.2 ns
XMbuffer_n track_p track_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ inner NMOS off in 0.2 ns, sets the sampling instant
XMbuffer_p track_p track_n vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ closes the bank, not timed

* outer gate delay
* The outer gates open about 2 ns after the inner ones. While the inner gate
* opens, its far side is still held by the input, so less of its channel
* charge reaches the bank, and the outer gates' charge returns to the input
* only after every bank of the edge has opened.
XRdelay_n track_p outer_p vss rhigh w=0.5u l=7u $ 20 kOhm into 100 fF of outer NMOS gates
XRdelay_p track_n outer_n vss rhigh w=0.5u l=7u $ 20 kOhm into 110 fF of outer PMOS gates

* p side
* The outer gate leaks only into the middle node, which the clamp holds at vcm
* while the bank holds, so it is sized for on-resistance alone. The inner gate
* is the only one on the held node. Its channel leaks most at ff, 85 C and
* 1.08 V, where a level near a rail sits 0.09 V from the off gate, and overlap
* tunnelling (5 pA a um NMOS, 10 pA a um PMOS at 1.1 V) adds at fast_hot, so
* each inner device takes the least width that keeps the sampler within
* 10 kOhm at slow_cold. A longer inner PMOS injects enough more charge to move
* the pedestal at typical past its row.
XMouter_n_p mid_p outer_p vinp vss sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u $ 1.5 kOhm of the 10 kOhm at slow_cold
XMouter_p_p mid_p outer_n vinp vdda sg13_lv_pmos w=20u l=0.2u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ 1.5 kOhm of the 10 kOhm at slow_cold
XMinner_n_p tkp track_p mid_p vss sg13_lv_nmos w=1.5u l=0.3u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 9.3 kOhm in all at slow_cold, 390 pA a um at ff, 85 C, 1.08 V
XMinner_p_p tkp track_n mid_p vdda sg13_lv_pmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 11 pA a um at fast_hot, 64 pA a um at ff, 85 C, 1.08 V
XMclamp_p mid_p track_p vcm vdda sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ on only after the inner NMOS is off

* n side
XMouter_n_n mid_n outer_p vinn vss sg13_lv_nmos w=12u l=0.3u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u $ 1.5 kOhm of the 10 kOhm at slow_cold
XMouter_p_n mid_n outer_n vinn vdda sg13_lv_pmos w=20u l=0.2u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ 1.5 kOhm of the 10 kOhm at slow_cold
XMinner_n_n tkn track_p mid_n vss sg13_lv_nmos w=1.5u l=0.3u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 9.3 kOhm in all at slow_cold, 390 pA a um at ff, 85 C, 1.08 V
XMinner_p_n tkn track_n mid_n vdda sg13_lv_pmos w=4u l=0.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 11 pA a um at fast_hot, 64 pA a um at ff, 85 C, 1.08 V
XMclamp_n mid_n track_p vcm vdda sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ on only after the inner NMOS is off

.ends bank_sampler

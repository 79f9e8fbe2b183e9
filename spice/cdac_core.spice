* CDAC core
.include bank_sampler.spice
.include cdac_array.spice
.subckt cdac_core vinp vinn track0 track1 track2 track3 track4 track5 track6 track7 track8 track9
+ track10 track11 track12 track13 track14 track15 xp xn bp7ap bp7bp bp6ap bp6bp bp5ap bp5bp bp4ap
+ bp4bp bp3ap bp3bp bp2ap bp2bp bp1ap bp1bp bp0p bp7an bp7bn bp6an bp6bn bp5an bp5bn bp4an bp4bn
+ bp3an bp3bn bp2an bp2bn bp1an bp1bn bp0n share eq vcm vdda vss

* bank samplers
Xsampler0 vinp vinn t0p t0n track0 vdda vss vcm bank_sampler
Xsampler1 vinp vinn t1p t1n track1 vdda vss vcm bank_sampler
Xsampler2 vinp vinn t2p t2n track2 vdda vss vcm bank_sampler
Xsampler3 vinp vinn t3p t3n track3 vdda vss vcm bank_sampler
Xsampler4 vinp vinn t4p t4n track4 vdda vss vcm bank_sampler
Xsampler5 vinp vinn t5p t5n track5 vdda vss vcm bank_sampler
Xsampler6 vinp vinn t6p t6n track6 vdda vss vcm bank_sampler
Xsampler7 vinp vinn t7p t7n track7 vdda vss vcm bank_sampler
Xsampler8 vinp vinn t8p t8n track8 vdda vss vcm bank_sampler
Xsampler9 vinp vinn t9p t9n track9 vdda vss vcm bank_sampler
Xsampler10 vinp vinn t10p t10n track10 vdda vss vcm bank_sampler
Xsampler11 vinp vinn t11p t11n track11 vdda vss vcm bank_sampler
Xsampler12 vinp vinn t12p t12n track12 vdda vss vcm bank_sampler
Xsampler13 vinp vinn t13p t13n track13 vdda vss vcm bank_sampler
Xsampler14 vinp vinn t14p t14n track14 vdda vss vcm bank_sampler
Xsampler15 vinp vinn t15p t15n track15 vdda vss vcm bank_sampler

* array with share and eq switches
Xarray t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t15p t0n t1n t2n t3n t4n t5n
+ t6n t7n t8n t9n t10n t11n t12n t13n t14n t15n xp xn bp7ap bp7bp bp6ap bp6bp bp5ap bp5bp bp4ap
+ bp4bp bp3ap bp3bp bp2ap bp2bp bp1ap bp1bp bp0p bp7an bp7bn bp6an bp6bn bp5an bp5bn bp4an bp4bn
+ bp3an bp3bn bp2an bp2bn bp1an bp1bn bp0n share eq vcm vdda vss cdac_array
.ends cdac_core

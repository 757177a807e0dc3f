* write_driver: bit-line pair driver for one column
.subckt write_driver d wen bl blb vdd vss

* data inversion
xpi db d vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xni db d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bl = nand(wen, db)
* 0.3u stacks pull a 16-word bit line below 10% in about 0.6 ns at sf_cold, far inside the
* write window, and keep the gate load on the wen and data buffers small.
xnb1 bl wen nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb2 nb db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* restores the line to vdd after a zero was written
xpb1 bl wen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb2 bl db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* blb = nand(wen, d)
xnc1 blb wen nc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnc2 nc d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpc1 blb wen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpc2 blb d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends write_driver

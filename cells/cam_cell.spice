* cam_cell: NOR CAM bit, 6T latch with a 4T compare stack
.subckt cam_cell bl blb wl lsl lslb ml vdd vss

* latch
* long narrow pull-ups lose to a write at sf_cold and leak less than at minimum length
xpu0 d db vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpu1 db d vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-downs wider than the access devices, so an open word line on high bit lines flips nothing
xpd0 d db vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpd1 db d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* access
* twice the pull-up width, enough to write through the driver's series pull-down at sf_cold
xpg0 bl wl d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpg1 blb wl db vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* compare
* data gate on the match line, so a matching stack only reaches a node that precharged with ml
* 0.3u stacks take the drawn segment's match line (12 fF of wiring) to the trip point less 100 mV
* 6.8 ns after the edge at ss_cold; 0.2u gave 7.0 ns
xcd0 ml db cm0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xck0 cm0 lsl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcd1 ml d cm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xck1 cm1 lslb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends cam_cell

* mlsa: enable-gated match-line precharge and sense amplifier
.subckt mlsa ml pre en out vdd vss

* enable inversion
* small, it only drives the ml clamp and one gate of the output stage
xpe enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xne enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* precharge gate, low while pre and en are both high
* small, its one load is the precharge pmos
xpg1 pcb pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpg2 pcb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xng1 pcb pre ng vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xng2 ng en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* match line
* 0.2u length cuts sleep leakage, and ml still reaches 95% of vdd 0.7 ns after a late pre at ss_cold
xpc ml pcb vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* clamp for disabled and sleeping words, it has the whole high half to clear ml
xnd ml enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* long keeper, at mid-rail about a quarter of one miss stack at tt and two fifths at sf_cold
xkeep ml mlb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense inverter
* wide pmos lifts the trip point toward vdd less the pmos threshold, so out turns while ml is still well up
* 1.52u still drives the drawn mlb (5 fF of wiring) and takes gate charge off ml; at 1u the output fell
* only with ml near 160 mV
xps mlb ml vdd vdd sg13_lv_pmos w=1.52u l=0.13u ng=1 ad=0.517p as=0.517p pd=3.72u ps=3.72u
xns mlb ml vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense output, sensed = nor(mlb, pre, enb)
* enb in the pull-up keeps a disabled word quiet and stacks two off pmos in sleep
* narrow pull-up: sensed of a miss turns over before it has fully risen
xpo1 o1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpo2 o2 pre o1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpo3 sensed mlb o2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* en only falls in the high half, when pre has already pulled sensed low
xno1 sensed enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* long pull-down from pre keeps sensed valid a little longer after the capturing edge (hold)
xno2 sensed pre vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* miss path, 0.6u is a lighter load on mlb and sensed and still stops a miss's rise of sensed
xno3 sensed mlb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output buffer
* The route to the controller's register is about 21 fF for segment one, too much for the NOR's
* three stacked 0.3u pmos (a hit settled 4.5 ns after the falling edge at ss_cold). The first
* inverter trips high, so the short rise of sensed on a miss of more than one bit mostly stops there.
xbp sensedb sensed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Two short nmos in series pull down as hard as one 0.15/0.4u with sensed high and trip higher. In
* sleep they leak 0.16 nA at ff_hot, where the long one leaked 4.8 nA (a long nmos leaks more here).
xbn sensedb sensed bn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbs bn sensed vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* the pull-up is off in sleep, so it is drawn at l=0.2u
xop out sensedb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xon out sensedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends mlsa

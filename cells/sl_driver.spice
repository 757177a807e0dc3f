* sl_driver: low-swing global search-line driver
.subckt sl_driver in en gsl gslb vdd vddl vss

* Sizes are near minimum because the line budgets leave more than 1.4 ns of slack at ss_cold, and
* sleep leakage at ff_hot is the tighter limit. Every pmos is drawn at l=0.25u, which leaks about
* a sixth of a minimum-length device at ff_hot. The nmos stay at l=0.13u because in this kit a
* longer nmos leaks more, not less.

* key inversion
* 0.3u gates keep the load on the register buffer small
xpi inb in vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xni inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* gsl gate drive, na = nand(in, en)
* en sits at the output end of the stack. With en at the ground end, en falling pulled the inner
* node below ground, and the stack drew up to 16 nA for more than 20 ns after sleep entry.
xpa1 na in vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpa2 na en vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xna1 na en sa vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xna2 sa in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* pa swings the full vdd, its load is one 0.5u gate
xpua pa na vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnua pa na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* gslb gate drive, nb = nand(inb, en)
xpb1 nb inb vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpb2 nb en vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb1 nb en sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb2 sb inb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpub pb nb vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnub pb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* line stages
* The nmos pull-up follows its gate, so the line stops near vdd less a threshold at cold corners
* (about 0.49 V at ss_cold with vdd 50 mV low). At 0.5u it passes 0.35 V about 1.3 ns after the
* clock edge in that case. Both pull-ups leak from vddl in sleep, about 0.6 nA each at ff_hot.
xmua vddl pa gsl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.3u takes the line below 10% of vddl within 1 ns of the clock edge and holds it against kickback
xmda gsl na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmub vddl pb gslb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdb gslb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* global line wire estimate, 100 um at 0.2 fF/um, removed once drawn
cwa gsl vss 20f
cwb gslb vss 20f
.ends sl_driver

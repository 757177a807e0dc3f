cam16x15 rate_flops: the power bench with 100 kit flip-flops on the macro rail, for the simulation rate

.param tclk=10n

* supplies
vvdd vdd_src 0 {vdd}
vvddl vddl_src 0 {vddl}

.include $ROOT/cells/cam_array.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/tests/cases/power.stim.sp
.include $ROOT/tests/cases/power.ic.sp

* 100 kit flip-flops in a ring, clocked with the array, about the count of a synthesised controller
xflop0 ring0 ringb0 clk ringn99 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop1 ring1 ringb1 clk ring0 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop2 ring2 ringb2 clk ring1 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop3 ring3 ringb3 clk ring2 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop4 ring4 ringb4 clk ring3 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop5 ring5 ringb5 clk ring4 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop6 ring6 ringb6 clk ring5 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop7 ring7 ringb7 clk ring6 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop8 ring8 ringb8 clk ring7 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop9 ring9 ringb9 clk ring8 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop10 ring10 ringb10 clk ring9 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop11 ring11 ringb11 clk ring10 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop12 ring12 ringb12 clk ring11 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop13 ring13 ringb13 clk ring12 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop14 ring14 ringb14 clk ring13 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop15 ring15 ringb15 clk ring14 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop16 ring16 ringb16 clk ring15 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop17 ring17 ringb17 clk ring16 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop18 ring18 ringb18 clk ring17 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop19 ring19 ringb19 clk ring18 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop20 ring20 ringb20 clk ring19 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop21 ring21 ringb21 clk ring20 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop22 ring22 ringb22 clk ring21 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop23 ring23 ringb23 clk ring22 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop24 ring24 ringb24 clk ring23 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop25 ring25 ringb25 clk ring24 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop26 ring26 ringb26 clk ring25 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop27 ring27 ringb27 clk ring26 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop28 ring28 ringb28 clk ring27 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop29 ring29 ringb29 clk ring28 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop30 ring30 ringb30 clk ring29 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop31 ring31 ringb31 clk ring30 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop32 ring32 ringb32 clk ring31 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop33 ring33 ringb33 clk ring32 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop34 ring34 ringb34 clk ring33 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop35 ring35 ringb35 clk ring34 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop36 ring36 ringb36 clk ring35 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop37 ring37 ringb37 clk ring36 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop38 ring38 ringb38 clk ring37 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop39 ring39 ringb39 clk ring38 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop40 ring40 ringb40 clk ring39 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop41 ring41 ringb41 clk ring40 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop42 ring42 ringb42 clk ring41 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop43 ring43 ringb43 clk ring42 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop44 ring44 ringb44 clk ring43 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop45 ring45 ringb45 clk ring44 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop46 ring46 ringb46 clk ring45 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop47 ring47 ringb47 clk ring46 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop48 ring48 ringb48 clk ring47 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop49 ring49 ringb49 clk ring48 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop50 ring50 ringb50 clk ring49 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop51 ring51 ringb51 clk ring50 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop52 ring52 ringb52 clk ring51 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop53 ring53 ringb53 clk ring52 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop54 ring54 ringb54 clk ring53 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop55 ring55 ringb55 clk ring54 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop56 ring56 ringb56 clk ring55 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop57 ring57 ringb57 clk ring56 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop58 ring58 ringb58 clk ring57 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop59 ring59 ringb59 clk ring58 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop60 ring60 ringb60 clk ring59 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop61 ring61 ringb61 clk ring60 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop62 ring62 ringb62 clk ring61 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop63 ring63 ringb63 clk ring62 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop64 ring64 ringb64 clk ring63 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop65 ring65 ringb65 clk ring64 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop66 ring66 ringb66 clk ring65 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop67 ring67 ringb67 clk ring66 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop68 ring68 ringb68 clk ring67 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop69 ring69 ringb69 clk ring68 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop70 ring70 ringb70 clk ring69 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop71 ring71 ringb71 clk ring70 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop72 ring72 ringb72 clk ring71 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop73 ring73 ringb73 clk ring72 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop74 ring74 ringb74 clk ring73 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop75 ring75 ringb75 clk ring74 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop76 ring76 ringb76 clk ring75 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop77 ring77 ringb77 clk ring76 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop78 ring78 ringb78 clk ring77 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop79 ring79 ringb79 clk ring78 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop80 ring80 ringb80 clk ring79 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop81 ring81 ringb81 clk ring80 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop82 ring82 ringb82 clk ring81 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop83 ring83 ringb83 clk ring82 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop84 ring84 ringb84 clk ring83 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop85 ring85 ringb85 clk ring84 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop86 ring86 ringb86 clk ring85 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop87 ring87 ringb87 clk ring86 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop88 ring88 ringb88 clk ring87 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop89 ring89 ringb89 clk ring88 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop90 ring90 ringb90 clk ring89 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop91 ring91 ringb91 clk ring90 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop92 ring92 ringb92 clk ring91 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop93 ring93 ringb93 clk ring92 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop94 ring94 ringb94 clk ring93 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop95 ring95 ringb95 clk ring94 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop96 ring96 ringb96 clk ring95 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop97 ring97 ringb97 clk ring96 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop98 ring98 ringb98 clk ring97 u_rst_n vdd 0 sg13g2_dfrbp_1
xflop99 ring99 ringb99 clk ring98 u_rst_n vdd 0 sg13g2_dfrbp_1
xflopn ringn99 ring99 vdd 0 sg13g2_inv_1
.save v(clk) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl)
.tran 0.5n {tstop}

.control
run
let i_vdd = -i(vvdd)
let i_vddl = -i(vvddl)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vdd_src) v(vddl_src) i_vdd i_vddl
.endc
.end

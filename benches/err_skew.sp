nowmask ERR capture bench with a skewed controller flop
* The store alone, clocked through the port's clock buffer, with SO from the bench in a three-cycle
* pattern: a late discharge after an M_N decision (ERR expected), a read that decides M_D (the squashed
* read, no ERR), and a 1-read (no ERR). Seven kit flops sample ERR at the falling edge of CLK, each with
* its clock skewed by -0.3 to +0.3 ns.
.param per=4n t0=1n late=0.3n

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {t0} 20p 20p {per/2-20p} {per})
Xbclk clk clk_src vdd 0 sg13g2_buf_4
Xclk clk clk_buf clkb_buf vdd 0 clkbuf

* SO FROM THE SENSE SIDE
Vso so_src 0 PULSE(0 {vdd} {t0+per/2+late} 50p 50p {1.5*per-late-0.2n} {3*per})
Xbso so so_src vdd 0 sg13g2_buf_1

* STORE UNDER TEST
Xstore clk_buf clkb_buf so pcb hold dout err vdd 0 store
Xpch vdd pcb vdd vdd sg13_lv_pmos w=3u l=0.13u
Xhold 0 hold 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xldout dout_load dout vdd 0 sg13g2_inv_1

* CONTROLLER FLOPS
Vfclk0 fclk_src0 0 PULSE({vdd} 0 {t0+-0.3n} 20p 20p {per/2-20p} {per})
Xbf0 fclk0 fclk_src0 vdd 0 sg13g2_buf_1
Xflop0 q0 qn0 fclk0 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk1 fclk_src1 0 PULSE({vdd} 0 {t0+-0.2n} 20p 20p {per/2-20p} {per})
Xbf1 fclk1 fclk_src1 vdd 0 sg13g2_buf_1
Xflop1 q1 qn1 fclk1 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk2 fclk_src2 0 PULSE({vdd} 0 {t0+-0.1n} 20p 20p {per/2-20p} {per})
Xbf2 fclk2 fclk_src2 vdd 0 sg13g2_buf_1
Xflop2 q2 qn2 fclk2 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk3 fclk_src3 0 PULSE({vdd} 0 {t0+0.0n} 20p 20p {per/2-20p} {per})
Xbf3 fclk3 fclk_src3 vdd 0 sg13g2_buf_1
Xflop3 q3 qn3 fclk3 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk4 fclk_src4 0 PULSE({vdd} 0 {t0+0.1n} 20p 20p {per/2-20p} {per})
Xbf4 fclk4 fclk_src4 vdd 0 sg13g2_buf_1
Xflop4 q4 qn4 fclk4 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk5 fclk_src5 0 PULSE({vdd} 0 {t0+0.2n} 20p 20p {per/2-20p} {per})
Xbf5 fclk5 fclk_src5 vdd 0 sg13g2_buf_1
Xflop5 q5 qn5 fclk5 err vdd vdd 0 sg13g2_dfrbp_1
Vfclk6 fclk_src6 0 PULSE({vdd} 0 {t0+0.3n} 20p 20p {per/2-20p} {per})
Xbf6 fclk6 fclk_src6 vdd 0 sg13g2_buf_1
Xflop6 q6 qn6 fclk6 err vdd vdd 0 sg13g2_dfrbp_1

.tran 10p {t0+15*per} 0 100p
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(vdd)
run
rusage all
let half = v(vdd)[0]/2
let per = 4e-9
let t0 = 1e-9
meas tran q0_r3 find v(q0) at=22.2000n
meas tran q0_r4 find v(q0) at=26.2000n
meas tran q0_r5 find v(q0) at=30.2000n
meas tran q0_r6 find v(q0) at=34.2000n
meas tran q0_r7 find v(q0) at=38.2000n
meas tran q0_r8 find v(q0) at=42.2000n
meas tran q0_r9 find v(q0) at=46.2000n
meas tran q0_r10 find v(q0) at=50.2000n
meas tran q0_r11 find v(q0) at=54.2000n
meas tran q1_r3 find v(q1) at=22.3000n
meas tran q1_r4 find v(q1) at=26.3000n
meas tran q1_r5 find v(q1) at=30.3000n
meas tran q1_r6 find v(q1) at=34.3000n
meas tran q1_r7 find v(q1) at=38.3000n
meas tran q1_r8 find v(q1) at=42.3000n
meas tran q1_r9 find v(q1) at=46.3000n
meas tran q1_r10 find v(q1) at=50.3000n
meas tran q1_r11 find v(q1) at=54.3000n
meas tran q2_r3 find v(q2) at=22.4000n
meas tran q2_r4 find v(q2) at=26.4000n
meas tran q2_r5 find v(q2) at=30.4000n
meas tran q2_r6 find v(q2) at=34.4000n
meas tran q2_r7 find v(q2) at=38.4000n
meas tran q2_r8 find v(q2) at=42.4000n
meas tran q2_r9 find v(q2) at=46.4000n
meas tran q2_r10 find v(q2) at=50.4000n
meas tran q2_r11 find v(q2) at=54.4000n
meas tran q3_r3 find v(q3) at=22.5000n
meas tran q3_r4 find v(q3) at=26.5000n
meas tran q3_r5 find v(q3) at=30.5000n
meas tran q3_r6 find v(q3) at=34.5000n
meas tran q3_r7 find v(q3) at=38.5000n
meas tran q3_r8 find v(q3) at=42.5000n
meas tran q3_r9 find v(q3) at=46.5000n
meas tran q3_r10 find v(q3) at=50.5000n
meas tran q3_r11 find v(q3) at=54.5000n
meas tran q4_r3 find v(q4) at=22.6000n
meas tran q4_r4 find v(q4) at=26.6000n
meas tran q4_r5 find v(q4) at=30.6000n
meas tran q4_r6 find v(q4) at=34.6000n
meas tran q4_r7 find v(q4) at=38.6000n
meas tran q4_r8 find v(q4) at=42.6000n
meas tran q4_r9 find v(q4) at=46.6000n
meas tran q4_r10 find v(q4) at=50.6000n
meas tran q4_r11 find v(q4) at=54.6000n
meas tran q5_r3 find v(q5) at=22.7000n
meas tran q5_r4 find v(q5) at=26.7000n
meas tran q5_r5 find v(q5) at=30.7000n
meas tran q5_r6 find v(q5) at=34.7000n
meas tran q5_r7 find v(q5) at=38.7000n
meas tran q5_r8 find v(q5) at=42.7000n
meas tran q5_r9 find v(q5) at=46.7000n
meas tran q5_r10 find v(q5) at=50.7000n
meas tran q5_r11 find v(q5) at=54.7000n
meas tran q6_r3 find v(q6) at=22.8000n
meas tran q6_r4 find v(q6) at=26.8000n
meas tran q6_r5 find v(q6) at=30.8000n
meas tran q6_r6 find v(q6) at=34.8000n
meas tran q6_r7 find v(q6) at=38.8000n
meas tran q6_r8 find v(q6) at=42.8000n
meas tran q6_r9 find v(q6) at=46.8000n
meas tran q6_r10 find v(q6) at=50.8000n
meas tran q6_r11 find v(q6) at=54.8000n
let errors_skew0 = (q0_r3 lt half) + (q0_r4 gt half) + (q0_r5 gt half) + (q0_r6 lt half) + (q0_r7 gt half) + (q0_r8 gt half) + (q0_r9 lt half) + (q0_r10 gt half) + (q0_r11 gt half)
let errors_skew1 = (q1_r3 lt half) + (q1_r4 gt half) + (q1_r5 gt half) + (q1_r6 lt half) + (q1_r7 gt half) + (q1_r8 gt half) + (q1_r9 lt half) + (q1_r10 gt half) + (q1_r11 gt half)
let errors_skew2 = (q2_r3 lt half) + (q2_r4 gt half) + (q2_r5 gt half) + (q2_r6 lt half) + (q2_r7 gt half) + (q2_r8 gt half) + (q2_r9 lt half) + (q2_r10 gt half) + (q2_r11 gt half)
let errors_skew3 = (q3_r3 lt half) + (q3_r4 gt half) + (q3_r5 gt half) + (q3_r6 lt half) + (q3_r7 gt half) + (q3_r8 gt half) + (q3_r9 lt half) + (q3_r10 gt half) + (q3_r11 gt half)
let errors_skew4 = (q4_r3 lt half) + (q4_r4 gt half) + (q4_r5 gt half) + (q4_r6 lt half) + (q4_r7 gt half) + (q4_r8 gt half) + (q4_r9 lt half) + (q4_r10 gt half) + (q4_r11 gt half)
let errors_skew5 = (q5_r3 lt half) + (q5_r4 gt half) + (q5_r5 gt half) + (q5_r6 lt half) + (q5_r7 gt half) + (q5_r8 gt half) + (q5_r9 lt half) + (q5_r10 gt half) + (q5_r11 gt half)
let errors_skew6 = (q6_r3 lt half) + (q6_r4 gt half) + (q6_r5 gt half) + (q6_r6 lt half) + (q6_r7 gt half) + (q6_r8 gt half) + (q6_r9 lt half) + (q6_r10 gt half) + (q6_r11 gt half)
let capture_errors = errors_skew0 + errors_skew1 + errors_skew2 + errors_skew3 + errors_skew4 + errors_skew5 + errors_skew6
echo "capture_errors = $&capture_errors"
.endc
.end

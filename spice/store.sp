.subckt store CLK SO PCB DOUT ERR VDD VSS

* LOCAL CLOCKS
* M evaluates on clkl, one stage behind CLK. The output flops close on clkc, two stages behind CLK,
* so a read that completes just before the rising edge still meets their setup. M's reset and the
* precharge release wait for clkr, a short delay cell later again, so they come after the capture.
xclkl clkl CLK VDD VSS sg13g2_inv_2
xclkc clkc CLK VDD VSS sg13g2_buf_1
xclkdd clkdd CLK VDD VSS sg13g2_dlygate4sd1_1
xclkr clkr CLK clkdd VDD VSS sg13g2_nand2_2

* INPUT SPLIT
* sob trips high, so M fires M_D only on an SO that the output flops also read as high.
xsobp sob SO VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u ; skews trip above mid-rail
xsobn sob SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum drive

* SAMPLE LATCH
xtail st clkl VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; fast common-mode discharge at ss
xind xd SO st VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; input pair
xinn xn sob st VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; input pair
xxnd sd sn xd VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; cross-coupled pair
xxnn sn sd xn VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; cross-coupled pair
xxpd sd sn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cross-coupled pair
xxpn sn sd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cross-coupled pair

* LATCH RESET
xrsd sd clkr VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; within the shortest high half
xrsn sn clkr VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; within the shortest high half
xrxd xd clkr VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; clears input memory
xrxn xn clkr VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; clears input memory

* Once SO has moved, the input device of either side can be off, and a side cut off half way stays
* there. These devices keep both sides on the tail, so the latch stays static whatever SO does.
xkpd xd clkl st VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small against the input pair
xkpn xn clkl st VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small against the input pair

* RAILS
xmdp md sd VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives the gate and F
xmdn md sd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; fast reset
xmnp mn sn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; matches md
xmnn mn sn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matches md
xmnl mnl mn VDD VSS sg13g2_inv_1

* PRECHARGE GATE
xpcb PCB clkr md VDD VSS sg13g2_nand2_2

* TIMING RECORD
* F follows md until a fixed delay after M starts to evaluate, then holds through the closing edge.
* It is cleared in the high half after the capture, so a window shorter than the delay can never
* reuse the previous read's F. Short delay cells track the corners as M does, where one long cell
* does not. With the latch's setup, md must be firm by about 0.9 ns at ss and 0.2 ns at ff.
xdelay1 fclk1 clkl VDD VSS sg13g2_dlygate4sd1_1
xdelay2 fclk2 fclk1 VDD VSS sg13g2_dlygate4sd1_1
xdelay3 fclk fclk2 VDD VSS sg13g2_dlygate4sd1_1
xf f md fclk clkr VDD VSS sg13g2_dllrq_1

* OUTPUT FLOPS
xerrd errd f SO VDD VSS sg13g2_nor2b_1
xdout sol DOUT clkc SO VDD VDD VSS sg13g2_dfrbp_1
xerr ERR clkc errd VDD VDD VSS sg13g2_dfrbpq_1

.ends store

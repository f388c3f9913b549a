.subckt store CLK CLKB SO PCB HOLD DOUT ERR VDD VSS

* LOOK-BACK DELAY
* M takes SO through the captures' inverter, a stacked stage and two inverters, so a read must end that
* much earlier to count as in time, while the captures take soc at once. The stages are gates like the
* sense and decoder, so they track the read. The stacked stage drives one small gate only, because its
* weak edge would otherwise stretch with the wire to M.
xlb1p lb1s soc VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked pair, slow edge
xlb2p lb1 soc lb1s VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked pair, slow edge
xlb1n lb1 soc lb1t VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xlb2n lb1t soc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xlb3p sob lb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the input pair and sod's inverter, a small load for the stacked stage
xlb3n sob lb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the input pair and sod's inverter, a small load for the stacked stage
xsobp sod sob VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; skews trip below mid-rail, so sod rises only for a firm sob fall
xsobn sod sob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the input pair

* SAMPLE LATCH
xtail st CLKB stc VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; fast common-mode discharge at ss
xcut stc VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; test-mode cut-off, on in normal reads, wide to keep the tail strong
xind xd sod st VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; input pair
xinn xn sob st VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; input pair
xxnd sd sn xd VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; cross-coupled pair
xxnn sn sd xn VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; cross-coupled pair
xxpd sd sn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cross-coupled pair
xxpn sn sd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cross-coupled pair

* LATCH RESET
xrsd sd CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; within the shortest high half
xrsn sn CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; within the shortest high half
xrxd xd CLKB VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; clears input memory
xrxn xn CLKB VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; clears input memory

* Once SO has moved, the input device of either side can be off, and a side cut off half way stays
* there. These devices keep both sides on the tail, so the latch stays static whatever SO does.
xkpd xd CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small against the input pair
xkpn xn CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small against the input pair

* RAILS
xmdp md sd VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; drives the gate and F
xmdn md sd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; fast reset
xmnp mn sn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; matches md
xmnn mn sn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matches md

* PRECHARGE GATE
* PCB falls only for a firm md, because md's pull-up is as strong as the whole pull-down stack.
xpga PCB CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; releases the 3 um precharge device fast
xpgb PCB md VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; trip of md well above mid-rail
xpgc PCB md pgt VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; md nearest the output, it arrives last
xpgd pgt CLKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; pull-down stack

* RECORD DELAY
* F samples md four stacked stages after M starts to evaluate. Stages of the same kind as the
* look-back delay keep Δ in step with M and the read across the corners.
xd1p d1s CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd1q d1 CLKB d1s VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd1n d1 CLKB d1t VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd1m d1t CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd2p d2s d1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd2q d2 d1 d2s VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd2n d2 d1 d2t VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd2m d2t d1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd3p d3s d2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd3q d3 d2 d3s VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pair, slow edge
xd3n d3 d2 d3t VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd3m d3t d2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked pair, slow edge
xd4p fclk d3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; drives the record's tail and resets
xd4n fclk d3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; drives the record's tail and resets

* SENSE HOLD
* HOLD keeps SO's pull-down open while precharge runs and for one slow stage after PCB rises, so
* that the captures take SO before it can fall and SO still falls early in the next high half.
* Nothing here switches on a 1-read. md and CLKB pull HOLD down directly, because PCB falls slowly
* under the precharge device and RBL would be restored before an inverter on PCB switched.
xhip pcbb PCB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; fast path, HOLD must fall before precharge restores RBL
xhin pcbb PCB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; fast path, closes the pull-down at once
xhsp hss PCB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked and long, releases well after the captures decide
xhsq hs PCB hss VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked and long, releases well after the captures decide
xhsn hs PCB hst VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked and long, releases well after the captures decide
xhsm hst PCB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked and long, releases well after the captures decide
xhna holdn pcbb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the 1.6 um hold device
xhnb HOLD hs holdn VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the 1.6 um hold device
xhnc HOLD pcbb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; HOLD falls before RBL is restored
xhne HOLD md hne VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; the precharge gate's own stack, so HOLD falls with PCB
xhnf hne CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; the precharge gate's own stack, so HOLD falls with PCB
xhnd HOLD hs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; closes the pull-down within the precharge edge

* TIMING RECORD
* A sense latch on fclk. md must beat mn together with an offset device held on, so md has to be
* near the rail, and a hovering M (md and mn alike) always leaves F low. Its loads stay on while a
* side is high, so it regenerates with the nMOS at a high common mode, and switch off as a side
* falls, so a decided latch draws no current. The keep devices join only on fkclk, two gates after
* fclk, so the inputs alone start the decision: held on from the edge they added the same current to
* both sides and left the pair's mismatch against a ratio of 1.5 instead of 2.
xfra fa fclk VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half of fclk
xfrb fb fclk VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half of fclk
xfrxa fxa fclk VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xfrxb fxb fclk VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xfla fa f VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xflb fb fbn VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xfna fa fb fxa VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; regenerating pair
xfnb fb fa fxb VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; regenerating pair
xfia fxa md ft VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; md side
xfib fxb mn ft VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; mn side, matches md
xfio fxb VDD ft VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; offset, md must pass about 0.8 VDD
xfda fxa VSS ft VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches the offset's load on the md side
xfka fxa fkclk ft VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; carries the pair once the inputs have split it, and holds the winner
xfkb fxb fkclk ft VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; carries the pair once the inputs have split it, and holds the winner
xft ft fclk VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; tail
xfip f fa VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; trip below the common mode, so F is low while the latch hovers; drives ERR's F side and fbar within the low half
xfin f fa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; trip below the common mode, so F is low while the latch hovers
xfjp fbn fb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches F's inverter
xfjn fbn fb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matches F's inverter
xfk1p fkb fclk VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keep clock, two gates after fclk
xfk1n fkb fclk VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keep clock, narrow: a small load on fclk
xfk2p fkclk fkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keep clock, drives two 0.3 um gates
xfk2n fkclk fkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keep clock, falls with fclk's reset

* CAPTURE INPUT
* The captures and the look-back delay take SO through one inverter beside the sense, because SO is
* held only dynamically after an in-time 0-read, their tails would kick it down as CLK rises, and
* a long SO wire slows the read.
xsocp soc SO VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the captures and the look-back delay over the core
xsocn soc SO VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the captures and the look-back delay over the core
xsopp sop soc VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; SO high for the captures, so each side has its own input
xsopn sop soc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; SO high for the captures, so each side has its own input

* CAPTURE KEEP CLOCK
* CLK two gates later, for the captures' keep devices: until kclk rises the inputs alone split each
* sense latch, and then the keeps carry the pair, so a decision never hangs on a weak input.
xkc1p kcb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; two gates, so kclk follows CLK by the decision's first part
xkc1n kcb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; narrow: a small load on CLK
xkc2p kclk kcb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives four 1 um keep gates
xkc2n kclk kcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives four 1 um keep gates

* ERR CAPTURE
* A sense latch like F's on CLK whose sides never conduct together once SO and F have settled: the
* error side takes sop and F's complement in series, the other side soc or F. So ERR = SO and not F
* with no offset for the pair's mismatch to beat, and a hovering F (low) counts as not set.
xera ea CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half
xerb eb CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half
xerxa exa CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xerxb exb CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xela ea es VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xelb eb er VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xena ea eb exa VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; regenerating pair
xenb eb ea exb VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; regenerating pair
xeis exa sop esx VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; error side, SO high; wide, as it is a stack
xeib esx fbar et VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; and F not set; wide, as it is a stack
xeic exb soc et VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; SO low, as strong as the stack
xeif exb f et VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; F set, as strong as the stack
xeka exa kclk et VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the pair after kclk, for τ; holds the winner
xekb exb kclk et VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the pair after kclk, for τ; holds the winner
xet et CLK VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; tail
xesp es ea VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; set, trip below the common mode
xesn es ea VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; set, trip below the common mode
xerp er eb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset, trip below the common mode
xern er eb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; reset, trip below the common mode
xfbp fbar f VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; F's complement, high while F is low or hovers
xfbn fbar f VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; F's complement, narrow: a small load on F

* ERR HOLD
* NAND latch set and reset straight from the sense nodes, so ERR rises one gate after the decision.
* Both sense nodes stay high while the latch is reset or hovers, and ERR holds.
xeq1 ERR ea VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; sets ERR fast into the controller's register
xeq2 ERR errb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds ERR high
xeq3 ERR errb eqn VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; clears ERR within the hold
xeq4 eqn ea VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; clears ERR within the hold
xeb1 errb eb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; internal node
xeb2 errb ERR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; internal node
xeb3 errb ERR ebn VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; internal node
xeb4 ebn eb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; internal node

* DOUT CAPTURE
* As ERR's with soc against sop, so DOUT = not SO and the sides never conduct together once SO
* has settled.
xdra da CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half
xdrb db CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset within the low half
xdrxa dxa CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xdrxb dxb CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; clears input memory
xdla da ds VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xdlb db dr VDD VDD sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; load, sets the common mode near VDD
xdna da db dxa VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; regenerating pair
xdnb db da dxb VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; regenerating pair
xdia dxa soc dt VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u ; SO low, sets DOUT
xdib dxb sop dt VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u ; SO high, matches dia
xdka dxa kclk dt VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the pair after kclk, for τ; holds the winner
xdkb dxb kclk dt VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the pair after kclk, for τ; holds the winner
xdt dt CLK VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; tail
xdsp ds da VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; set, trip below the common mode
xdsn ds da VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; set, trip below the common mode
xdrp dr db VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset, trip below the common mode
xdrn dr db VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; reset, trip below the common mode

* DOUT HOLD
xdq1 DOUT da VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; sets DOUT fast into the controller's register
xdq2 DOUT doutb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds DOUT high
xdq3 DOUT doutb dqn VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; clears DOUT within the hold
xdq4 dqn da VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; clears DOUT within the hold
xdb1 doutb db VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; internal node
xdb2 doutb DOUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; internal node
xdb3 doutb DOUT dbn VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; internal node
xdb4 dbn db VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; internal node

.ends store

.subckt store CLK CLKB SO PCB DOUT ERR VDD VSS

* INPUT SPLIT
* The trip point is skewed high so that a marginal SO decides "not discharged", which the evaluator can still flag.
XSOBP sob SO VDD VDD sg13_lv_pmos w=0.9u l=0.13u ; skews trip to about 0.6 VDD
XSOBN sob SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum drive

* SAMPLE LATCH
XTAIL st CLKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; fast common-mode discharge at ss
XIND xd SO st VSS sg13_lv_nmos w=0.8u l=0.13u ; input pair
XINN xn sob st VSS sg13_lv_nmos w=0.8u l=0.13u ; input pair
XXND sd sn xd VSS sg13_lv_nmos w=0.6u l=0.13u ; regeneration
XXNN sn sd xn VSS sg13_lv_nmos w=0.6u l=0.13u ; regeneration
XXPD sd sn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; regeneration
XXPN sn sd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; regeneration
XRSD sd CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset within the high half
XRSN sn CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; reset within the high half
XRXD xd CLKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; clears input memory
XRXN xn CLKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; clears input memory

* Once SO has moved, the input device of either side can be off, and a side cut off half way stays
* there. These devices keep both sides on the tail, so the latch is static whatever SO does.
XKPD xd CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ; small against the input pair
XKPN xn CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ; small against the input pair

* RAILS
XMDP md sd VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives gate, latch and evaluator
XMDN md sd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; drives gate, latch and evaluator
XMNP mn sn VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; matches md
XMNN mn sn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; matches md

* PRECHARGE GATE
XPGP1 PCB CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast release at the rising edge
XPGP2 PCB md VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; release after reset, not critical
XPGN1 PCB CLKB pg VSS sg13_lv_nmos w=1u l=0.13u ; 2x stack into about 8 fF
XPGN2 pg md VSS VSS sg13_lv_nmos w=1u l=0.13u ; 2x stack into about 8 fF

* DATA LATCH
XDQP1 dqx md VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack, small load
XDQP2 dq dqb dqx VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack, small load
XDQN1 dq md VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small load
XDQN2 dq dqb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small load
XDBP1 dbx mn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack, small load
XDBP2 dqb dq dbx VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack, small load
XDBN1 dqb mn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small load
XDBN2 dqb dq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small load
XDOP DOUT dqb VDD VDD sg13_lv_pmos w=1u l=0.13u ; output to the next stage
XDON DOUT dqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output to the next stage

* ERROR LATCH
XEDP ed edb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ; weak, reset stack must win
XEDN ed edb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum
XEBP edb ed VDD VDD sg13_lv_pmos w=0.15u l=0.3u ; weak, set stack must win
XEBN edb ed VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum

* Set by SO while M_N holds in the low half. CLKB closes the window one gate after the rising edge,
* ahead of the next read's SO.
XSE1 edb CLKB se1 VSS sg13_lv_nmos w=0.5u l=0.13u ; 3x stack against weak pMOS
XSE2 se1 mn se2 VSS sg13_lv_nmos w=0.5u l=0.13u ; 3x stack against weak pMOS
XSE3 se2 SO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; 3x stack against weak pMOS

* Cleared in the high half, once the sample latch has reset. The master has closed by then, so the
* captured error is not disturbed. Both latch outputs are used to keep their loads equal.
XRE1 ed CLK re1 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack, whole high half
XRE2 re1 sd re2 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack, whole high half
XRE3 re2 sn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack, whole high half

* A read still unresolved at the rising edge is reported as an error, because neither precharge nor
* DOUT has acted on it. The flag is taken from the rails, so a half-risen rail counts as not fired.
XNFP1 nfx md VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; 2x stack, small load
XNFP2 nf mn nfx VDD sg13_lv_pmos w=0.4u l=0.13u ; 2x stack, small load
XNFN1 nf md VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; small load
XNFN2 nf mn VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; small load

* ERROR OR UNRESOLVED
XEOP1 eox ed VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack into the master
XEOP2 eo nf eox VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack into the master
XEON1 eo ed VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; drives the master input
XEON2 eo nf VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; drives the master input

* ERROR FLOP MASTER
XMTN eo CLKB ma VSS sg13_lv_nmos w=0.3u l=0.13u ; open in the low half
XMTP eo CLK ma VDD sg13_lv_pmos w=0.3u l=0.13u ; open in the low half
XMAP mb ma VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; small load
XMAN mb ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; small load
XMFP1 mfp mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMFP2 ma CLKB mfp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMFN2 ma CLK mfn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XMFN1 mfn mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum

* ERROR FLOP SLAVE
XSTN mb CLK sa VSS sg13_lv_nmos w=0.3u l=0.13u ; open in the high half
XSTP mb CLKB sa VDD sg13_lv_pmos w=0.3u l=0.13u ; open in the high half
XSAP sb sa VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; small load
XSAN sb sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; small load
XSFP1 sfp sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSFP2 sa CLK sfp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSFN2 sa CLKB sfn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XSFN1 sfn sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XERP ERR sb VDD VDD sg13_lv_pmos w=1u l=0.13u ; output to the controller
XERN ERR sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output to the controller

.ends store

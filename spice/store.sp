.subckt store CLK CLKB SO PCB DOUT ERR VDD VSS

* WINDOW CLOCK
* The error flop captures at the fall of clkeb, CLK delayed by five inverters, so a late
* discharge that reaches SO just before the rising edge is still caught. clkd, one gate later,
* starts the resets only after the flop has closed.
XC1P ce1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC1N ce1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.2u ; slow fall tracks the nMOS set path
XC2P ce2 ce1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC2N ce2 ce1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC3P ce3 ce2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC3N ce3 ce2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u ; slow fall tracks the nMOS set path
XC4P clke ce3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives the flop
XC4N clke ce3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; drives the flop
XC5P clkeb clke VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the flop, header and arm
XC5N clkeb clke VSS VSS sg13_lv_nmos w=0.3u l=0.2u ; slow fall tracks the nMOS set path
XC6P clkd clkeb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; hold margin for the flop
XC6N clkd clkeb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; hold margin for the flop

* Low while CLK and clkd are both high, to clear the error latch.
XRGP1 rstb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; fast release at the falling edge
XRGP2 rstb clkd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; fast release at the falling edge
XRGN1 rstb CLK rg VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, one gate
XRGN2 rg clkd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, one gate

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

* The reset waits for the flop to close, so the rails hold the decision through the window.
XRSH rv clkeb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; shared header, four resets
XRSD sd CLKB rv VDD sg13_lv_pmos w=0.4u l=0.13u ; off with the tail at the falling edge
XRSN sn CLKB rv VDD sg13_lv_pmos w=0.4u l=0.13u ; off with the tail at the falling edge
XRXD xd CLKB rv VDD sg13_lv_pmos w=0.15u l=0.13u ; clears input memory
XRXN xn CLKB rv VDD sg13_lv_pmos w=0.15u l=0.13u ; clears input memory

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

* ARM
XAMP1 armb mn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; small load on mn
XAMP2 armb clkeb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; closes the window quickly
XAMN1 armb mn am VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, small load on mn
XAMN2 am clkeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack
XARP arm armb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one set device
XARN arm armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one set device

* ERROR LATCH
* edb is the set node and feeds the flop directly, so it carries no more than it must.
XEDP ed edb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; feedback only
XEDN ed edb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; feedback only
XEBP edb ed VDD VDD sg13_lv_pmos w=0.15u l=0.3u ; weak, set stacks must win
XEBN edb ed VSS VSS sg13_lv_nmos w=0.15u l=0.3u ; weak, reset must win

* SO arrives last, so it sits next to edb and the armed device below it is already on.
XSE1 edb SO se VSS sg13_lv_nmos w=0.6u l=0.13u ; 2x stack against weak pMOS
XSE2 se arm VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; 2x stack against weak pMOS

* A read still unresolved at the rising edge is reported as an error, because neither precharge
* nor DOUT has acted on it. nf can only fall while CLK is low, so a rail that fires after the
* rising edge leaves the flag high, and it sets the latch until the flop closes.
XNFP1 nfx md VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; 2x stack, small load
XNFP2 nf mn nfx VDD sg13_lv_pmos w=0.3u l=0.13u ; 2x stack, small load
XNFN1 nf md nfs VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, small load
XNFN2 nf mn nfs VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, small load
XNFN3 nfs CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; 2x stack, shared
XSF1 edb nf sf1 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS
XSF2 sf1 CLK sf2 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS
XSF3 sf2 clkeb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS

* Cleared after the flop has closed and before the next decision.
XRE edb rstb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; clears within a short high half

* ERROR FLOP MASTER
XMTN edb clkeb ma VSS sg13_lv_nmos w=0.3u l=0.13u ; open while clke is low
XMTP edb clke ma VDD sg13_lv_pmos w=0.3u l=0.13u ; open while clke is low
XMAP mb ma VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; small load
XMAN mb ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; small load
XMFP1 mfp mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMFP2 ma clkeb mfp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMFN2 ma clke mfn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XMFN1 mfn mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum

* ERROR FLOP SLAVE
* The slave opens with CLK rather than clke, so ERR follows the master from the rising edge until
* it closes. An error set before the edge then reaches ERR well before the falling edge.
XSTN mb CLK sa VSS sg13_lv_nmos w=0.3u l=0.13u ; open while CLK is high
XSTP mb CLKB sa VDD sg13_lv_pmos w=0.3u l=0.13u ; open while CLK is high
XSAP sb sa VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the output stage
XSAN sb sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; drives the output stage
XSFP1 sfp sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSFP2 sa CLK sfp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSFN2 sa CLKB sfn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XSFN1 sfn sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XERP ERR sb VDD VDD sg13_lv_pmos w=1u l=0.13u ; output to the controller
XERN ERR sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output to the controller

.ends store

.subckt store CLK CLKB SO PCB DOUT ERR VDD VSS

* WINDOW CLOCK
* The error flop's master closes at the rise of clke, CLK delayed by six inverters, so a late
* discharge that reaches SO just before the rising edge is still caught. clkeb, one gate later,
* clears the arm and error latches.
XC1P ce1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC1N ce1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC2P ce2 ce1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC2N ce2 ce1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC3P ce3 ce2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC3N ce3 ce2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC7P ce4 ce3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC7N ce4 ce3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC8P ce5 ce4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; sets the window delay
XC8N ce5 ce4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; sets the window delay
XC4P clke ce5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives the master
XC4N clke ce5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; drives the master
XC5P clkeb clke VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives master, resets and set stack
XC5N clkeb clke VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; drives master, resets and set stack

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

* The latch resets at the rising edge. The arm latch and nf carry the decision through the window.
XRSD sd CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; done within the shortest high half
XRSN sn CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; done within the shortest high half
XRXD xd CLKB VDD VDD sg13_lv_pmos w=0.2u l=0.13u ; clears input memory
XRXN xn CLKB VDD VDD sg13_lv_pmos w=0.2u l=0.13u ; clears input memory

* Once SO has moved, the input device of either side can be off, and a side cut off half way stays
* there. These devices keep both sides on the tail, so the latch is static whatever SO does.
XKPD xd CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ; small against the input pair
XKPN xn CLKB st VSS sg13_lv_nmos w=0.3u l=0.13u ; small against the input pair

* RAILS
XMDP md sd VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives gate, latch and evaluator
XMDN md sd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; fast reset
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

* ARM LATCH
* Set by mn while clkeb is high and held after mn resets, until clkeb falls and closes the window.
XAMP2 armb clkeb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; closes the window quickly
XAMP1 armb mn ak VDD sg13_lv_pmos w=0.3u l=0.13u ; 2x stack, small load on mn
XAKP ak arm VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; 2x stack, keeper
XAMN1 armb mn am VSS sg13_lv_nmos w=0.3u l=0.13u ; small load on mn
XAKN armb arm am VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper
XAMN2 am clkeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack
XARP arm armb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one set device
XARN arm armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one set device

* ERROR LATCH
* edb is the set node and feeds the master directly, so it carries no more than it must.
XEDP ed edb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; feedback only
XEDN ed edb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; feedback only
XEBP edb ed VDD VDD sg13_lv_pmos w=0.15u l=0.3u ; weak, set stacks must win
XEBN edb ed VSS VSS sg13_lv_nmos w=0.15u l=0.3u ; weak, reset must win

* SO arrives last, so it sits next to edb and the armed device below it is already on.
XSE1 edb SO se VSS sg13_lv_nmos w=0.8u l=0.13u ; 2x stack against weak pMOS
XSE2 se arm VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; 2x stack against weak pMOS

* A read still unresolved at the rising edge is reported as an error, because neither precharge
* nor DOUT has acted on it. nf can only fall while CLK is low and cannot rise again until the
* master has closed, so it holds across the rail reset and sets the latch while the window is open.
XNFP0 nfh CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; pull-up off through the window
XNFP3 nfh clkeb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; pull-up back after the master closes
XNFP1 nfx md nfh VDD sg13_lv_pmos w=0.3u l=0.13u ; 3x stack, not critical
XNFP2 nf mn nfx VDD sg13_lv_pmos w=0.3u l=0.13u ; 3x stack, not critical
XNFN1 nf md nfs VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, small load
XNFN2 nf mn nfs VSS sg13_lv_nmos w=0.3u l=0.13u ; 2x stack, small load
XNFN3 nfs CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; 2x stack, shared
XSF1 edb nf sf1 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS
XSF2 sf1 CLK sf2 VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS
XSF3 sf2 clkeb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; 3x stack against weak pMOS

* Cleared while clkeb is low, from the close of the window into the next low half, so the clear
* does not depend on the length of the high half. The master's pMOS side is already shut by clke,
* and edb must pass an nMOS threshold before it reaches mb, so the nMOS side closes first.
XRE edb clkeb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; beats the keeper at ss

* ERROR FLOP MASTER
* Clocked inverters rather than transmission gates, so edb reaches ERR through three stages.
XMIP1 mix edb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; 2x stack, fast rise of mb
XMIP2 mb clke mix VDD sg13_lv_pmos w=0.6u l=0.13u ; open while clke is low
XMIN2 mb clkeb min VSS sg13_lv_nmos w=0.2u l=0.13u ; open while clke is low
XMIN1 min edb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; 2x stack, small load on edb
XMAP ma mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; feedback only
XMAN ma mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; feedback only
XMKP1 mkp ma VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMKP2 mb clkeb mkp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XMKN2 mb clke mkn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XMKN1 mkn ma VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum

* ERROR FLOP SLAVE
* The slave opens with CLK, so ERR follows the master from the rising edge until the master closes.
XSIP1 six mb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; 2x stack, drives the output stage
XSIP2 sb CLKB six VDD sg13_lv_pmos w=0.8u l=0.13u ; open while CLK is high
XSIN2 sb CLK sin VSS sg13_lv_nmos w=0.5u l=0.13u ; open while CLK is high
XSIN1 sin mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; 2x stack, drives the output stage
XSKP1 skp ERR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSKP2 sb CLK skp VDD sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
XSKN2 sb CLKB skn VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XSKN1 skn ERR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
XERP ERR sb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; output to the controller
XERN ERR sb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; output to the controller

.ends store

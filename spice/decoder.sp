.subckt decoder_row CLK CLKB PRE_LOW PRE_HIGH RWL VDD VSS

* ROW NAND
xpd1 decb PRE_LOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xpd2 decb PRE_HIGH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; decode has the low half
xnd1 decb PRE_LOW nd VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xnd2 nd PRE_HIGH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xpi dec decb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u        ; drives select and latch input
xni dec decb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u         ; drives select and latch input

* HOLD LATCH
* The latch writes holdb straight from dec. Its pull-up side is clocked by CLKB, which leads
* CLK by one stage, so the old row starts to drop about when the new one starts to rise.
xpl1 lp1 dec VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; old row release, 2x stack
xpl2 holdb CLKB lp1 VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; old row release, 2x stack
xnl2 holdb CLK ln1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; sets hold within the high half
xnl1 ln1 dec VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u         ; sets hold within the high half
xpf hold holdb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u      ; feedback only
xnf hold holdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u      ; feedback only
xpk1 kp1 hold VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; feedback, on while CLK is low
xpk2 holdb CLK kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u      ; feedback, on while CLK is low
xnk2 holdb CLKB kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; feedback, on while CLK is low
xnk1 kn1 hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; feedback, on while CLK is low

* CLOCKED ROW SELECT
xns1 sel CLK ns1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u         ; CLK next to the output, kept small for the CLK load
xns2 ns1 dec VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u         ; settled early, wide for a low stack resistance
xps1 sel CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u         ; restores in the low half
xps2 sel dec VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u         ; restores in the low half

* WORDLINE DRIVER
xpw1 RWL sel VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u    ; 27 fF row, CLK to RWL budget at ss
xpw2 RWL holdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; only keeps a row that is already up
xnw1 RWL holdb nw1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; old row release, 2x stack
xnw2 nw1 sel VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; old row release, 2x stack

.ends decoder_row

.subckt decoder CLK CLKB RE A0 A1 A2 A3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS

* ADDRESS BUFFERS
xpa0c a0c A0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; small input load
xna0c a0c A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; small input load
xpa0t a0t a0c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; two predecoder inputs
xna0t a0t a0c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; two predecoder inputs
xpa1c a1c A1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; small input load
xna1c a1c A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; small input load
xpa1t a1t a1c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; two predecoder inputs
xna1t a1t a1c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; two predecoder inputs
xpa2c a2c A2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; small input load
xna2c a2c A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; small input load
xpa2t a2t a2c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; two predecoder inputs
xna2t a2t a2c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; two predecoder inputs
xpa3c a3c A3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; small input load
xna3c a3c A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; small input load
xpa3t a3t a3c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; two predecoder inputs
xna3t a3t a3c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; two predecoder inputs
xprec rec RE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; small input load
xnrec rec RE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; small input load
xpret ret rec VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; four NAND3 inputs
xnret ret rec VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; four NAND3 inputs

* PREDECODER A1 A0
xplow0a low0n a0c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xplow0b low0n a1c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xnlow0a low0n a0c low0s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 2x stack
xnlow0b low0s a1c VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u   ; 2x stack
xplow0 pre_low0 low0n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnlow0 pre_low0 low0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xplow1a low1n a0t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xplow1b low1n a1c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xnlow1a low1n a0t low1s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 2x stack
xnlow1b low1s a1c VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u   ; 2x stack
xplow1 pre_low1 low1n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnlow1 pre_low1 low1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xplow2a low2n a0c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xplow2b low2n a1t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xnlow2a low2n a0c low2s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 2x stack
xnlow2b low2s a1t VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u   ; 2x stack
xplow2 pre_low2 low2n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnlow2 pre_low2 low2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xplow3a low3n a0t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xplow3b low3n a1t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xnlow3a low3n a0t low3s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 2x stack
xnlow3b low3s a1t VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u   ; 2x stack
xplow3 pre_low3 low3n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnlow3 pre_low3 low3n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs

* PREDECODER A3 A2 WITH RE
xphigh0a high0n a2c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh0b high0n a3c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh0c high0n ret VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xnhigh0a high0n a2c high0s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh0b high0s a3c high0r VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh0c high0r ret VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    ; 3x stack
xphigh0 pre_high0 high0n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnhigh0 pre_high0 high0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xphigh1a high1n a2t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh1b high1n a3c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh1c high1n ret VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xnhigh1a high1n a2t high1s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh1b high1s a3c high1r VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh1c high1r ret VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    ; 3x stack
xphigh1 pre_high1 high1n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnhigh1 pre_high1 high1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xphigh2a high2n a2c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh2b high2n a3t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh2c high2n ret VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xnhigh2a high2n a2c high2s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh2b high2s a3t high2r VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh2c high2r ret VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    ; 3x stack
xphigh2 pre_high2 high2n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnhigh2 pre_high2 high2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs
xphigh3a high3n a2t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh3b high3n a3t VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; decode has the low half
xphigh3c high3n ret VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; decode has the low half
xnhigh3a high3n a2t high3s VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh3b high3s a3t high3r VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; 3x stack
xnhigh3c high3r ret VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    ; 3x stack
xphigh3 pre_high3 high3n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; four row NANDs
xnhigh3 pre_high3 high3n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; four row NANDs

* ROWS
xrow0 CLK CLKB pre_low0 pre_high0 RWL0 VDD VSS decoder_row
xrow1 CLK CLKB pre_low1 pre_high0 RWL1 VDD VSS decoder_row
xrow2 CLK CLKB pre_low2 pre_high0 RWL2 VDD VSS decoder_row
xrow3 CLK CLKB pre_low3 pre_high0 RWL3 VDD VSS decoder_row
xrow4 CLK CLKB pre_low0 pre_high1 RWL4 VDD VSS decoder_row
xrow5 CLK CLKB pre_low1 pre_high1 RWL5 VDD VSS decoder_row
xrow6 CLK CLKB pre_low2 pre_high1 RWL6 VDD VSS decoder_row
xrow7 CLK CLKB pre_low3 pre_high1 RWL7 VDD VSS decoder_row
xrow8 CLK CLKB pre_low0 pre_high2 RWL8 VDD VSS decoder_row
xrow9 CLK CLKB pre_low1 pre_high2 RWL9 VDD VSS decoder_row
xrow10 CLK CLKB pre_low2 pre_high2 RWL10 VDD VSS decoder_row
xrow11 CLK CLKB pre_low3 pre_high2 RWL11 VDD VSS decoder_row
xrow12 CLK CLKB pre_low0 pre_high3 RWL12 VDD VSS decoder_row
xrow13 CLK CLKB pre_low1 pre_high3 RWL13 VDD VSS decoder_row
xrow14 CLK CLKB pre_low2 pre_high3 RWL14 VDD VSS decoder_row
xrow15 CLK CLKB pre_low3 pre_high3 RWL15 VDD VSS decoder_row

.ends decoder

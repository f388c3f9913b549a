.subckt array WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RBL VDD VSS

* CELLS, ROW 15 AT THE FAR END OF RBL
xcell2 WWL2 WBL WBLB RWL2 RBL VDD VSS cell8t
xcell3 WWL3 WBL WBLB RWL3 RBL VDD VSS cell8t
xcell4 WWL4 WBL WBLB RWL4 RBL VDD VSS cell8t
xcell5 WWL5 WBL WBLB RWL5 RBL VDD VSS cell8t
xcell6 WWL6 WBL WBLB RWL6 RBL VDD VSS cell8t
xcell7 WWL7 WBL WBLB RWL7 RBL VDD VSS cell8t
xcell8 WWL8 WBL WBLB RWL8 RBL VDD VSS cell8t
xcell9 WWL9 WBL WBLB RWL9 RBL VDD VSS cell8t
xcell10 WWL10 WBL WBLB RWL10 RBL VDD VSS cell8t
xcell11 WWL11 WBL WBLB RWL11 RBL VDD VSS cell8t
xcell12 WWL12 WBL WBLB RWL12 RBL VDD VSS cell8t
xcell13 WWL13 WBL WBLB RWL13 RBL VDD VSS cell8t
xcell14 WWL14 WBL WBLB RWL14 RBL VDD VSS cell8t
xcell15 WWL15 WBL WBLB RWL15 RBL VDD VSS cell8t

* WORDLINE LOADS
* The other 15 columns' read-access gates are modelled with source and drain on VSS,
* which gives the full inverted-channel gate capacitance once RWL is high.
xload0 VSS RWL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire0 RWL0 VSS 11f
xload1 VSS RWL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire1 RWL1 VSS 11f
xload2 VSS RWL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire2 RWL2 VSS 11f
xload3 VSS RWL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire3 RWL3 VSS 11f
xload4 VSS RWL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire4 RWL4 VSS 11f
xload5 VSS RWL5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire5 RWL5 VSS 11f
xload6 VSS RWL6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire6 RWL6 VSS 11f
xload7 VSS RWL7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire7 RWL7 VSS 11f
xload8 VSS RWL8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire8 RWL8 VSS 11f
xload9 VSS RWL9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire9 RWL9 VSS 11f
xload10 VSS RWL10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire10 RWL10 VSS 11f
xload11 VSS RWL11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire11 RWL11 VSS 11f
xload12 VSS RWL12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire12 RWL12 VSS 11f
xload13 VSS RWL13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire13 RWL13 VSS 11f
xload14 VSS RWL14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire14 RWL14 VSS 11f
xload15 VSS RWL15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15 ; 15 read-access gates
cwire15 RWL15 VSS 11f

* BITLINE WIRE
* The far 14 cells' share of the column's 8 fF estimate; colcore brings its own extracted wiring.
cwire_rbl RBL VSS 7f
.ends array

.subckt dr_caldac D0 D1 D2 D3 D4 D5 VCAL VREFB VCCD EN VDD VSS

* string: 64 units of the bias's divider, 383 kohm, 6.1 uA at tt and 7.5 uA at most
XR64 VREFB T63 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8 ; one unit, 6 kohm
XR63 T63 T62 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR62 T62 T61 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR61 T61 T60 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR60 T60 T59 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR59 T59 T58 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR58 T58 T57 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR57 T57 T56 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR56 T56 T55 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR55 T55 T54 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR54 T54 T53 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR53 T53 T52 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR52 T52 T51 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR51 T51 T50 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR50 T50 T49 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR49 T49 T48 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR48 T48 T47 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR47 T47 T46 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR46 T46 T45 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR45 T45 T44 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR44 T44 T43 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR43 T43 T42 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR42 T42 T41 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR41 T41 T40 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR40 T40 T39 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR39 T39 T38 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR38 T38 T37 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR37 T37 T36 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR36 T36 T35 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR35 T35 T34 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR34 T34 T33 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR33 T33 T32 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR32 T32 T31 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR31 T31 T30 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR30 T30 T29 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR29 T29 T28 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR28 T28 T27 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR27 T27 T26 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR26 T26 T25 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR25 T25 T24 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR24 T24 T23 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR23 T23 T22 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR22 T22 T21 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR21 T21 T20 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR20 T20 T19 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR19 T19 T18 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR18 T18 T17 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR17 T17 T16 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR16 T16 T15 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR15 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR14 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR13 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR12 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR11 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR10 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR9 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR8 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR7 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR6 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR5 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XR1 T1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8

* true and complement of each bit; the level shifter sees one gate
XIN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN0 DT0 DB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP0 DT0 DB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 DT1 DB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 DT1 DB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 DT2 DB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 DT2 DB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3 DT3 DB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 DT3 DB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN4 DT4 DB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP4 DT4 DB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN5 DB5 D5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP5 DB5 D5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN5 DT5 DB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP5 DT5 DB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tree: bit i selects between the pairs below it; tap 64 - code reaches vcal through six gates
* nmos carries the low taps, pmos the high ones; w=4 keeps six in series near 10 kohm at mid-scale
XTN0_0_0 A1_0 DB0 VREFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_0_0 A1_0 DT0 VREFB VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_0_1 A1_0 DT0 T63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_0_1 A1_0 DB0 T63 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_1_0 A1_1 DB0 T62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_1_0 A1_1 DT0 T62 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_1_1 A1_1 DT0 T61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_1_1 A1_1 DB0 T61 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_2_0 A1_2 DB0 T60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_2_0 A1_2 DT0 T60 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_2_1 A1_2 DT0 T59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_2_1 A1_2 DB0 T59 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_3_0 A1_3 DB0 T58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_3_0 A1_3 DT0 T58 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_3_1 A1_3 DT0 T57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_3_1 A1_3 DB0 T57 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_4_0 A1_4 DB0 T56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_4_0 A1_4 DT0 T56 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_4_1 A1_4 DT0 T55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_4_1 A1_4 DB0 T55 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_5_0 A1_5 DB0 T54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_5_0 A1_5 DT0 T54 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_5_1 A1_5 DT0 T53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_5_1 A1_5 DB0 T53 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_6_0 A1_6 DB0 T52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_6_0 A1_6 DT0 T52 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_6_1 A1_6 DT0 T51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_6_1 A1_6 DB0 T51 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_7_0 A1_7 DB0 T50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_7_0 A1_7 DT0 T50 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_7_1 A1_7 DT0 T49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_7_1 A1_7 DB0 T49 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_8_0 A1_8 DB0 T48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_8_0 A1_8 DT0 T48 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_8_1 A1_8 DT0 T47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_8_1 A1_8 DB0 T47 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_9_0 A1_9 DB0 T46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_9_0 A1_9 DT0 T46 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_9_1 A1_9 DT0 T45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_9_1 A1_9 DB0 T45 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_10_0 A1_10 DB0 T44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_10_0 A1_10 DT0 T44 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_10_1 A1_10 DT0 T43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_10_1 A1_10 DB0 T43 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_11_0 A1_11 DB0 T42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_11_0 A1_11 DT0 T42 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_11_1 A1_11 DT0 T41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_11_1 A1_11 DB0 T41 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_12_0 A1_12 DB0 T40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_12_0 A1_12 DT0 T40 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_12_1 A1_12 DT0 T39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_12_1 A1_12 DB0 T39 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_13_0 A1_13 DB0 T38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_13_0 A1_13 DT0 T38 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_13_1 A1_13 DT0 T37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_13_1 A1_13 DB0 T37 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_14_0 A1_14 DB0 T36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_14_0 A1_14 DT0 T36 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_14_1 A1_14 DT0 T35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_14_1 A1_14 DB0 T35 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_15_0 A1_15 DB0 T34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_15_0 A1_15 DT0 T34 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_15_1 A1_15 DT0 T33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_15_1 A1_15 DB0 T33 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_16_0 A1_16 DB0 T32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_16_0 A1_16 DT0 T32 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_16_1 A1_16 DT0 T31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_16_1 A1_16 DB0 T31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_17_0 A1_17 DB0 T30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_17_0 A1_17 DT0 T30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_17_1 A1_17 DT0 T29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_17_1 A1_17 DB0 T29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_18_0 A1_18 DB0 T28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_18_0 A1_18 DT0 T28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_18_1 A1_18 DT0 T27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_18_1 A1_18 DB0 T27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_19_0 A1_19 DB0 T26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_19_0 A1_19 DT0 T26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_19_1 A1_19 DT0 T25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_19_1 A1_19 DB0 T25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_20_0 A1_20 DB0 T24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_20_0 A1_20 DT0 T24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_20_1 A1_20 DT0 T23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_20_1 A1_20 DB0 T23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_21_0 A1_21 DB0 T22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_21_0 A1_21 DT0 T22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_21_1 A1_21 DT0 T21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_21_1 A1_21 DB0 T21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_22_0 A1_22 DB0 T20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_22_0 A1_22 DT0 T20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_22_1 A1_22 DT0 T19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_22_1 A1_22 DB0 T19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_23_0 A1_23 DB0 T18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_23_0 A1_23 DT0 T18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_23_1 A1_23 DT0 T17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_23_1 A1_23 DB0 T17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_24_0 A1_24 DB0 T16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_24_0 A1_24 DT0 T16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_24_1 A1_24 DT0 T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_24_1 A1_24 DB0 T15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_25_0 A1_25 DB0 T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_25_0 A1_25 DT0 T14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_25_1 A1_25 DT0 T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_25_1 A1_25 DB0 T13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_26_0 A1_26 DB0 T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_26_0 A1_26 DT0 T12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_26_1 A1_26 DT0 T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_26_1 A1_26 DB0 T11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_27_0 A1_27 DB0 T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_27_0 A1_27 DT0 T10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_27_1 A1_27 DT0 T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_27_1 A1_27 DB0 T9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_28_0 A1_28 DB0 T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_28_0 A1_28 DT0 T8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_28_1 A1_28 DT0 T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_28_1 A1_28 DB0 T7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_29_0 A1_29 DB0 T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_29_0 A1_29 DT0 T6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_29_1 A1_29 DT0 T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_29_1 A1_29 DB0 T5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_30_0 A1_30 DB0 T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_30_0 A1_30 DT0 T4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_30_1 A1_30 DT0 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_30_1 A1_30 DB0 T3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_31_0 A1_31 DB0 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_31_0 A1_31 DT0 T2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN0_31_1 A1_31 DT0 T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP0_31_1 A1_31 DB0 T1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_0_0 A2_0 DB1 A1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_0_0 A2_0 DT1 A1_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_0_1 A2_0 DT1 A1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_0_1 A2_0 DB1 A1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_1_0 A2_1 DB1 A1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_1_0 A2_1 DT1 A1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_1_1 A2_1 DT1 A1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_1_1 A2_1 DB1 A1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_2_0 A2_2 DB1 A1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_2_0 A2_2 DT1 A1_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_2_1 A2_2 DT1 A1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_2_1 A2_2 DB1 A1_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_3_0 A2_3 DB1 A1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_3_0 A2_3 DT1 A1_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_3_1 A2_3 DT1 A1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_3_1 A2_3 DB1 A1_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_4_0 A2_4 DB1 A1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_4_0 A2_4 DT1 A1_8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_4_1 A2_4 DT1 A1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_4_1 A2_4 DB1 A1_9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_5_0 A2_5 DB1 A1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_5_0 A2_5 DT1 A1_10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_5_1 A2_5 DT1 A1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_5_1 A2_5 DB1 A1_11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_6_0 A2_6 DB1 A1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_6_0 A2_6 DT1 A1_12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_6_1 A2_6 DT1 A1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_6_1 A2_6 DB1 A1_13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_7_0 A2_7 DB1 A1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_7_0 A2_7 DT1 A1_14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_7_1 A2_7 DT1 A1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_7_1 A2_7 DB1 A1_15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_8_0 A2_8 DB1 A1_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_8_0 A2_8 DT1 A1_16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_8_1 A2_8 DT1 A1_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_8_1 A2_8 DB1 A1_17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_9_0 A2_9 DB1 A1_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_9_0 A2_9 DT1 A1_18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_9_1 A2_9 DT1 A1_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_9_1 A2_9 DB1 A1_19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_10_0 A2_10 DB1 A1_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_10_0 A2_10 DT1 A1_20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_10_1 A2_10 DT1 A1_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_10_1 A2_10 DB1 A1_21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_11_0 A2_11 DB1 A1_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_11_0 A2_11 DT1 A1_22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_11_1 A2_11 DT1 A1_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_11_1 A2_11 DB1 A1_23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_12_0 A2_12 DB1 A1_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_12_0 A2_12 DT1 A1_24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_12_1 A2_12 DT1 A1_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_12_1 A2_12 DB1 A1_25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_13_0 A2_13 DB1 A1_26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_13_0 A2_13 DT1 A1_26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_13_1 A2_13 DT1 A1_27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_13_1 A2_13 DB1 A1_27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_14_0 A2_14 DB1 A1_28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_14_0 A2_14 DT1 A1_28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_14_1 A2_14 DT1 A1_29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_14_1 A2_14 DB1 A1_29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_15_0 A2_15 DB1 A1_30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_15_0 A2_15 DT1 A1_30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1_15_1 A2_15 DT1 A1_31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1_15_1 A2_15 DB1 A1_31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_0_0 A3_0 DB2 A2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_0_0 A3_0 DT2 A2_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_0_1 A3_0 DT2 A2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_0_1 A3_0 DB2 A2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_1_0 A3_1 DB2 A2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_1_0 A3_1 DT2 A2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_1_1 A3_1 DT2 A2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_1_1 A3_1 DB2 A2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_2_0 A3_2 DB2 A2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_2_0 A3_2 DT2 A2_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_2_1 A3_2 DT2 A2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_2_1 A3_2 DB2 A2_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_3_0 A3_3 DB2 A2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_3_0 A3_3 DT2 A2_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_3_1 A3_3 DT2 A2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_3_1 A3_3 DB2 A2_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_4_0 A3_4 DB2 A2_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_4_0 A3_4 DT2 A2_8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_4_1 A3_4 DT2 A2_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_4_1 A3_4 DB2 A2_9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_5_0 A3_5 DB2 A2_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_5_0 A3_5 DT2 A2_10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_5_1 A3_5 DT2 A2_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_5_1 A3_5 DB2 A2_11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_6_0 A3_6 DB2 A2_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_6_0 A3_6 DT2 A2_12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_6_1 A3_6 DT2 A2_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_6_1 A3_6 DB2 A2_13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_7_0 A3_7 DB2 A2_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_7_0 A3_7 DT2 A2_14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN2_7_1 A3_7 DT2 A2_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2_7_1 A3_7 DB2 A2_15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_0_0 A4_0 DB3 A3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_0_0 A4_0 DT3 A3_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_0_1 A4_0 DT3 A3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_0_1 A4_0 DB3 A3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_1_0 A4_1 DB3 A3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_1_0 A4_1 DT3 A3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_1_1 A4_1 DT3 A3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_1_1 A4_1 DB3 A3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_2_0 A4_2 DB3 A3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_2_0 A4_2 DT3 A3_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_2_1 A4_2 DT3 A3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_2_1 A4_2 DB3 A3_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_3_0 A4_3 DB3 A3_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_3_0 A4_3 DT3 A3_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN3_3_1 A4_3 DT3 A3_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP3_3_1 A4_3 DB3 A3_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN4_0_0 A5_0 DB4 A4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP4_0_0 A5_0 DT4 A4_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN4_0_1 A5_0 DT4 A4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP4_0_1 A5_0 DB4 A4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN4_1_0 A5_1 DB4 A4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP4_1_0 A5_1 DT4 A4_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN4_1_1 A5_1 DT4 A4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP4_1_1 A5_1 DB4 A4_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN5_0_0 VCAL DB5 A5_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP5_0_0 VCAL DT5 A5_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN5_0_1 VCAL DT5 A5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP5_0_1 VCAL DB5 A5_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, 22 pF: with eight channels' ccal on vcal, tau_cal about 5 us at code 32; small so
* that the hold-off (ten tau_cal) stays short. eight 3.5 pF returns move vcal 0.56 x dv at a
* pulse's end, settled to 0.002 lsb by the hold-off
XC0 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 VCAL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vccd detector
XG VCCD VREFB EN VDD VSS dr_caldac_vgood

* wire estimates
cw_vcal VCAL VSS 200f ; wire estimate
cw_en EN VSS 300f ; wire estimate
.ends dr_caldac

* en high once vccd has stood above 39/64 of vrefb (1.43 V) for about 20 us; low at once below
* 35/64 (1.29 V). Every current is a copy of a stack fed from vrefb, so without vrefb the timer
* never runs.
.subckt dr_caldac_vgood VCCD VREFB EN VDD VSS
* own divider, 6.4 Mohm: the dac's string moves by volts while vcal settles
XD64 VREFB R63 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, 0.37 uA from vrefb
XD63 R63 R62 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD62 R62 R61 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD61 R61 R60 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD60 R60 R59 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD59 R59 R58 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD58 R58 R57 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD57 R57 R56 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD56 R56 R55 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD55 R55 R54 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD54 R54 R53 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD53 R53 R52 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD52 R52 R51 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD51 R51 R50 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD50 R50 R49 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD49 R49 R48 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD48 R48 R47 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD47 R47 R46 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD46 R46 R45 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD45 R45 R44 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD44 R44 R43 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD43 R43 R42 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD42 R42 R41 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD41 R41 R40 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD40 R40 VTH VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD39 VTH R38 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD38 R38 R37 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD37 R37 R36 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD36 R36 VTL VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD35 VTL R34 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD34 R34 R33 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD33 R33 R32 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD32 R32 R31 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD31 R31 R30 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD30 R30 R29 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD29 R29 R28 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD28 R28 R27 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD27 R27 R26 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD26 R26 R25 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD25 R25 R24 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD24 R24 R23 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD23 R23 R22 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD22 R22 R21 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD21 R21 R20 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD20 R20 R19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD19 R19 R18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD18 R18 R17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD17 R17 R16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD16 R16 R15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD15 R15 R14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD14 R14 R13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD13 R13 R12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD12 R12 R11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD11 R11 R10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD10 R10 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD9 R9 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD8 R8 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD7 R7 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD6 R6 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD5 R5 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD4 R4 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD3 R3 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD2 R2 R1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XD1 R1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* bias, about 70 nA, flat with vdd
XB1 B1 VSS VREFB VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, l=20 is the kit's longest
XB2 B2 VSS B1 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 B3 VSS B2 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4 B4 VSS B3 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5 B5 VSS B4 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB6 B6 VSS B5 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB7 B7 VSS B6 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB8 NB VSS B7 VREFB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBC PB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, vccd against vsel; o1 low when vccd is above
XT TL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 M1 VCCD TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; large for offset
XM2 PG VSEL TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC O1 VREFB M1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shuts the vccd side while vrefb is low
XP2 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 O1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL O1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; i/6, o1 high when nothing conducts
XS O2 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN O2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO O2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; o2 low while vdd rises and the bias is not yet there
XGN GB O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP GB O2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN2 G GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; g leans to vss, gb to vdd
XGP2 G GB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis: vsel is vth until vccd is good, then vtl
XH1 VSEL GB VTH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 VSEL G VTH VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 VSEL G VTL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 VSEL GB VTL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer: 0.8 pF from the bias current to the inverter's threshold
XTC CS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS CT GB CS VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD CT GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the timer while vccd is low
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* below the devices' threshold eb leans to vdd and en to vss by their junctions
XIN EB CT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little current on the slow edge
XIP EB CT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON EN EB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP EN EB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dr_caldac_vgood

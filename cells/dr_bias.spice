.subckt dr_bias REXT VREF VREFB VGFB ISH1 ISH2 ISH3 ISH4 ISH5 ISH6 ISH7 ISH8 RSELN REL VBN1 VBN2 VBN3 VBN4 VBN5 VBN6 VBN7 VBN8 VDD VSS VREFBS VGR VGRS VGSH VGSHS VGFBS

* primary bias, about 2 uA from the supply, needs no start-up
XP0 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR00 PB R0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210 ; 1 Mohm total
XR01 R0_1 R0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XR02 R0_2 R0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XR03 R0_3 R0_4 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XR04 R0_4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XP0B NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vrefb buffer
XB0 TB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 nf=30 ad=8.99 as=8.99 pd=71.98 ps=71.98 ; 60 uA tail
XB1 DB VREFBS TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; fast, 3 mV sigma, held by the servo
XB2 OB VREF TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
XB3 DB DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=56.9 ps=56.9
XB4 OB DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=56.9 ps=56.9
* offset servo: a slow large amplifier steers a side pair of the fast one;
* a large pair or long mirror in the fast path costs the loop its crossover
XC0 TC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; 3.6 uA, 8 mV of correction
XC1 DB VCORR TC VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 0.12 of the fast gm
XC2 OB SDR TC VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XAR SDR SDR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sd's level, quiet
XAS SDR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA0 ST NB SA0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 ; 7.2 uA tail: fast enough to settle before rel
XA0S SA0 VOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; off while the supply is low
XA1 SD VREFBS ST VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=20 nf=10 ad=31.9 as=31.9 pd=223.19 ps=223.19 ; 0.18 mV sigma
XA2 VCORR VREF ST VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=20 nf=10 ad=31.9 as=31.9 pd=223.19 ps=223.19
XA3 SD3 SD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45 ; stacked to l = 40, 0.07 mV
XA3B SD SD SD3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45
XA4 SD4 SD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45
XA4B VCORR SD SD4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45 ; rests near sd, drains balanced
* 7.2 pF to sdr: vcorr follows the supply; the servo's own loop crosses over near 100 kHz, so
* vrefb settles within about 10 us of the release, long before rel: vint moves one to two times
* as much as vrefb - vref, and x16 carries a move of vint after rel for milliseconds
XAC0 VCORR SDR sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XAC1 VCORR SDR sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XAC2 VCORR SDR sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XAC3 VCORR SDR sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* correction cleared until the mirror runs: no wind-up at power-up or a dip
XA5 MON SD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 ; high at half the mirror current
XA6 MON NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAMC MON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; releases about 5 us after vok, once sd has settled
XAI MON MONB VDD VSS dr_bias_inv
XAN VCORR MONB SDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP VREFB OB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=60.9 as=60.9 pd=432.18 ps=432.18 ; 1 mA at 0.65 V drop, ss
XBL VREFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=4 nf=20 ad=31.9 as=31.9 pd=226.38 ps=226.38 ; 200 uA bleeder, keeps gm at no load
XBZ OB BZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
XBC0 BZ1 VREFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBC1 BZ1 VREFB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD0 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; decoupling, 110 pF: the channels' x16 dividers return signal current here
XBD1 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD2 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD3 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD4 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD5 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD6 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD7 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD8 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD9 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD10 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD11 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD12 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD13 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD14 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD15 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD16 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD17 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD18 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD19 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD20 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD21 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD22 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD23 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD24 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD25 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD26 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD27 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD28 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD29 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD30 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD31 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD32 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD33 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD34 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD35 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD36 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD37 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD38 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD39 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD40 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD41 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD42 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD43 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD44 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD45 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD46 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD47 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD48 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD49 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD50 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD51 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD52 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD53 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD54 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD55 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD56 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD57 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD58 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD59 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBD60 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider, 48 units: vx at 8 (vrefb/6), vt at 24
XRXA0 VX RXA_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA1 RXA_1 RXA_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA2 RXA_2 RXA_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA3 RXA_3 RXA_4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA4 RXA_4 RXA_5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA5 RXA_5 RXA_6 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA6 RXA_6 RXA_7 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXA7 RXA_7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB0 VT RXB_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB1 RXB_1 RXB_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB2 RXB_2 RXB_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB3 RXB_3 RXB_4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB4 RXB_4 RXB_5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB5 RXB_5 RXB_6 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB6 RXB_6 RXB_7 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB7 RXB_7 RXB_8 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB8 RXB_8 RXB_9 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB9 RXB_9 RXB_10 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB10 RXB_10 RXB_11 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB11 RXB_11 RXB_12 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB12 RXB_12 RXB_13 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB13 RXB_13 RXB_14 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB14 RXB_14 RXB_15 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXB15 RXB_15 VX VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC0 VREFB RXC_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC1 RXC_1 RXC_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC2 RXC_2 RXC_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC3 RXC_3 RXC_4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC4 RXC_4 RXC_5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC5 RXC_5 RXC_6 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC6 RXC_6 RXC_7 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC7 RXC_7 RXC_8 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC8 RXC_8 RXC_9 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC9 RXC_9 RXC_10 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC10 RXC_10 RXC_11 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC11 RXC_11 RXC_12 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC12 RXC_12 RXC_13 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC13 RXC_13 RXC_14 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC14 RXC_14 RXC_15 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC15 RXC_15 RXC_16 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC16 RXC_16 RXC_17 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC17 RXC_17 RXC_18 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC18 RXC_18 RXC_19 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC19 RXC_19 RXC_20 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC20 RXC_20 RXC_21 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC21 RXC_21 RXC_22 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC22 RXC_22 RXC_23 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRXC23 RXC_23 VT VSS sky130_fd_pr__res_high_po w=1.41 l=24.8

* reference current, vx = vrefb/6 = 0.39 V across rext
XR0T TR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA tail
XR1 DR REXT TR TR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 OR VX TR TR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3 DR DR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 OR DR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 VGR OR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR6 VGR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZ OR RZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRC RZ1 VGR sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRF VBC VGRS REXT VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; follower into the board resistor
XRD AD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; reference diode, 20 uA
XRDC VBP VBC AD AD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRBC VBP VBC VSS sky130_fd_pr__res_high_po w=1.41 l=61.7 ; cascode bias, 0.3 V
XRV AV VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC VBNB VBC AV AV sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
* vbn to each channel as 20 uA into its own diode, so that no channel's sink kicks another's
XRV1 AV1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC1 VBN1 VBC AV1 AV1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV2 AV2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC2 VBN2 VBC AV2 AV2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV3 AV3 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC3 VBN3 VBC AV3 AV3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV4 AV4 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC4 VBN4 VBC AV4 AV4 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV5 AV5 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC5 VBN5 VBC AV5 AV5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV6 AV6 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC6 VBN6 VBC AV6 AV6 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV7 AV7 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC7 VBN7 VBC AV7 AV7 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRV8 AV8 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRVC8 VBN8 VBC AV8 AV8 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
* vbnb decoupling, 14 pF
XND0 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND1 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND2 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND3 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND4 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND5 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND6 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XND7 VBNB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRN VBNB VBNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; the bias's own vbn, for the replica's gate offset

* ish loop: p held at vx = vrefb/6 over one unit, so ish = vrefb/(6 units) and ish x rs1 is a resistor ratio
XS0 TS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA tail
XS1 DS P TS TS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 OS VX TS TS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 DS DS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 OS DS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5 VGSH OS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; the load's density, so no offset as pb moves
XS6 VGSH PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.74 as=1.74 pd=11.48 ps=11.48 ; 8 uA
XSZ OS SZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XSC SZ1 VGSH sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSR SRC VGSHS P VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 ; ish reference
XSRK DSR VCN SRC VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XRP0 P RP_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8 ; rp, one unit as 2 x 2
XRP1 RP_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRP2 P RP_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRP3 RP_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* copy of a channel's ish input, so the reference drain sits where the outputs do
XSY SRY SRG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=10 ad=34.8 as=34.8 pd=243.48 ps=243.48
XSYC SRG DSR SRY SRY sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=34.8 as=34.8 pd=243.48 ps=243.48
XSYR0 SRG DSR VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSYR1 SRG DSR VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* output gates filtered to about 100 kHz: the sinks carry no loop noise into the channels
XSF VGSHS GSF VSS sky130_fd_pr__res_high_po w=0.35 l=105
XSFC0 GSF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSFC1 GSF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSFC2 GSF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* sink cascodes: the channel's mirror moves each sink's drain with the supply
* vcn sits one cascode vgs above 0.9 V, about 0.5 V over the sinks' sources; 4 uA from iref
XCN ACN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNC VCN VBC ACN ACN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCND VCN VCN CNR VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; the cascodes' density
XCNR CNR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240
XCNF0 VCN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCNF1 VCN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSO1 SK1 GSF SO1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9 ; ish sinks, one a channel
XSK1 ISH1 VCN SK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO1R0 SO1 SO1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO1R1 SO1_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO1R2 SO1 SO1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO1R3 SO1_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO2 SK2 GSF SO2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK2 ISH2 VCN SK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO2R0 SO2 SO2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO2R1 SO2_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO2R2 SO2 SO2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO2R3 SO2_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO3 SK3 GSF SO3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK3 ISH3 VCN SK3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO3R0 SO3 SO3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO3R1 SO3_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO3R2 SO3 SO3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO3R3 SO3_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO4 SK4 GSF SO4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK4 ISH4 VCN SK4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO4R0 SO4 SO4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO4R1 SO4_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO4R2 SO4 SO4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO4R3 SO4_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO5 SK5 GSF SO5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK5 ISH5 VCN SK5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO5R0 SO5 SO5_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO5R1 SO5_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO5R2 SO5 SO5_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO5R3 SO5_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO6 SK6 GSF SO6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK6 ISH6 VCN SK6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO6R0 SO6 SO6_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO6R1 SO6_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO6R2 SO6 SO6_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO6R3 SO6_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO7 SK7 GSF SO7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK7 ISH7 VCN SK7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO7R0 SO7 SO7_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO7R1 SO7_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO7R2 SO7 SO7_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO7R3 SO7_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO8 SK8 GSF SO8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSK8 ISH8 VCN SK8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XSO8R0 SO8 SO8_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO8R1 SO8_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO8R2 SO8 SO8_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XSO8R3 SO8_2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8

* replica t network
* rs1r is the thevenin of 6 units to vrefb and 30 to vss: 5 units from vint = 5/6 vrefb,
* so no buffer is needed at vint
XRTA0 VREFB RTA_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTA1 RTA_1 RTA_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTA2 RTA_2 RTA_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTA3 RTA_3 RTA_4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTA4 RTA_4 RTA_5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTA5 RTA_5 NR VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB0 NR RTB_1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB1 RTB_1 RTB_2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB2 RTB_2 RTB_3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB3 RTB_3 RTB_4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB4 RTB_4 RTB_5 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB5 RTB_5 RTB_6 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB6 RTB_6 RTB_7 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB7 RTB_7 RTB_8 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB8 RTB_8 RTB_9 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB9 RTB_9 RTB_10 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB10 RTB_10 RTB_11 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB11 RTB_11 RTB_12 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB12 RTB_12 RTB_13 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB13 RTB_13 RTB_14 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB14 RTB_14 RTB_15 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB15 RTB_15 RTB_16 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB16 RTB_16 RTB_17 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB17 RTB_17 RTB_18 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB18 RTB_18 RTB_19 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB19 RTB_19 RTB_20 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB20 RTB_20 RTB_21 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB21 RTB_21 RTB_22 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB22 RTB_22 RTB_23 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB23 RTB_23 RTB_24 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB24 RTB_24 RTB_25 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB25 RTB_25 RTB_26 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB26 RTB_26 RTB_27 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB27 RTB_27 RTB_28 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB28 RTB_28 RTB_29 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRTB29 RTB_29 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRS2 NR SUMR VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XFB NR GR VREFB VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mfb replica
* the replica's n sits i x rs2 below vrefb; offsetting its gate by about half of that
* makes the chord resistance of mfb_r equal the channel's rm at vds = 0
XGO VGFBS GR VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XGOS GR VBNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; 0.62 x i, the extra covers the body effect
XRR AR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.33 l=4 nf=4 ad=2.03 as=2.03 pd=15.74 ps=15.74 ; 0.467 x iref: r_eff = rext/0.467, tau 2.0 us at tt
XRRC SUMR VBC AR AR sky130_fd_pr__pfet_g5v0d10v5 w=9.33 l=1 nf=4 ad=2.03 as=2.03 pd=15.74 ps=15.74
XG0 TG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1 DG VREFB TG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 OG SUMR TG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3 DG DG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4 OG DG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG5 VGFB OG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; also feeds the offset sink
XG6 VGFB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGZ OG GZ1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XGC GZ1 VGFB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* poly check against rext
XCS AS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XCSC VPC VBC AS AS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48
XRC0 VPC RC_1 VSS sky130_fd_pr__res_high_po w=5.73 l=56.4 ; rext/1.02 at nominal
XRC1 RC_1 RC_2 VSS sky130_fd_pr__res_high_po w=5.73 l=56.4
XRC2 RC_2 RC_3 VSS sky130_fd_pr__res_high_po w=5.73 l=56.4
XRC3 RC_3 RC_4 VSS sky130_fd_pr__res_high_po w=5.73 l=56.4
XRC4 RC_4 RC_5 VSS sky130_fd_pr__res_high_po w=5.73 l=56.4
XRC5 RC_5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=56.4
XCC VPC REXT CP PB VDD VSS dr_bias_cmp
XCI CP D VDD VSS dr_bias_inv

* rseln latch, open while armed and rel low
XLE ARMB REL EN VDD VSS dr_bias_nor2
XLI EN ENB VDD VSS dr_bias_inv
XL1 D EN LQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 D ENB LQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 LQ LB VDD VSS dr_bias_inv
XL5 LQ LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak keeper, overdriven by the input gate
XL6 LQ LB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLC LQ VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds the state through the closing edge
XL7 RSELN LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8 RSELN LB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply detector against vref, 2.825 V up, 2.6 V down
* vdd x 1363/1638 against vref; vrefb would sag with vdd in dropout
* rel then rises near 2.93 V on a 1 ms ramp, and before 3.0 V with 3 sigma of offset and vref
XRUH VDD VDH VSS sky130_fd_pr__res_high_po w=0.35 l=130
XRUT VDH VDT VSS sky130_fd_pr__res_high_po w=0.35 l=145
XRUB0 VDT RUB_1 VSS sky130_fd_pr__res_high_po w=0.35 l=340.75
XRUB1 RUB_1 RUB_2 VSS sky130_fd_pr__res_high_po w=0.35 l=340.75
XRUB2 RUB_2 RUB_3 VSS sky130_fd_pr__res_high_po w=0.35 l=340.75
XRUB3 RUB_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=340.75
XVH VDH VOKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts ruh for hysteresis
XVC VDT VREF VOK NB VDD VSS dr_bias_cmpn
XVI VOK VOKB VDD VSS dr_bias_inv

* bias and replica in range
XK1 IK VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; iref/5
XK2 IK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips at half the nominal iref
XK3 RK VGFB VREFB VREFB sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mfb's size: in range wherever the replica conducts
XK4 RK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA VOK IK RK ARMB VDD VSS dr_bias_nand3
XKB ARMB ARM VDD VSS dr_bias_inv

* release timer, 8 x 1.8 pF from 0.5 uA to vt = 1.2 V
XT1 VCT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.5 uA
XT2 VCT ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTC0 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC1 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC2 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC3 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC4 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC5 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC6 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC7 VCT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XTC VCT VT TD PB VDD VSS dr_bias_cmp
XTN ARM TD RELB VDD VSS dr_bias_nand2
XT3 REL RELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 REL RELB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cw_vrefb VREFB VSS 200f ; wire estimate
cw_vbn VBNB VSS 200f ; wire estimate
cw_vgsh VGSH VSS 30f ; wire estimate
cw_gsf GSF VSS 200f ; wire estimate
cw_vgfb VGFB VSS 200f ; wire estimate
cw_rext REXT VSS 100f ; wire estimate
cw_vbp VBP VSS 50f ; wire estimate
cw_nr NR VSS 30f ; wire estimate
cw_sumr SUMR VSS 30f ; wire estimate
cw_p P VSS 50f ; wire estimate
cw_vcn VCN VSS 200f ; wire estimate
cw_vgr VGR VSS 30f ; wire estimate
.ends dr_bias

.subckt dr_bias_inv a y VDD VSS
XN y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dr_bias_inv

.subckt dr_bias_nand2 a b y VDD VSS
XN1 y a n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 n1 b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dr_bias_nand2

.subckt dr_bias_nand3 a b c y VDD VSS
XN1 y a n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 n1 b n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN3 n2 c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1 y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 y c VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dr_bias_nand3

.subckt dr_bias_nor2 a b y VDD VSS
XN1 y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 y b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 n1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 y b n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dr_bias_nor2

* out high when inp > inn; pmos input for levels from 0 to about 1.3 V
.subckt dr_bias_cmp inp inn out PB VDD VSS
XT t PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail
XP1 d1 inp t t sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 o1 inn t t sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 o1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain stage; its load is half the mirror current so o2 idles low at balance
XN3 o2 o1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 o2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI o2 out VDD VSS dr_bias_inv
.ends dr_bias_cmp

* out high when inp > inn; nmos input for levels near vref
.subckt dr_bias_cmpn inp inn out NB VDD VSS
XT t NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail
XN1 d1 inp t VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; large for offset, about 2.5 mV sigma
XN2 o1 inn t VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP1 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2 o1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3 o2 o1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3 o2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI o2 out VDD VSS dr_bias_inv
.ends dr_bias_cmpn


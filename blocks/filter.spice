* ddpm filter: r_sw bridged by a transmission gate, then r_keep and c_f
.subckt filter in fast vdac vref vdd vss
* tg control on vdd
xmp1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2 fastp fastb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 fastp fastb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tg at the driver end, where its terminals sit at 0 v or vref
* nfet passes 0 v with vgs = vdd; l = 0.5 keeps off-leakage low at ff, 85 C
* mid takes charge from c_f each time the gate opens, so it gets the gate's smaller side:
* the nfet's one strip and the pfet's middle strip, and a gate no wider than ron needs
xmn3 in fastp mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* lvt pfet in an n-well at vref passes vref; its gate at vdd > vref turns it hard off
xmp3 in fastb mid vref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
* r_sw: 25 units of 100 kohm
* 0.35 um is the narrowest drawable res_high_po; matching only sets tau here
xrs1  in  s1  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs2  s1  s2  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs3  s2  s3  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs4  s3  s4  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs5  s4  s5  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs6  s5  s6  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs7  s6  s7  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs8  s7  s8  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs9  s8  s9  vss sky130_fd_pr__res_high_po_0p35 l=100
xrs10 s9  s10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs11 s10 s11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs12 s11 s12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs13 s12 s13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs14 s13 s14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs15 s14 s15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs16 s15 s16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs17 s16 s17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs18 s17 s18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs19 s18 s19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs20 s19 s20 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs21 s20 s21 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs22 s21 s22 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs23 s22 s23 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs24 s23 s24 vss sky130_fd_pr__res_high_po_0p35 l=100
xrs25 s24 mid vss sky130_fd_pr__res_high_po_0p35 l=100
* r_keep: 2 1/3 units (two, then three in parallel) sets tau_fast with c_f
* 3 units gave 4.4 us at ff, 1.98 V, 85 C with r and c high; 2 units would take ff_hot under 2 us
xrk1 mid k1   vss sky130_fd_pr__res_high_po_0p35 l=100
xrk2 k1  k2   vss sky130_fd_pr__res_high_po_0p35 l=100
xrk3 k2  vdac vss sky130_fd_pr__res_high_po_0p35 l=100
xrk4 k2  vdac vss sky130_fd_pr__res_high_po_0p35 l=100
xrk5 k2  vdac vss sky130_fd_pr__res_high_po_0p35 l=100
* c_f = 10.2 pF as six 1.7 pF mim units; 30 um is the largest drawable unit
xc1 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc5 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc6 vdac vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends filter

* resistively loaded preamp
.subckt preamp inp inn outp outn bias vdd vss
* input pair
* w*l = 10 um2 for 2.5 mV pair sigma; w/l = 40 for deep weak inversion and tail headroom
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* loads
* 145 kohm for gain above 8 at 3 uA a side; narrow body keeps output cap low
* two units a side, interdigitated in the layout
xr1a vdd ln1 vss sky130_fd_pr__res_high_po_0p35 l=72.5
xr1b ln1 outn vss sky130_fd_pr__res_high_po_0p35 l=72.5
xr2a vdd lp1 vss sky130_fd_pr__res_high_po_0p35 l=72.5
xr2b lp1 outp vss sky130_fd_pr__res_high_po_0p35 l=72.5
* tail and bias
* six fingers of the bias unit for 6 uA; l = 2 holds the current at low vds
xm5 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* bias unit; w/l = 5 keeps vdsat near 40 mV at ss and -40 C
xm6 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.35 Mohm sets 1 uA at 1.8 V, as nine 150 um units
xr3a vdd b1 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3b b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3c b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3d b3 b4 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3e b4 b5 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3f b5 b6 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3g b6 b7 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3h b7 b8 vss sky130_fd_pr__res_high_po_0p35 l=150
xr3i b8 bias vss sky130_fd_pr__res_high_po_0p35 l=150
.ends preamp

* ddpm driver: vdd-domain inverter, then an inverter on vref (out = vref when in = 1)
.subckt driver in vref out vdd vss
* input stage on vdd, sized with the output stage so pulse area matches the input width
xmp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 inb in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage on vref
* lvt pfet: a regular one has 0.1 to 0.3 V of overdrive from 1.2 V at ss, -40 C
* w = 12 balances its edge against the nfet's within 0.1 ns at tt
xmp2 out inb vref vref sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* small nfet: its vgs = vdd edge would otherwise be far faster than the pfet's
xmn2 out inb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends driver

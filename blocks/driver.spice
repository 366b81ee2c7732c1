* ddpm driver: an inverter on vref whose pfet and nfet are each driven with vref (out = vref when in = 1)
.subckt driver in vref out vdd vss
* pfet gate from vdd: it swings 0 to vdd, so the pfet turns on with vgs = -vref and off with vdd - vref > 0
* a vref swing would leave the lvt pfet at vgs = 0, which leaks 1.6 uA at ff, 85 C
* the wide nfet turns the output pfet on early, which balances the ngate side's delay
xmp1 pgate in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1 pgate in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet gate from an inverter on vref, pfet body at vref: it swings 0 to vref, whatever vdd is
* the narrow pfet delays the nfet's turn-on, which keeps the pulse area near the input width
xmp3 ngate in vref vref sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn3 ngate in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage on vref, both devices lvt at vgs = vref
* a regular pfet has 0.1 to 0.3 V of overdrive from 1.2 V at ss, -40 C
xmp2 out pgate vref vref sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=8 ad=2.61 as=3.48 pd=20.61 ps=27.48
* two single-finger nfets: the lvt model stops on a negative pclm at ff with nf = 2 at l = 0.15
xmn2a out ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn2b out ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* 2 pF on vref: the 1 kohm reference cannot supply the rising edge, and vref fell to 0.74 V without it
xmc vss vref vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3
.ends driver

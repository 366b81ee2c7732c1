* divide-by-three from the monitored rail
.subckt divider vmon vdiv vss
* 12 equal res_high_po units, 8 above vdiv and 4 below; ratio is set by count
* w = 1 um keeps the body wide for matching; l = 310 um gives 100 kohm a unit at 325 ohm/sq
xr1  vmon n1   vss sky130_fd_pr__res_high_po w=1 l=310
xr2  n1   n2   vss sky130_fd_pr__res_high_po w=1 l=310
xr3  n2   n3   vss sky130_fd_pr__res_high_po w=1 l=310
xr4  n3   n4   vss sky130_fd_pr__res_high_po w=1 l=310
xr5  n4   n5   vss sky130_fd_pr__res_high_po w=1 l=310
xr6  n5   n6   vss sky130_fd_pr__res_high_po w=1 l=310
xr7  n6   n7   vss sky130_fd_pr__res_high_po w=1 l=310
xr8  n7   vdiv vss sky130_fd_pr__res_high_po w=1 l=310
xr9  vdiv n9   vss sky130_fd_pr__res_high_po w=1 l=310
xr10 n9   n10  vss sky130_fd_pr__res_high_po w=1 l=310
xr11 n10  n11  vss sky130_fd_pr__res_high_po w=1 l=310
xr12 n11  vss  vss sky130_fd_pr__res_high_po w=1 l=310
.ends divider

preamp tail margin on the extracted core, gain and output pole of the leaf
.include blocks/huastep.spice

vdd vdd 0 {vdd}
vcmsrc cm 0 {vcm}
vdiff dif 0 pwl(0 -1m 20n -1m 20.1n 1m)
* inputs as the divider and the filter drive them, with the 2 mV step split
einp inpx cm dif 0 0.5
einn innx cm dif 0 -0.5
rinp inpx inp 1k
rinn innx inn 1k
xpre inp inn outp outn bias vdd 0 preamp

* next stage: the latch, parked in precharge
vstb strobe 0 0
vrdy ready 0 0
vpor por_n 0 0
xlat outp outn strobe ready por_n 0 bo_n dec bias vdd 0 latch

* the core, as drawn and extracted, at the same input voltages
vrefsrc vrefc 0 {vref}
rinpc inpx vdivc 1k
rinnc innx vdacc 1k
xcore vdivc vrefc 0 0 0 0 0 bo_nc decc vdacc 0 lostc vdd 0 core

* replica of one tail finger: its vdsat at the core's tail bias and vds
* the extracted devices are renumbered, so their own vdsat cannot be read
vgrep grep 0 0
vdrep drep 0 0
xrep drep grep 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1

.save v(outp) v(outn) v(xpre.tail) v(xcore.xpreamp_tail) v(xcore.bias)
.control
set num_threads=1
op
let vds = v(xpre.tail)
let vdsat = @m.xpre.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_leaf = 1000*(vds - vdsat)
let ua = @m.xpre.xm5.msky130_fd_pr__nfet_01v8_lvt[id]/1u
let vds_core = v(xcore.xpreamp_tail)
let vbias_core = v(xcore.bias)
alter vgrep = vbias_core
alter vdrep = vds_core
op
let vdsat_core = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ua_core = 6*@m.xrep.msky130_fd_pr__nfet_01v8_lvt[id]/1u
let margin = 1000*(op1.vds_core - vdsat_core)
echo "tail_margin_mv = $&margin"
echo "tail_ua = $&ua_core"
echo "tail_margin_leaf_mv = $&op1.margin_leaf"
echo "tail_leaf_ua = $&op1.ua"
tran 0.05n 200n
let vod = v(outp) - v(outn)
meas tran v0 find vod at=19n
meas tran v1 find vod at=190n
let gain = (v1 - v0)/2m
let v10 = v0 + 0.1*(v1 - v0)
let v90 = v0 + 0.9*(v1 - v0)
meas tran t10 when vod=$&v10 rise=1
meas tran t90 when vod=$&v90 rise=1
let tau = (t90 - t10)/2.2/1n
echo "gain = $&gain"
echo "tau_ns = $&tau"
.endc
.end

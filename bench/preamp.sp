preamp tail margin, gain and output pole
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
xlat outp outn strobe ready por_n bo_n dec bias vdd 0 latch

.save v(outp) v(outn) v(xpre.tail)
.control
set num_threads=1
op
let vds = v(xpre.tail)
let vdsat = @m.xpre.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = 1000*(vds - vdsat)
let ua = @m.xpre.xm5.msky130_fd_pr__nfet_01v8_lvt[id]/1u
echo "tail_margin_mv = $&margin"
echo "tail_ua = $&ua"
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

preamp input-referred noise, an estimate from .noise
.include blocks/huastep.spice

vdd vdd 0 {vdd}
vcmsrc cm 0 {vcm}
* differential source split about the common mode, each side behind 1 kohm
vin dif 0 dc 0 ac 1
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

.control
set num_threads=1
* from 10 kHz: slower noise looks like offset to a decision every 2 or 16 us
noise v(outp,outn) vin dec 20 10k 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
* 20 points a decade from 10 kHz: point 40 is 1 MHz
let density = 1e9*inoise_spectrum[40]
let flicker = 1e9*inoise_spectrum[0]
if abs(frequency[40] - 1e6) > 1
  echo "preamp_noise: point 40 is not 1 MHz"
end
setplot noise2
let output = 1e6*onoise_total
let input = output/noise1.gain
echo "gain = $&noise1.gain"
echo "input_density_nv = $&noise1.density"
echo "input_density_10k_nv = $&noise1.flicker"
echo "output_uv = $&output"
echo "input_uv = $&input"
.endc
.end

* pa_cell quiescent bench: collector current of each half at rest

* BIAS
* Collectors and upper bases at VCC, lower bases fed from VBIAS through the interstage centre tap,
* taken here as 2 ohm of winding resistance to each base.
.param vcc=1.5
VVDD vdd 0 {vdd}
VCCP outp 0 {vcc}
VCCN outn 0 {vcc}
VCAS vcas2 0 {vcc}
RTAPP vbias inp 2
RTAPN vbias inn 2

XDUT inp inn outp outn vcas2 vbias vdd 0 pa_cell

.control
op
let iq_p_ma = -i(vccp) * 1e3
let iq_n_ma = -i(vccn) * 1e3
let vbias_v = v(vbias)
print iq_p_ma
print iq_n_ma
print vbias_v
.endc
.end

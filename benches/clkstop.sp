* clock-loss bench: the clock stops for 20 us with a signal present
.param vbat=3.6 amp=0.75 tone=4k vcm_in=0.9 t_en=2u t_stop=112u t_tone=0
.include channel.inc
.save v(xdut.clk_ok) v(xdut.run)

* The control section cannot read t_stop, so its times are written out: the stop is at 112 us.
.control
set filetype=binary
tran 10n 134u
write channel.raw
let iabs = abs(i(vsense))
meas tran i_late max iabs from=127u to=132u
meas tran t_okfall when v(xdut.clk_ok)=0.9 fall=1 from=112u
let i_late_ma = i_late*1000
let clk_ok_fall_us = (t_okfall - 112u)*1e6
print i_late_ma clk_ok_fall_us
.endc
